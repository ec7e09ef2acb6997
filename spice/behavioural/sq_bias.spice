* ------------------------------------------------------------------------------
* sq_bias.spice: behavioural bias, two gate voltages from 1 kohm
* ------------------------------------------------------------------------------

.subckt sq_bias_bhv vdd vss vbn vbp vsg=0.72 vgs=0.62

bvbp  pside vss v = v(vdd,vss)-{vsg}
rvbp  pside vbp 1k
bvbn  nside vss v = {vgs}
rvbn  nside vbn 1k

.ends sq_bias_bhv
