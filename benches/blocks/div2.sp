div2 block bench
* ------------------------------------------------------------------------------
* div2.sp: CML divide-by-2 on a tank-like source
* ------------------------------------------------------------------------------

.param fin=2.05e9 amp=0.6 rtank=200

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

Vdd2    vdd2   0  {vdd}
Vdd10   vdd10  0  {vdd}
Vddb    vddb   0  {vdd}
Ibias   vbp    0  50u
XMbias  vbp vbp vddb vddb sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
+       nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1

* ------------------------------------------------------------------------------
* Cores I and Q, each side through the tank's own impedance
* ------------------------------------------------------------------------------

Vip  sip  0  dc {vdd} sin({vdd} {amp} {fin} 0 0 0)
Vin  sin  0  dc {vdd} sin({vdd} {amp} {fin} 0 0 180)
Vqp  sqp  0  dc {vdd} sin({vdd} {amp} {fin} 0 0 -90)
Vqn  sqn  0  dc {vdd} sin({vdd} {amp} {fin} 0 0 90)
Rip  sip  ip  {rtank}
Rin  sin  in  {rtank}
Rqp  sqp  qp  {rtank}
Rqn  sqn  qn  {rtank}

* ------------------------------------------------------------------------------
* Divider and its real load
* ------------------------------------------------------------------------------

Xdiv2   vdd2 0 vbp ip in qp qn d2p d2n d2s sq_div2
Xdiv10  vdd10 0 vbp d2p d2n d2s refclk div20 j0 j1 j2 j3 j4 l2 sq_div10

* A kick on d2n shortens the start from the balanced operating point.
Ikick   d2n 0 pulse(0 300u 0.1n 20p 20p 200p 1)

Vref    refsrc 0 pulse(0 {vdd} 1n 200p 200p {0.5/fref-200p} {1/fref})
Xrefinv refsrc 0 0 vdd10 vdd10 refclk sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------------------
* Ratio, swing, current and tank load at each frequency
* ------------------------------------------------------------------------------

.options method=trap
.control
set num_threads=1

* Every meas goes to /dev/null, because its own name = value lines would read as figures.
set tags = ( "1g8" "2g05" "2g3" )
set freqs = ( 1.8e9 2.05e9 2.3e9 )
set amps = ( 0.3 0.2 0.15 0.12 0.1 0.08 )
let failures = 0
let n = 1

foreach f $freqs
  set tag = "$tags[$&n]"
  alterparam fin=$f
  alterparam amp=0.6
  reset
  tran 10p 30n 0 10p
  let vd = v(d2p) - v(d2n)

  let t1 = 0
  let t2 = 0
  let s1 = 0
  let s2 = 0
  let idd = 0
  let vhi = 0
  let vlo = 0
  meas tran t1 when vd=0 rise=8 > /dev/null
  meas tran t2 when vd=0 rise=24 > /dev/null
  meas tran s1 when v(d2s)=0.9 rise=8 > /dev/null
  meas tran s2 when v(d2s)=0.9 rise=24 > /dev/null
  meas tran idd avg i(Vdd2) from=5n to=30n > /dev/null
  meas tran vhi max vd from=10n to=30n > /dev/null
  meas tran vlo min vd from=10n to=30n > /dev/null
  let vgs = v(xdiv2.ckp) - v(xdiv2.ta)
  let vgd = v(xdiv2.ckp) - v(xdiv2.sa)
  let vgs_max = 0
  let vgd_max = 0
  meas tran vgs_max max vgs from=10n to=30n > /dev/null
  meas tran vgd_max max vgd from=10n to=30n > /dev/null

  * large-signal load on each tank node, from the fundamental over 16 cycles
  let tstart = 30n - 16 / $f
  let cosine = cos(2 * pi * $f * time)
  let sine = sin(2 * pi * $f * time)
  let iip = (v(sip) - v(ip)) / 200
  let iqp = (v(sqp) - v(qp)) / 200
  let vip = v(ip) - v(vdd2)
  let vqp = v(qp) - v(vdd2)
  let prod = iip * cosine
  meas tran aic integ prod from=$&tstart to=30n > /dev/null
  let prod = iip * sine
  meas tran ais integ prod from=$&tstart to=30n > /dev/null
  let prod = vip * cosine
  meas tran avc integ prod from=$&tstart to=30n > /dev/null
  let prod = vip * sine
  meas tran avs integ prod from=$&tstart to=30n > /dev/null
  let yre = (aic * avc + ais * avs) / (avc^2 + avs^2)
  let yim = (aic * avs - ais * avc) / (avc^2 + avs^2)
  let cin_i = yim / (2 * pi * $f)
  let gin_i = yre
  let prod = iqp * cosine
  meas tran aic integ prod from=$&tstart to=30n > /dev/null
  let prod = iqp * sine
  meas tran ais integ prod from=$&tstart to=30n > /dev/null
  let prod = vqp * cosine
  meas tran avc integ prod from=$&tstart to=30n > /dev/null
  let prod = vqp * sine
  meas tran avs integ prod from=$&tstart to=30n > /dev/null
  let yre = (aic * avc + ais * avs) / (avc^2 + avs^2)
  let yim = (aic * avs - ais * avc) / (avc^2 + avs^2)
  let cin_q = yim / (2 * pi * $f)
  let gin_q = yre

  let ratio = 0
  let sratio = 0
  if t2 > t1
    let ratio = (t2 - t1) * $f / 16
  end
  if s2 > s1
    let sratio = (s2 - s1) * $f / 16
  end
  let ok = 0
  if abs(ratio - 2) < 0.002 & abs(sratio - 2) < 0.002 & (vhi - vlo) > 0.3
    let ok = 1
  end
  let div2_ratio_{$tag} = ratio
  let div2_d2s_ratio_{$tag} = sratio
  let div2_swing_vppd_{$tag} = vhi - vlo
  let div2_ok_{$tag} = ok
  let div2_ma_{$tag} = -1000 * idd
  print div2_ratio_{$tag} div2_d2s_ratio_{$tag} div2_swing_vppd_{$tag} div2_ok_{$tag}
  let div2_clock_vgs_max_{$tag} = vgs_max
  let div2_clock_vgd_max_{$tag} = vgd_max
  let div2_load_i_ff_{$tag} = 1e15 * cin_i
  let div2_load_q_ff_{$tag} = 1e15 * cin_q
  let div2_shunt_i_kohm_{$tag} = 1e-3 / gin_i
  let div2_shunt_q_kohm_{$tag} = 1e-3 / gin_q
  print div2_ma_{$tag} div2_clock_vgs_max_{$tag} div2_clock_vgd_max_{$tag}
  print div2_load_i_ff_{$tag} div2_load_q_ff_{$tag} div2_shunt_i_kohm_{$tag} div2_shunt_q_kohm_{$tag}
  if n = 2
    let div2_ma = -1000 * idd
    print div2_ma
  end

  * Keep the counters in the const plot, because every run opens a new plot.
  set okv = "$&ok"
  setplot const
  let failures = failures + 1 - $okv
  let n = n + 1
end

* ------------------------------------------------------------------------------
* Largest tank swing, 1 V peak a side
* ------------------------------------------------------------------------------

alterparam fin=2.05e9
alterparam amp=1.0
reset
tran 10p 20n 0 10p
let vd = v(d2p) - v(d2n)
let t1 = 0
let t2 = 0
meas tran t1 when vd=0 rise=6 > /dev/null
meas tran t2 when vd=0 rise=16 > /dev/null
let ratio = 0
if t2 > t1
  let ratio = (t2 - t1) * 2.05e9 / 10
end
let vgs = v(xdiv2.ckp) - v(xdiv2.ta)
let vgd = v(xdiv2.ckp) - v(xdiv2.sa)
let vgs_max = 0
let vgd_max = 0
let vg_max = 0
meas tran vgs_max max vgs from=5n to=20n > /dev/null
meas tran vgd_max max vgd from=5n to=20n > /dev/null
meas tran vg_max max v(xdiv2.ckp) from=5n to=20n > /dev/null
let div2_ratio_1v0 = ratio
let div2_clock_vgs_max_1v0 = vgs_max
let div2_clock_vgd_max_1v0 = vgd_max
let div2_clock_vg_max_1v0 = vg_max
print div2_ratio_1v0 div2_clock_vgs_max_1v0 div2_clock_vgd_max_1v0 div2_clock_vg_max_1v0
set okv = 0
if abs(ratio - 2) < 0.002
  set okv = 1
end
setplot const
let failures = failures + 1 - $okv

* ------------------------------------------------------------------------------
* Lowest swing that still divides
* ------------------------------------------------------------------------------

let n = 1
foreach f $freqs
  set tag = "$tags[$&n]"
  set lowest = 0.6
  set still = 1
  foreach a $amps
    if $still > 0
      alterparam fin=$f
      alterparam amp=$a
      reset
      tran 10p 20n 0 10p
      let vd = v(d2p) - v(d2n)
      let t1 = 0
      let t2 = 0
      meas tran t1 when vd=0 rise=6 > /dev/null
      meas tran t2 when vd=0 rise=16 > /dev/null
      let ratio = 0
      if t2 > t1
        let ratio = (t2 - t1) * $f / 10
      end
      if abs(ratio - 2) < 0.002
        set lowest = $a
      else
        set still = 0
      end
    end
  end
  let div2_min_vpk_{$tag} = $lowest
  print div2_min_vpk_{$tag}
  setplot const
  let n = n + 1
end

setplot const
let div2_failures = failures
print div2_failures
.endc
.end
