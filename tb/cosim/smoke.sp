sq_logic d_cosim smoke test, warm start and tracking with early then late held
* ==============================================================================
* smoke.sp: sq_logic d_cosim smoke test, run from the repository root
* ==============================================================================

.param vdd=1.8

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

vclk   clk_logic 0 pulse(0 {vdd} 20n 100p 100p 19.9n 40n)
vrst   rst_n     0 pwl(0 0 5n 0 5.1n {vdd})
vdiv   div20     0 pulse(0 {vdd} 3n 100p 100p 4.9n 10n)
vlow   low       0 0
vhigh  high      0 {vdd}

* early held until 1.5 us, then late
vimq   e_imq     0 pwl(0 {vdd} 1.5u {vdd} 1.5001u 0)
vipq   e_ipq     0 0
vi     e_i       0 {vdd}
vsense sense     0 {vdd}

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------

aadc [clk_logic rst_n div20 low low low low low low e_imq e_ipq e_i sense low]
+    [dclk drst ddiv dj0 dj1 dj2 dj3 dj4 dl2 dimq dipq di dsense dbigger] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* ivlng maps the first node of a vector to its highest bit, hence the reversed order.
* The 300 ps output delay stands for a kit flop's clock-to-output time.
alogic [dbigger dsense di dipq dimq dl2 dj4 dj3 dj2 dj1 dj0 ddiv drst dclk]
+      [dbal ds5 ds4 ds3 ds2 ds1 ds0
+       dcal dlost dlocked dpdl dpdc dinj dt1 dt0 dd6 dd5 dd4 dd3 dd2 dd1 dd0 db4 db3 db2 db1 db0]
+      sq_logic
.model sq_logic d_cosim(simulation="ivlng" delay=300p
+      sim_args=["build/rtl/sq_logic_cosim.vvp" "+warm" "+band=7" "+dac=90" "+trim=2" "+sd=41"])

adac [dbal ds5 ds4 ds3 ds2 ds1 ds0
+     dcal dlost dlocked dpdl dpdc dinj dt1 dt0 dd6 dd5 dd4 dd3 dd2 dd1 dd0 db4 db3 db2 db1 db0]
+    [balanced s5 s4 s3 s2 s1 s0
+     cal_fail lost locked pd_load pd_clear inj_en t1 t0 d6 d5 d4 d3 d2 d1 d0 b4 b3 b2 b1 b0]
+    from_logic
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)

* ------------------------------------------------------------------------------
* Codes as voltages
* ------------------------------------------------------------------------------

bband band 0 v=(v(b0)+2*v(b1)+4*v(b2)+8*v(b3)+16*v(b4))/vdd
bdac  dac  0 v=(v(d0)+2*v(d1)+4*v(d2)+8*v(d3)+16*v(d4)+32*v(d5)+64*v(d6))/vdd
btrim trim 0 v=(v(t0)+2*v(t1))/vdd
bsd   sd   0 v=(v(s0)+2*v(s1)+4*v(s2)+8*v(s3)+16*v(s4)+32*v(s5))/vdd

.control
set num_threads=1
tran 100p 3u
meas tran band_start    find v(band)  at=10n
meas tran dac_start     find v(dac)   at=10n
meas tran trim_start    find v(trim)  at=10n
meas tran sd_start      find v(sd)    at=10n
meas tran inj_start     find v(inj_en) at=30n
meas tran dac_early_a   avg  v(dac)   from=220n  to=860n
meas tran dac_early_b   avg  v(dac)   from=860n  to=1500n
meas tran dac_late_a    avg  v(dac)   from=1500n to=2140n
meas tran dac_late_b    avg  v(dac)   from=2140n to=2780n
meas tran locked_end    find v(locked) at=2.9u
meas tran lost_end      find v(lost)   at=2.9u
.endc

.end
