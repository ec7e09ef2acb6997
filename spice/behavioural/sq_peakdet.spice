* ------------------------------------------------------------------------------
* sq_peakdet.spice: behavioural tail amplitude detector with held compare
* ------------------------------------------------------------------------------

* The amplitude is the mean of |ti-tq| over 5 ns. pd_load copies it into the
* hold, pd_clear empties the hold, and bigger is sampled on the rising clk.

.subckt sq_peakdet_bhv vdd vss vbp ti tq clk pd_clear pd_load bigger
+ tmean=5n thold=1n gtrack=0.33

* ------------------------------------------------------------------------------
* Rectifier and hold
* ------------------------------------------------------------------------------

brect  vss  mean i = {1p/tmean}*(abs(v(ti)-v(tq))-v(mean,vss))
cmean  mean vss 1p
bload  load  vss v = 0.5*(1+tanh(40*(v(pd_load,vss)/v(vdd,vss)-0.5)))
bclear clear vss v = 0.5*(1+tanh(40*(v(pd_clear,vss)/v(vdd,vss)-0.5)))
bhold  vss  held i = {1p/thold}*(v(load,vss)*(v(mean,vss)-v(held,vss))-v(clear,vss)*v(held,vss))
chold  held vss 1p
rhold  held vss 1e12

* ------------------------------------------------------------------------------
* Clocked compare
* ------------------------------------------------------------------------------

bclock  hold   vss v = 0.5*(1+tanh(25*(v(clk,vss)/v(vdd,vss)-0.5)))
bmaster vss master i = {gtrack}*(1-v(hold,vss))*(v(mean,vss)-v(held,vss)-v(master,vss))
bslave  vss slave  i = {gtrack}*v(hold,vss)*(v(master,vss)-v(slave,vss))
cmaster master vss 1p
cslave  slave  vss 1p
rmaster master vss 1e12
rslave  slave  vss 1e12
bbigger bigger vss v = v(vdd,vss)*0.5*(1+tanh(v(slave,vss)/1m))

.ends sq_peakdet_bhv
