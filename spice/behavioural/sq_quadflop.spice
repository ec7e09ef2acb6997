* ------------------------------------------------------------------------------
* sq_quadflop.spice: behavioural flop sampling Q on the rising edge of I
* ------------------------------------------------------------------------------

.subckt sq_quadflop_bhv vdd vss vbp ip in qp qn sense gtrack=0.33

bclock hold   vss v = 0.5*(1+tanh((v(ip)-v(in))/20m))
bmaster vss master i = {gtrack}*(1-v(hold,vss))*(v(qp)-v(qn)-v(master,vss))
bslave  vss slave  i = {gtrack}*v(hold,vss)*(v(master,vss)-v(slave,vss))
cmaster master vss 1p
cslave  slave  vss 1p
rmaster master vss 1e12
rslave  slave  vss 1e12
bsense  sense  vss v = v(vdd,vss)*0.5*(1+tanh(v(slave,vss)/1m))

.ends sq_quadflop_bhv
