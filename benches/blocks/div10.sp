div10 block bench
* ------------------------------------------------------------------------------
* div10.sp: TSPC Johnson divide-by-10 behind the real divide-by-2
* ------------------------------------------------------------------------------

.param fin=2.05e9 amp=0.6 rtank=200
.param s0=0 s1=0 s2=0 s3=0 s4=0

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

Vdd2    vdd2   0  {vdd}
Vdd10   vdd10  0  {vdd}
Vddl    vddl   0  {vdd}
Ibias   vbp    0  50u
XMbias  vbp vbp vddl vddl sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
+       nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1

* ------------------------------------------------------------------------------
* Cores I and Q through the tank's own impedance, divide-by-2 in front
* ------------------------------------------------------------------------------

Vip  sip  0  dc {vdd} sin({vdd} {amp} {fin} 0 0 0)
Vin  sin  0  dc {vdd} sin({vdd} {amp} {fin} 0 0 180)
Vqp  sqp  0  dc {vdd} sin({vdd} {amp} {fin} 0 0 -90)
Vqn  sqn  0  dc {vdd} sin({vdd} {amp} {fin} 0 0 90)
Rip  sip  ip  {rtank}
Rin  sin  in  {rtank}
Rqp  sqp  qp  {rtank}
Rqn  sqn  qn  {rtank}

Xdiv2   vdd2 0 vbp ip in qp qn d2p d2n d2s sq_div2

* A kick on d2n shortens the start from the balanced operating point.
Ikick   d2n 0 pulse(0 300u 0.1n 20p 20p 200p 1)

* ------------------------------------------------------------------------------
* Divider under test, reference from a kit inverter, logic inputs as loads
* ------------------------------------------------------------------------------

Xdiv10  vdd10 0 vbp d2p d2n d2s refclk div20 j0 j1 j2 j3 j4 l2 sq_div10

Vref    refsrc 0 pulse({vdd} 0 2n 200p 200p {0.5/fref-200p} {1/fref})
Xrefinv refsrc 0 0 vddl vddl refclk sky130_fd_sc_hd__inv_2

Xb0 div20 0 0 vddl vddl b_div20 sky130_fd_sc_hd__buf_2
Xb1 j0    0 0 vddl vddl b_j0    sky130_fd_sc_hd__buf_2
Xb2 j1    0 0 vddl vddl b_j1    sky130_fd_sc_hd__buf_2
Xb3 j2    0 0 vddl vddl b_j2    sky130_fd_sc_hd__buf_2
Xb4 j3    0 0 vddl vddl b_j3    sky130_fd_sc_hd__buf_2
Xb5 j4    0 0 vddl vddl b_j4    sky130_fd_sc_hd__buf_2
Xb6 l2    0 0 vddl vddl b_l2    sky130_fd_sc_hd__buf_2

* Counter start state (q0..q4), forced for the recovery runs
.ic v(xdiv10.q0)={s0*vdd} v(xdiv10.qb0)={(1-s0)*vdd}
.ic v(xdiv10.q1)={s1*vdd} v(xdiv10.qb1)={(1-s1)*vdd}
.ic v(xdiv10.q2)={s2*vdd} v(xdiv10.qb2)={(1-s2)*vdd}
.ic v(xdiv10.q3)={s3*vdd} v(xdiv10.qb3)={(1-s3)*vdd}
.ic v(xdiv10.q4)={s4*vdd} v(xdiv10.qb4)={(1-s4)*vdd}

* ------------------------------------------------------------------------------
* Ratio, current, latched states and the l2 timing at each frequency
* ------------------------------------------------------------------------------

.options method=trap
.control
set num_threads=1

* Every meas goes to /dev/null, because its own name = value lines would read as figures.
set tags = ( "0g9" "1g025" "1g15" )
set freqs = ( 1.8e9 2.05e9 2.3e9 )
compose legal values 0 1 3 7 15 31 30 28 24 16
let failures = 0
let n = 1

foreach f $freqs
  set tag = "$tags[$&n]"
  alterparam fin=$f
  reset
  tran 10p 62n 0 10p

  let t1 = 0
  let t2 = 0
  let idd = 0
  meas tran t1 when v(div20)=0.9 rise=2 > /dev/null
  meas tran t2 when v(div20)=0.9 rise=4 > /dev/null
  meas tran idd avg i(Vdd10) from=10n to=60n > /dev/null
  let ratio = 0
  if t2 > t1
    let ratio = (t2 - t1) * $f / 4
  end

  * l2 should change with the Johnson bits; skew in core periods
  let tj = 0
  let ts = 0
  meas tran tj when v(xdiv10.q0)=0.9 cross=2 > /dev/null
  let tfrom = tj - 0.5 / $f
  meas tran ts when v(d2s)=0.9 cross=1 td=$&tfrom > /dev/null
  let skew = 1
  if ts > tfrom
    let skew = (ts - tj) * $f
  end

  * latched states one by one, 1.5 ns after each reference edge
  let errors = 0
  let residual = vector(7)
  let tr1 = 0
  let tr5 = 0
  meas tran tr1 when v(refclk)=0.9 rise=1 > /dev/null
  meas tran tr5 when v(refclk)=0.9 rise=5 > /dev/null
  let advance = 2 * ($f / 2) * (tr5 - tr1) / 4
  let k = 1
  while k < 7
    let tr = 0
    meas tran tr when v(refclk)=0.9 rise=$&k > /dev/null
    let tsample = tr + 1.5n
    let code = 0
    let bit = 1
    foreach q j0 j1 j2 j3 j4
      meas tran vq find v($q) at=$&tsample > /dev/null
      if vq > 0.9
        let code = code + bit
      end
      let bit = 2 * bit
    end
    meas tran vl find v(l2) at=$&tsample > /dev/null
    let index = -1
    let i = 0
    while i < 10
      if legal[$&i] = code
        let index = i
      end
      let i = i + 1
    end
    if index < 0
      let errors = errors + 1
    end
    let half = 1
    if vl > 0.9
      let half = 0
    end
    let count = 2 * index + half
    let residual[$&k] = count - k * advance
    let residual[$&k] = residual[$&k] - 20 * floor((residual[$&k] - residual[1] + 10) / 20)
    let k = k + 1
  end

  * every count within one of the common track
  let track = mean(residual[1,6])
  let k = 1
  while k < 7
    if abs(residual[$&k] - track) > 1.5
      let errors = errors + 1
    end
    let k = k + 1
  end

  let ok = 0
  if abs(ratio - 10) < 0.01 & errors = 0 & abs(skew) < 0.25
    let ok = 1
  end
  let div10_ratio_{$tag} = ratio
  let div10_state_errors_{$tag} = errors
  let div10_l2_skew_periods_{$tag} = skew
  let div10_ok_{$tag} = ok
  let div10_ma_{$tag} = -1000 * idd
  print div10_ratio_{$tag} div10_state_errors_{$tag} div10_l2_skew_periods_{$tag} div10_ok_{$tag}
  print div10_ma_{$tag}
  if n = 2
    let div10_ratio = ratio
    let div10_ma = -1000 * idd
    print div10_ratio div10_ma
  end

  * Keep the counters in the const plot, because every run opens a new plot.
  set okv = "$&ok"
  setplot const
  let failures = failures + 1 - $okv
  let n = n + 1
end

* ------------------------------------------------------------------------------
* Recovery from illegal counter states
* ------------------------------------------------------------------------------

* start codes hold q0 in bit 0
let recovered = 0
let tried = 0
foreach start 2 4 5 10 13 22 27
  alterparam fin=2.05e9
  let rest = $start
  let b0 = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let b1 = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let b2 = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let b3 = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let b4 = rest - 2 * floor(rest / 2)
  alterparam s0=$&b0
  alterparam s1=$&b1
  alterparam s2=$&b2
  alterparam s3=$&b3
  alterparam s4=$&b4
  let tried = tried + 1
  reset
  tran 10p 20n 0 10p
  let bad = 0
  let m = 12
  while m < 16
    meas tran tf when v(xdiv10.clk)=0.9 fall=$&m > /dev/null
    let code = 0
    let bit = 1
    foreach q q0 q1 q2 q3 q4
      meas tran vq find v(xdiv10.$q) at=$&tf > /dev/null
      if vq > 0.9
        let code = code + bit
      end
      let bit = 2 * bit
    end
    let index = -1
    let i = 0
    while i < 10
      if legal[$&i] = code
        let index = i
      end
      let i = i + 1
    end
    if index < 0
      let bad = bad + 1
    end
    let m = m + 1
  end
  meas tran tf when v(xdiv10.clk)=0.9 fall=1 > /dev/null
  let code = 0
  let bit = 1
  foreach q q0 q1 q2 q3 q4
    meas tran vq find v(xdiv10.$q) at=$&tf > /dev/null
    if vq > 0.9
      let code = code + bit
    end
    let bit = 2 * bit
  end
  echo start $start first $&code
  set badv = "$&bad"
  setplot const
  if $badv = 0
    let recovered = recovered + 1
  end
end
setplot const
let div10_recovered = recovered
let div10_recovery_runs = tried
print div10_recovered div10_recovery_runs

setplot const
let div10_failures = failures
print div10_failures
.endc
.end
