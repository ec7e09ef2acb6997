* ------------------------------------------------------------------------------
* sq_div2.spice: behavioural divide-by-two on core I
* ------------------------------------------------------------------------------

.subckt sq_div2_bhv vdd vss vbp ip in qp qn d2p d2n d2s swing=0.4

bcore  core  vss v = 0.5*(1+tanh((v(ip)-v(in))/20m))
aclk   [core] [dclk] to_digital
aflop  dstn dclk null null dst dstn toggle
astate [dst] [state] to_analog

* CML pair hanging from vdd, CMOS copy of the state
bd2p   d2p   vss v = v(vdd,vss)-{swing}*(1-v(state))
bd2n   d2n   vss v = v(vdd,vss)-{swing}*v(state)
bd2s   d2s   vss v = v(vdd,vss)*v(state)

.model to_digital adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model toggle     d_dff(clk_delay=20p set_delay=20p reset_delay=20p ic=0 rise_delay=10p fall_delay=10p)
.model to_analog  dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1e-15 t_rise=30p t_fall=30p)

.ends sq_div2_bhv
