sq_bbd testbench: nulls of I-Q, I+Q and I in both quadrature senses by edge bisection
* ------------------------------------------------------------------------------
* bbd.sp: sampling detector nulls, aperture, supply current and tank load
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

.param fin   = 2.05e9
.param amp   = 0.6
.param rs    = 300
.param ltank = 1.5n
.param ctank = 4p
.param edge  = 30p

* Falling edge times of the two clock sources (lagging t1j, leading t2j), set by
* alterparam on every run. Edge j samples position 1 2 3 5 6 7 (45 degree units).
.param t11 = 12n    t12 = 22n    t13 = 32n    t14 = 42n    t15 = 52n    t16 = 62n
.param t21 = 12n    t22 = 22n    t23 = 32n    t24 = 42n    t25 = 52n    t26 = 62n

vsup vdd  0 {vdd}
vdut vddd 0 {vdd}
vbp  vbp  0 {vdd-0.8}

* Each port sees the source resistance and a tank half (L to vdd, C to ground)
* resonant at fin, so that kickback meets the tank capacitance as it would in the
* core.
* core I = cos, shared by both senses
vip  sip   0 dc {vdd} ac 1 sin({vdd} {amp} {fin} 0 0 90)
vin  sin_n 0 sin({vdd} {amp} {fin} 0 0 270)

* Q lagging I (Q = sin)
rip1 sip   ip1 {rs}
rin1 sin_n in1 {rs}
vqp1 sqp1  0 dc {vdd} ac 0 sin({vdd} {amp} {fin} 0 0 0)
vqn1 sqn1  0 sin({vdd} {amp} {fin} 0 0 180)
rqp1 sqp1  qp1 {rs}
rqn1 sqn1  qn1 {rs}

* Q leading I (Q = -sin)
rip2 sip   ip2 {rs}
rin2 sin_n in2 {rs}
vqp2 sqp2  0 sin({vdd} {amp} {fin} 0 0 180)
vqn2 sqn2  0 sin({vdd} {amp} {fin} 0 0 0)
rqp2 sqp2  qp2 {rs}
rqn2 sqn2  qn2 {rs}

* sampling clocks through kit inverters, one edge per reference period
vck1 ckb1 0 pwl(0 {vdd}
+ {t11} {vdd} {t11+edge} 0 {t11+5n} 0 {t11+5n+edge} {vdd}
+ {t12} {vdd} {t12+edge} 0 {t12+5n} 0 {t12+5n+edge} {vdd}
+ {t13} {vdd} {t13+edge} 0 {t13+5n} 0 {t13+5n+edge} {vdd}
+ {t14} {vdd} {t14+edge} 0 {t14+5n} 0 {t14+5n+edge} {vdd}
+ {t15} {vdd} {t15+edge} 0 {t15+5n} 0 {t15+5n+edge} {vdd}
+ {t16} {vdd} {t16+edge} 0 {t16+5n} 0 {t16+5n+edge} {vdd})
vck2 ckb2 0 pwl(0 {vdd}
+ {t21} {vdd} {t21+edge} 0 {t21+5n} 0 {t21+5n+edge} {vdd}
+ {t22} {vdd} {t22+edge} 0 {t22+5n} 0 {t22+5n+edge} {vdd}
+ {t23} {vdd} {t23+edge} 0 {t23+5n} 0 {t23+5n+edge} {vdd}
+ {t24} {vdd} {t24+edge} 0 {t24+5n} 0 {t24+5n+edge} {vdd}
+ {t25} {vdd} {t25+edge} 0 {t25+5n} 0 {t25+5n+edge} {vdd}
+ {t26} {vdd} {t26+edge} 0 {t26+5n} 0 {t26+5n+edge} {vdd})
ltip1 ip1 vdd {ltank}
ltin1 in1 vdd {ltank}
ltqp1 qp1 vdd {ltank}
ltqn1 qn1 vdd {ltank}
ltip2 ip2 vdd {ltank}
ltin2 in2 vdd {ltank}
ltqp2 qp2 vdd {ltank}
ltqn2 qn2 vdd {ltank}
ctip1 ip1 0 {ctank}
ctin1 in1 0 {ctank}
ctqp1 qp1 0 {ctank}
ctqn1 qn1 0 {ctank}
ctip2 ip2 0 {ctank}
ctin2 in2 0 {ctank}
ctqp2 qp2 0 {ctank}
ctqn2 qn2 0 {ctank}

xck1 ckb1 0 0 vdd vdd sclk1 sky130_fd_sc_hd__inv_2
xck2 ckb2 0 0 vdd vdd sclk2 sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------------------
* Detectors and their logic loads
* ------------------------------------------------------------------------------

* ammeters for the tank load of the lagging detector
vmip1 ip1 ip1m 0
vmqp1 qp1 qp1m 0

xlag  vddd 0 vbp ip1m in1 qp1m qn1 sclk1 e_imq1 e_ipq1 e_i1 sq_bbd
xlead vddd 0 vbp ip2 in2 qp2 qn2 sclk2 e_imq2 e_ipq2 e_i2 sq_bbd

xb11 e_imq1 0 0 vdd vdd b11 sky130_fd_sc_hd__buf_2
xb12 e_ipq1 0 0 vdd vdd b12 sky130_fd_sc_hd__buf_2
xb13 e_i1   0 0 vdd vdd b13 sky130_fd_sc_hd__buf_2
xb21 e_imq2 0 0 vdd vdd b21 sky130_fd_sc_hd__buf_2
xb22 e_ipq2 0 0 vdd vdd b22 sky130_fd_sc_hd__buf_2
xb23 e_i2   0 0 vdd vdd b23 sky130_fd_sc_hd__buf_2

* differential signals at the detector ports
bimq1 imq1 0 v = v(ip1) - v(in1) - v(qp1) + v(qn1)
bipq1 ipq1 0 v = v(ip1) - v(in1) + v(qp1) - v(qn1)
bi1   i1   0 v = v(ip1) - v(in1)
bimq2 imq2 0 v = v(ip2) - v(in2) - v(qp2) + v(qn2)
bipq2 ipq2 0 v = v(ip2) - v(in2) + v(qp2) - v(qn2)
bi2   i2   0 v = v(ip2) - v(in2)

.csparam vddv = {vdd}
.csparam finv = {fin}

.options method=trap

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Bisection setup
* ------------------------------------------------------------------------------

* Group n = 6*(detector-1) + j. Edges 1-3 sit on falling crossings, 4-6 on rising.
* The guess is the delay from the source edge to the effective sampling instant.
* The leading detector's edges come two input periods later: equal brackets would
* otherwise put breakpoints of both clocks a rounding error apart, and the step
* collapses.
set posn  = ( 1 2 3 5 6 7 1 2 3 5 6 7 )
set sigs  = ( imq1 i1 ipq1 imq1 i1 ipq1 ipq2 i2 imq2 ipq2 i2 imq2 )
set outs  = ( e_imq1 e_i1 e_ipq1 e_imq1 e_i1 e_ipq1 e_ipq2 e_i2 e_imq2 e_ipq2 e_i2 e_imq2 )
set dirs  = ( fall fall fall rise rise rise fall fall fall rise rise rise )
set names = ( imq_lag_fall i_lag_fall ipq_lag_fall imq_lag_rise i_lag_rise ipq_lag_rise ipq_lead_fall i_lead_fall imq_lead_fall ipq_lead_rise i_lead_rise imq_lead_rise )
compose guess values 234e-12 250e-12 234e-12 234e-12 250e-12 234e-12 234e-12 250e-12 234e-12 234e-12 250e-12 234e-12
compose early values 1 1 1 0 0 0 1 1 1 0 0 0
let span   = 40p
let steps  = 8
let tin    = 1/finv
let period = 20*tin
let first  = ceil(12n*finv)*tin
let half   = vddv/2

let xlo = vector(12)*0
let xhi = vector(12)*0
let dlo = vector(12)*0
let dhi = vector(12)*0
let x   = vector(12)*0
let dec = vector(12)*0
let d   = vector(12)*0
let signs = 1
let isum  = 0

save sclk1 sclk2 e_imq1 e_ipq1 e_i1 e_imq2 e_ipq2 e_i2 imq1 ipq1 i1 imq2 ipq2 i2 vdut#branch

* ------------------------------------------------------------------------------
* Runs: both bracket ends, then bisection
* ------------------------------------------------------------------------------

let run = 0
while run lt steps + 2
  let n = 1
  while n le 12
    if run eq 0
      let x[n-1] = -span
    end
    if run eq 1
      let x[n-1] = span
    end
    if run gt 1
      let x[n-1] = (xlo[n-1] + xhi[n-1])/2
    end
    let j = n - 6*floor((n-1)/6)
    let detector = 1 + floor((n-1)/6)
    let p = $posn[$&n]
    let tedge = first + (j-1)*period + p*tin/8 - guess[n-1] + x[n-1]
    let tedge = tedge + 2*tin*(detector-1)
    alterparam t$&detector$&j = $&tedge
    let n = n + 1
  end
  reset
  tran 1p 75n 0 10p

  let n = 1
  while n le 12
    let j = n - 6*floor((n-1)/6)
    let detector = 1 + floor((n-1)/6)
    let ts = -1
    let tc = -1
    let level = -10
    meas tran ts when v(sclk$&detector)=$&half rise=$&j > /dev/null
    let tat = ts + 3n
    meas tran level find v($outs[$&n]) at=$&tat > /dev/null
    let tfrom = ts - 60p
    meas tran tc when v($sigs[$&n])=0 $dirs[$&n]=1 td=$&tfrom > /dev/null
    if ts lt 0 or tc lt 0 or level lt -5
      echo "bbd: a measure failed in run $&run group $&n"
      quit 1
    end
    let d[n-1] = tc - ts
    let dec[n-1] = level gt half
    let n = n + 1
  end

  * sign check at the bracket ends, then narrow every bracket
  let n = 1
  while n le 12
    let dn = dec[n-1]
    let en = early[n-1]
    if run eq 0
      let xlo[n-1] = x[n-1]
      let dlo[n-1] = d[n-1]
      if dn ne en
        let signs = 0
        echo "bbd: group $&n has the wrong sign before its crossing"
      end
    end
    if run eq 1
      let xhi[n-1] = x[n-1]
      let dhi[n-1] = d[n-1]
      if dn eq en
        let signs = 0
        echo "bbd: group $&n has the wrong sign after its crossing"
      end
    end
    if run gt 1
      if dn eq en
        let xlo[n-1] = x[n-1]
        let dlo[n-1] = d[n-1]
      else
        let xhi[n-1] = x[n-1]
        let dhi[n-1] = d[n-1]
      end
    end
    let n = n + 1
  end

  if run eq 0
    let tfrom = 12n
    let tto = 70n
    meas tran idut avg vdut#branch from=$&tfrom to=$&tto > /dev/null
    let isum = -idut
  end
  destroy all
  let run = run + 1
end

* ------------------------------------------------------------------------------
* Aperture and nulls
* ------------------------------------------------------------------------------

* flip: crossing time less sclk time where the decision turns; the aperture is
* the mean flip of I-Q and I+Q, and a null is the aperture less a flip
let flips = (dlo + dhi)/2
let spread = (dlo - dhi)*1e12
let res = abs(spread[0])
let n = 1
while n le 12
  let s = abs(spread[n-1])
  if s gt res
    let res = s
  end
  let n = n + 1
end
echo "bbd_signs_ok = $&signs"
if signs eq 0
  echo "bbd: bisection brackets do not hold the crossings, nulls not valid"
  quit 1
end
let common = (flips[0] + flips[2] + flips[3] + flips[5] + flips[6] + flips[8] + flips[9] + flips[11])/8
let aperture = common*1e12
let itrial = (flips[1] + flips[4] + flips[7] + flips[10])/4
let aperture_i = itrial*1e12
let nulls = (common - flips)*1e12
echo "aperture_ps = $&aperture"
echo "aperture_i_ps = $&aperture_i"
echo "null_resolution_ps = $&res"

let n = 1
while n le 12
  let value = nulls[n-1]
  echo "null_$names[$&n]_ps = $&value"
  let n = n + 1
end

* worst crossing of each comparator over both senses and both edges; the I
* comparator is taken against its own aperture
set comps   = ( imq ipq i )
set members = ( 0 3 8 11 2 5 6 9 1 4 7 10 )
let c = 1
while c le 3
  let worst = 0
  let m = 1
  while m le 4
    let index = 4*(c - 1) + m
    let value = nulls[$members[$&index]]
    if c eq 3
      let value = (itrial - flips[$members[$&index]])*1e12
    end
    if abs(value) gt abs(worst)
      let worst = value
    end
    let m = m + 1
  end
  echo "null_$comps[$&c]_ps = $&worst"
  let c = c + 1
end

* one detector, mean over the first run after settling
let iua = isum/2*1e6
echo "i_bbd_ua = $&iua"

* ------------------------------------------------------------------------------
* Tank load in reset, at the input frequency
* ------------------------------------------------------------------------------

ac lin 1 $&finv $&finv
let cload = imag(i(vmip1)/v(ip1m))/(2*pi*finv)*1e15
echo "c_tank_i_ff = $&cload"
destroy all
alter @vip[acmag] = 0
alter @vqp1[acmag] = 1
ac lin 1 $&finv $&finv
let cload = imag(i(vmqp1)/v(qp1m))/(2*pi*finv)*1e15
echo "c_tank_q_ff = $&cload"
.endc
.end
