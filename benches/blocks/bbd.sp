sq_bbd testbench: sampling edge swept across the crossings of I-Q, I+Q and I in both senses
* ------------------------------------------------------------------------------
* bbd.sp: sampling detector nulls and aperture delay
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* Every sampling edge advances 45 degrees plus one substep on the input, so each
* round of eight edges visits every crossing once, one step later than before.
.param fin      = 2.05e9
.param amp      = 0.6
.param rs       = 300
.param step     = 1p
.param rounds   = 16
.param aperture = 252p
.param settle   = 20n
.param period   = {20.125/fin + step/8}
.param delay    = {ceil(settle*8*fin)/(8*fin) - aperture - step*rounds/2}
.param tstop    = {delay + 8*rounds*period + 4n}

vsup vdd  0 {vdd}
vdut vddd 0 {vdd}
vbp  vbp  0 {vdd-0.8}

* core I, shared by both senses
vip  sip   0 sin({vdd} {amp} {fin} 0 0 90)
vin  sin_n 0 sin({vdd} {amp} {fin} 0 0 270)

* Q lagging I
rip1 sip   ip1 {rs}
rin1 sin_n in1 {rs}
vqp1 sqp1  0 sin({vdd} {amp} {fin} 0 0 0)
vqn1 sqn1  0 sin({vdd} {amp} {fin} 0 0 180)
rqp1 sqp1  qp1 {rs}
rqn1 sqn1  qn1 {rs}

* Q leading I
rip2 sip   ip2 {rs}
rin2 sin_n in2 {rs}
vqp2 sqp2  0 sin({vdd} {amp} {fin} 0 0 180)
vqn2 sqn2  0 sin({vdd} {amp} {fin} 0 0 0)
rqp2 sqp2  qp2 {rs}
rqn2 sqn2  qn2 {rs}

* sampling clock through kit inverters
vck  ckb 0 pulse({vdd} 0 {delay} 30p 30p {period/2} {period})
xck1 ckb 0 0 vdd vdd sclk1 sky130_fd_sc_hd__inv_2
xck2 ckb 0 0 vdd vdd sclk2 sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------------------
* Detectors and their logic loads
* ------------------------------------------------------------------------------

xlag  vddd 0 vbp ip1 in1 qp1 qn1 sclk1 e_imq1 e_ipq1 e_i1 sq_bbd
xlead vddd 0 vbp ip2 in2 qp2 qn2 sclk2 e_imq2 e_ipq2 e_i2 sq_bbd

xb11 e_imq1 0 0 vdd vdd b11 sky130_fd_sc_hd__buf_2
xb12 e_ipq1 0 0 vdd vdd b12 sky130_fd_sc_hd__buf_2
xb13 e_i1   0 0 vdd vdd b13 sky130_fd_sc_hd__buf_2
xb21 e_imq2 0 0 vdd vdd b21 sky130_fd_sc_hd__buf_2
xb22 e_ipq2 0 0 vdd vdd b22 sky130_fd_sc_hd__buf_2
xb23 e_i2   0 0 vdd vdd b23 sky130_fd_sc_hd__buf_2

bimq1 imq1 0 v = v(ip1) - v(in1) - v(qp1) + v(qn1)
bipq1 ipq1 0 v = v(ip1) - v(in1) + v(qp1) - v(qn1)
bi1   i1   0 v = v(ip1) - v(in1)
bimq2 imq2 0 v = v(ip2) - v(in2) - v(qp2) + v(qn2)
bipq2 ipq2 0 v = v(ip2) - v(in2) + v(qp2) - v(qn2)
bi2   i2   0 v = v(ip2) - v(in2)

.csparam vddv     = {vdd}
.csparam step     = {step}
.csparam rounds   = {rounds}
.csparam aperture = {aperture}
.csparam tstart   = {delay}
.csparam tstop    = {tstop}

.options method=trap

.control
set num_threads=1
tran 1p $&tstop 0 5p

* ------------------------------------------------------------------------------
* Flip of each crossing group
* ------------------------------------------------------------------------------

* Groups 1-6 are the lagging detector, 7-12 the leading one. An edge at position
* p samples near 45p degrees of I = cos; round r is r steps later than round 0.
set duts = ( 1 1 1 1 1 1 2 2 2 2 2 2 )
set posn = ( 1 2 3 5 6 7 1 2 3 5 6 7 )
set sigs = ( imq1 i1 ipq1 imq1 i1 ipq1 ipq2 i2 imq2 ipq2 i2 imq2 )
set outs = ( e_imq1 e_i1 e_ipq1 e_imq1 e_i1 e_ipq1 e_ipq2 e_i2 e_imq2 e_ipq2 e_i2 e_imq2 )
set dirs = ( fall fall fall rise rise rise fall fall fall rise rise rise )
let half = vddv/2
let flips = vector(12)
let valid = vector(12)
let g = 1
while g le 12
  let p = $posn[$&g]
  let early = 0
  if g eq 1 or g eq 2 or g eq 3 or g eq 7 or g eq 8 or g eq 9
    let early = 1
  end
  let changes = 0
  let flip = 0
  let r = 0
  while r lt rounds
    let k = 8*r + p + 1
    let ts = -1
    let tc = -1
    let level = -10
    meas tran ts when v(sclk$duts[$&g])=$&half rise=$&k > /dev/null
    let tat = ts + 3n
    meas tran level find v($outs[$&g]) at=$&tat > /dev/null
    let tfrom = ts + aperture - 240p
    meas tran tc when v($sigs[$&g])=0 $dirs[$&g]=1 td=$&tfrom > /dev/null
    if ts lt 0 or tc lt 0 or level lt -5
      echo "bbd: a measure failed in group $&g round $&r"
      quit 1
    end
    let d = tc - ts
    let decision = level gt half
    if r eq 0
      let first = decision
    else
      if decision ne previous
        let changes = changes + 1
        let flip = (d + dprevious)/2
      end
    end
    let previous = decision
    let dprevious = d
    let r = r + 1
  end
  let flips[g-1] = flip
  let valid[g-1] = (changes eq 1) and (first eq early)
  let g = g + 1
end

* ------------------------------------------------------------------------------
* Aperture and nulls
* ------------------------------------------------------------------------------

* flip = crossing time less sclk time at the flip; null = common aperture less flip
let fine = flips[0] + flips[2] + flips[3] + flips[5] + flips[6] + flips[8] + flips[9] + flips[11]
let common = fine/8
let nulls = (common - flips)*1e12
let ok = valid[0]*valid[1]*valid[2]*valid[3]*valid[4]*valid[5]*valid[6]*valid[7]*valid[8]*valid[9]*valid[10]*valid[11]
let apps = common*1e12
echo "bbd_signs_ok = $&ok"
if ok eq 0
  echo "bbd: a crossing group has no single flip of the expected sign, nulls not valid"
  quit 1
end
echo "aperture_ps = $&apps"

set names = ( imq_lag_fall i_lag_fall ipq_lag_fall imq_lag_rise i_lag_rise ipq_lag_rise ipq_lead_fall i_lead_fall imq_lead_fall ipq_lead_rise i_lead_rise imq_lead_rise )
let g = 1
while g le 12
  let value = nulls[g-1]
  echo "null_$names[$&g]_ps = $&value"
  let g = g + 1
end

* worst crossing of each comparator over both senses and both edges
set comps = ( imq ipq i )
set members = ( 0 3 8 11 2 5 6 9 1 4 7 10 )
let c = 1
while c le 3
  let worst = 0
  let m = 1
  while m le 4
    let index = 4*(c - 1) + m
    let value = nulls[$members[$&index]]
    if abs(value) gt abs(worst)
      let worst = value
    end
    let m = m + 1
  end
  echo "null_$comps[$&c]_ps = $&worst"
  let c = c + 1
end

* ------------------------------------------------------------------------------
* Supply current of one detector
* ------------------------------------------------------------------------------

let tend = tstop - 1n
meas tran idut avg i(vdut) from=$&tstart to=$&tend > /dev/null
let iua = -idut/2*1e6
echo "i_bbd_ua = $&iua"
.endc
.end
