* ------------------------------------------------------------------------------
* sq_div10.spice: behavioural Johnson divide-by-ten with reference latch
* ------------------------------------------------------------------------------

.subckt sq_div10_bhv vdd vss vbp d2p d2n d2s refclk div20 j0 j1 j2 j3 j4 l2

* ------------------------------------------------------------------------------
* Johnson counter on the div2 output
* ------------------------------------------------------------------------------

bhalf  half  vss v = 0.5*(1+tanh((v(d2p)-v(d2n))/20m))
ahalf  [half] [dhalf] to_digital
ajohn0 dq4n dhalf null null dq0 dq0n flop
ajohn1 dq0  dhalf null null dq1 dq1n flop
ajohn2 dq1  dhalf null null dq2 dq2n flop
ajohn3 dq2  dhalf null null dq3 dq3n flop
ajohn4 dq3  dhalf null null dq4 dq4n flop

* ------------------------------------------------------------------------------
* State latched on the reference edge
* ------------------------------------------------------------------------------

bref   ref   vss v = v(refclk,vss)/v(vdd,vss)
bstate state vss v = v(d2s,vss)/v(vdd,vss)
aref   [ref state] [dref dstate] to_digital
alatch0 dq0    dref null null dl0 dl0n flop
alatch1 dq1    dref null null dl1 dl1n flop
alatch2 dq2    dref null null dl2 dl2n flop
alatch3 dq3    dref null null dl3 dl3n flop
alatch4 dq4    dref null null dl4 dl4n flop
alatch5 dstate dref null null dl5 dl5n flop

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------

aout   [dq4 dl0 dl1 dl2 dl3 dl4 dl5] [a20 a0 a1 a2 a3 a4 a5] to_analog
bdiv20 div20 vss v = v(vdd,vss)*v(a20)
bj0    j0    vss v = v(vdd,vss)*v(a0)
bj1    j1    vss v = v(vdd,vss)*v(a1)
bj2    j2    vss v = v(vdd,vss)*v(a2)
bj3    j3    vss v = v(vdd,vss)*v(a3)
bj4    j4    vss v = v(vdd,vss)*v(a4)
bl2    l2    vss v = v(vdd,vss)*v(a5)

.model to_digital adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model flop       d_dff(clk_delay=30p set_delay=30p reset_delay=30p ic=0 rise_delay=10p fall_delay=10p)
.model to_analog  dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1e-15 t_rise=50p t_fall=50p)

.ends sq_div10_bhv
