* refbuf.sp: reference buffer delay against supply, fref/4 logic clock
* ------------------------------------------------------------------------------

* ---- supplies -----------------------------------------------------------------
.param tref = {1/fref}
vsup  vdd   0 dc {vdd}
vload vddl  0 dc {vdd}

* ---- reference: 0.4 Vppd from 50 ohm, 200 ps edges, starting mid-edge --------
vpos  sp 0 pwl(0 0 100p  0.1 {tref/2-100p}  0.1 {tref/2+100p} -0.1 {tref-100p} -0.1 {tref} 0) r=0
vneg  sn 0 pwl(0 0 100p -0.1 {tref/2-100p} -0.1 {tref/2+100p}  0.1 {tref-100p}  0.1 {tref} 0) r=0
rsp   sp ref_p 50
rsn   sn ref_n 50

* ---- buffer ---------------------------------------------------------------------
xdut  vdd 0 ref_p ref_n refclk clk_logic sq_refbuf

* ---- loads: pulser, div10 latch clock, logic clock input ---------------------
xen   vddl 0 0 vddl vddl inj_en sky130_fd_sc_hd__buf_2
xpul  vddl 0 refclk inj_en ti tq sclk sq_pulser
vti   ti 0 0.9
vtq   tq 0 0.9
csclk sclk 0 30f
xlat  refclk 0 0 vddl vddl latch sky130_fd_sc_hd__buf_2
xlog  clk_logic 0 0 vddl vddl logic sky130_fd_sc_hd__buf_2

.control
set num_threads=1
option klu=0
let delays = vector(3)
let idx = 0
foreach supply 1.71 1.8 1.89
  alter vsup  dc = $supply
  alter vload dc = $supply
  tran 2p 25n
  let vd = v(ref_p) - v(ref_n)
  let half = $supply / 2
  meas tran tin  when vd=0 rise=1 td=19n
  meas tran tout when v(refclk)=half rise=1 td=19n
  let delays[idx] = (tout - tin) * 1e12
  let idx = idx + 1
end
let d171 = delays[0]
let d180 = delays[1]
let d189 = delays[2]
let slope = (d189 - d171) * 1000 / 180
echo "delay_ps_1v71 = $&d171"
echo "delay_ps_1v80 = $&d180"
echo "delay_ps_1v89 = $&d189"
echo "delay_fs_per_mv = $&slope"

* logic clock at 1.8 V: period and duty
alter vsup  dc = 1.8
alter vload dc = 1.8
tran 5p 90n
meas tran tr1 when v(clk_logic)=0.9 rise=1 td=5n
meas tran tr2 when v(clk_logic)=0.9 rise=2 td=5n
meas tran tf1 when v(clk_logic)=0.9 fall=1 td=5n
meas tran tf2 when v(clk_logic)=0.9 fall=2 td=5n
if tf1 < tr1
  let tf1 = tf2
end
let period_ns = (tr2 - tr1) * 1e9
let duty = (tf1 - tr1) / (tr2 - tr1) * 100
meas tran isup avg i(vsup) from=10n to=90n
let ima = -isup * 1e3
echo "clk_logic_period_ns = $&period_ns"
echo "clk_logic_duty_pct = $&duty"
echo "supply_ma = $&ima"
.endc
.end
