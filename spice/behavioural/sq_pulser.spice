* ------------------------------------------------------------------------------
* sq_pulser.spice: behavioural charge pulser and sample clock
* ------------------------------------------------------------------------------

* The pulse is refclk less a copy delayed by its width, rising edges only, so
* its charge is exactly qpulse whatever the edge shape. Its centroid falls
* 34 ps after refclk crosses half supply. The sample clock follows refclk by
* sample_delay at code 0 of sd[5:0] and by sample_step more for each code, so
* code 32 gives 44 ps at the defaults. The fixed delays are lossless lines.

.subckt sq_pulser_bhv vdd vss vbp refclk inj_en sd0 sd1 sd2 sd3 sd4 sd5 ti tq sclk
+ qpulse=0.2e-12 width=60p sample_delay=4p sample_step=1.25p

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

* code from the trim pins
bcode   code  vss v = (v(sd0,vss) > v(vdd,vss)/2) + 2*(v(sd1,vss) > v(vdd,vss)/2)
+ + 4*(v(sd2,vss) > v(vdd,vss)/2) + 8*(v(sd3,vss) > v(vdd,vss)/2)
+ + 16*(v(sd4,vss) > v(vdd,vss)/2) + 32*(v(sd5,vss) > v(vdd,vss)/2)

* The ramp reads the time since the delayed edge in ns and is cleared while it
* is low, so sclk rises code * sample_step after that edge.
bstart  start vss v = 0.5*(1+tanh(40*(v(sample,vss)-0.5)))
bramp   vss   ramp i = 1e-12*(1e9*v(start,vss) - 1e12*v(ramp,vss)*(1-v(start,vss)))
cramp   ramp  vss 1p
bsclk   sclk  vss v = v(vdd,vss)*v(start,vss)*0.5*(1+tanh(2e3*(v(ramp,vss) - v(code,vss)*{sample_step*1e9})))

.ends sq_pulser_bhv
