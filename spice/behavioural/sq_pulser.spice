* ------------------------------------------------------------------------------
* sq_pulser.spice: behavioural charge pulser and sample clock
* ------------------------------------------------------------------------------

* The pulse is refclk less a copy delayed by its width, rising edges only, so
* its charge is exactly qpulse whatever the edge shape. Its centroid falls
* 34 ps after refclk crosses half supply; sample_delay (36 ps) puts the null of
* sq_bbd_bhv on the injection's stable zero. The delays are lossless lines.

.subckt sq_pulser_bhv vdd vss refclk inj_en ti tq sclk qpulse=0.2e-12 width=60p sample_delay=36p

* ------------------------------------------------------------------------------
* Charge pulse
* ------------------------------------------------------------------------------

bnorm  edge  vss v = max(0, min(1, v(refclk,vss)/v(vdd,vss)))
tpulse edge  vss late vss z0=50 td={width}
rpulse late  vss 50
benab  enab  vss v = 0.5*(1+tanh(40*(v(inj_en,vss)/v(vdd,vss)-0.5)))
bpulse ti    tq  i = {qpulse/width}*max(0, v(edge,vss)-v(late,vss))*v(enab,vss)

* ------------------------------------------------------------------------------
* Sample clock
* ------------------------------------------------------------------------------

tsample edge  vss sample vss z0=50 td={sample_delay}
rsample sample vss 50
bsclk   sclk  vss v = v(vdd,vss)*v(sample,vss)

.ends sq_pulser_bhv
