* ------------------------------------------------------------------------------
* sq_dac.spice: behavioural 7-bit DAC with RC output filter
* ------------------------------------------------------------------------------

.subckt sq_dac_bhv vdd vss vbp d0 d1 d2 d3 d4 d5 d6 vtune rfilter=5k cfilter=1p fullscale=0.9

bu0    u0    vss v = 0.5*(1+tanh(40*(v(d0,vss)/v(vdd,vss)-0.5)))
bu1    u1    vss v = 0.5*(1+tanh(40*(v(d1,vss)/v(vdd,vss)-0.5)))
bu2    u2    vss v = 0.5*(1+tanh(40*(v(d2,vss)/v(vdd,vss)-0.5)))
bu3    u3    vss v = 0.5*(1+tanh(40*(v(d3,vss)/v(vdd,vss)-0.5)))
bu4    u4    vss v = 0.5*(1+tanh(40*(v(d4,vss)/v(vdd,vss)-0.5)))
bu5    u5    vss v = 0.5*(1+tanh(40*(v(d5,vss)/v(vdd,vss)-0.5)))
bu6    u6    vss v = 0.5*(1+tanh(40*(v(d6,vss)/v(vdd,vss)-0.5)))

* code/128 of the reference's full scale (0.9 V at tt), then the output filter
bladder ladder vss v = {fullscale}/128*(v(u0,vss)+2*v(u1,vss)+4*v(u2,vss)+8*v(u3,vss)
+                      +16*v(u4,vss)+32*v(u5,vss)+64*v(u6,vss))
rfilter ladder vtune {rfilter}
cfilter vtune  vss   {cfilter}

.ends sq_dac_bhv
