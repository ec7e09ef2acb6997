* ------------------------------------------------------------------------------
* sq_bbd.spice: behavioural bang-bang detector, three sampled signs
* ------------------------------------------------------------------------------

* Each sign is an analog master-slave track-and-hold rather than an XSPICE
* flop, because an adc_bridge would add up to one time step of jitter to the
* sample instant. The master tracks while sclk is low with a 3 ps time
* constant and holds from the rising edge; the slave passes the held value on
* while sclk is high.

.subckt sq_bbd_bhv vdd vss vbp ip in qp qn sclk e_imq e_ipq e_i gtrack=0.33

bclock hold  vss v = 0.5*(1+tanh(25*(v(sclk,vss)/v(vdd,vss)-0.5)))

* ------------------------------------------------------------------------------
* Masters
* ------------------------------------------------------------------------------

bmimq  vss mimq i = {gtrack}*(1-v(hold,vss))*(v(ip)-v(in)-v(qp)+v(qn)-v(mimq,vss))
bmipq  vss mipq i = {gtrack}*(1-v(hold,vss))*(v(ip)-v(in)+v(qp)-v(qn)-v(mipq,vss))
bmi    vss mi   i = {gtrack}*(1-v(hold,vss))*(v(ip)-v(in)-v(mi,vss))
cmimq  mimq vss 1p
cmipq  mipq vss 1p
cmi    mi   vss 1p

* ------------------------------------------------------------------------------
* Slaves
* ------------------------------------------------------------------------------

bsimq  vss simq i = {gtrack}*v(hold,vss)*(v(mimq,vss)-v(simq,vss))
bsipq  vss sipq i = {gtrack}*v(hold,vss)*(v(mipq,vss)-v(sipq,vss))
bsi    vss si   i = {gtrack}*v(hold,vss)*(v(mi,vss)-v(si,vss))
csimq  simq vss 1p
csipq  sipq vss 1p
csi    si   vss 1p

* DC paths for the operating point
rmimq  mimq vss 1e12
rmipq  mipq vss 1e12
rmi    mi   vss 1e12
rsimq  simq vss 1e12
rsipq  sipq vss 1e12
rsi    si   vss 1e12

* ------------------------------------------------------------------------------
* Decisions
* ------------------------------------------------------------------------------

beimq  e_imq vss v = v(vdd,vss)*0.5*(1+tanh(v(simq,vss)/1m))
beipq  e_ipq vss v = v(vdd,vss)*0.5*(1+tanh(v(sipq,vss)/1m))
bei    e_i   vss v = v(vdd,vss)*0.5*(1+tanh(v(si,vss)/1m))

.ends sq_bbd_bhv
