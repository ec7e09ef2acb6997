* refbuf.sp: reference buffer delay against supply, fref/4 logic clock
* ------------------------------------------------------------------------------

* ---- supplies -----------------------------------------------------------------
.param tref = {1/fref}
vsup  vdd   0 dc {vdd}
vload vddl  0 dc {vdd}

* ---- reference: 0.4 Vppd (amp 0.1) or 1.2 Vppd (amp 0.3) from 50 ohm, 200 ps edges --
.param amp = 0.1
vpos  sp 0 pwl(0 0 100p {amp}  {tref/2-100p} {amp}  {tref/2+100p} {-amp} {tref-100p} {-amp} {tref} 0) r=0
vneg  sn 0 pwl(0 0 100p {-amp} {tref/2-100p} {-amp} {tref/2+100p} {amp}  {tref-100p} {amp}  {tref} 0) r=0
rsp   sp ref_p 50
rsn   sn ref_n 50

* ---- buffer ---------------------------------------------------------------------
xdut  vdd 0 ref_p ref_n refclk clk_logic sq_refbuf

* ---- loads: pulser at sample-delay code 32, div10 latch clock, logic clock ---
* vbp as sq_bias gives it, one 50 uA unit in a diode
ibp   vbp 0 50u
xmbp  vbp vbp vddl vddl sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xen   vddl 0 0 vddl vddl inj_en sky130_fd_sc_hd__buf_2
xpul  vddl 0 vbp refclk inj_en 0 0 0 0 0 vddl ti tq sclk sq_pulser
vti   ti 0 0.9
vtq   tq 0 0.9
csclk sclk 0 30f
xlat  refclk 0 0 vddl vddl latch sky130_fd_sc_hd__buf_2
xlog  clk_logic 0 0 vddl vddl logic sky130_fd_sc_hd__buf_2

.control
set num_threads=1
option klu=0
* results live in the const plot, so that later runs do not hide them
let delays = vector(4)
let failed = vector(2)
let failed[0] = 0
let idx = 0

* delay at three supplies, 0.4 Vppd
foreach supply 1.71 1.8 1.89
  alter vsup  dc = $supply
  alter vload dc = $supply
  tran 2p 25n
  let vd = v(ref_p) - v(ref_n)
  let half = $supply / 2
  let tin = -1
  let tout = -1
  meas tran tin  when vd=0 rise=1 td=19n > /dev/null
  meas tran tout when v(refclk)=half rise=1 td=19n > /dev/null
  if tin < 0 | tout < tin
    let failed[0] = 1
  end
  let delays[idx] = (tout - tin) * 1e12
  let idx = idx + 1
end
* delay at 1.8 V, 1.2 Vppd
alterparam amp = 0.3
reset
alter vsup  dc = 1.8
alter vload dc = 1.8
tran 2p 25n
let vd = v(ref_p) - v(ref_n)
let tin = -1
let tout = -1
meas tran tin  when vd=0 rise=1 td=19n > /dev/null
meas tran tout when v(refclk)=0.9 rise=1 td=19n > /dev/null
if tin < 0 | tout < tin
  let failed[0] = 1
end
let delays[3] = (tout - tin) * 1e12
alterparam amp = 0.1
reset

* logic clock at 1.8 V: period and duty
alter vsup  dc = 1.8
alter vload dc = 1.8
tran 5p 90n
let tr1 = -1
let tr2 = -1
let tf1 = -1
let tf2 = -1
meas tran tr1 when v(clk_logic)=0.9 rise=1 td=5n > /dev/null
meas tran tr2 when v(clk_logic)=0.9 rise=2 td=5n > /dev/null
meas tran tf1 when v(clk_logic)=0.9 fall=1 td=5n > /dev/null
meas tran tf2 when v(clk_logic)=0.9 fall=2 td=5n > /dev/null
if tr1 < 0 | tr2 < 0 | tf1 < 0 | tf2 < 0
  let failed[0] = 1
end
if tf1 < tr1
  let tf1 = tf2
end
let period_ns = (tr2 - tr1) * 1e9
let duty = (tf1 - tr1) / (tr2 - tr1) * 100
meas tran isup avg i(vsup) from=10n to=90n > /dev/null
let ima = -isup * 1e3

let d171 = delays[0]
let d180 = delays[1]
let d189 = delays[2]
let slope = (d189 - d171) * 1000 / 180
let dswing = delays[3] - d180
if failed[0] = 1
  echo "refbuf: a refclk or clk_logic edge is missing, no figures"
else
  echo "delay_ps_1v71 = $&d171"
  echo "delay_ps_1v80 = $&d180"
  echo "delay_ps_1v89 = $&d189"
  echo "delay_fs_per_mv = $&slope"
  echo "delay_swing_ps = $&dswing"
  echo "clk_logic_period_ns = $&period_ns"
  echo "clk_logic_duty_pct = $&duty"
  echo "supply_ma = $&ima"
end
.endc
.end
