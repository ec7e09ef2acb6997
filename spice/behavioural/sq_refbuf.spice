* ------------------------------------------------------------------------------
* sq_refbuf.spice: behavioural reference buffer and logic clock
* ------------------------------------------------------------------------------

* The comparator is near ideal and the edge comes from one RC, so refclk has
* 30 ps edges whatever the input slope. Only clk_logic goes through XSPICE,
* because an adc_bridge adds up to one time step of jitter.

.subckt sq_refbuf_bhv vdd vss ref_p ref_n refclk clk_logic vsense=5m tedge=30p

* ------------------------------------------------------------------------------
* Comparator and edge
* ------------------------------------------------------------------------------

bcmp  decide vss v = 0.5*(1+tanh((v(ref_p)-v(ref_n))/{vsense}))
redge decide level 1k
cedge level  vss {tedge/2.2/1k}
bout  refclk vss v = v(vdd,vss)*v(level,vss)

* ------------------------------------------------------------------------------
* Divide by four
* ------------------------------------------------------------------------------

aclk   [level] [dclk] to_digital
adiv1  dq1n dclk null null dq1 dq1n toggle
adiv2  dq2n dq1  null null dq2 dq2n toggle
alogic [dq2] [quarter] to_analog
blogic clk_logic vss v = v(vdd,vss)*v(quarter)

.model to_digital adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model toggle     d_dff(clk_delay=20p set_delay=20p reset_delay=20p ic=0 rise_delay=10p fall_delay=10p)
.model to_analog  dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1e-15 t_rise=100p t_fall=100p)

.ends sq_refbuf_bhv
