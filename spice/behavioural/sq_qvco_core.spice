* ------------------------------------------------------------------------------
* sq_qvco_core.spice: phase-domain view of the quadrature core pair
* ------------------------------------------------------------------------------

* The node acc holds the excess phase of core I against a carrier at fnom, so
* the integrator never wraps and its value stays small. It is frozen at the
* operating point, because it has no DC path, and until tstart, so that a
* bench can let the codes settle first.
*
* Injection follows a charge on a resonant node: the differential current of
* the pulser (drawn from ti, delivered to tq) moves the phase by
* -kinj i sin(2 phi - theta_lock), one stable point per 2 f0 cycle, with kinj
* set so that one pulse of qref removes a share beta of a small phase error.
* kshape corrects for the pulse's own width (1.23, measured with the 60 ps
* pulse of sq_pulser_bhv). The tail sits at its negative differential peak at
* the lock point, where a charge pulse of that polarity locks a resonator.
*
* Every current into ti and tq counts as injection, so only the pulser may sit
* there. The tail's readers (output buffer, peak detector) take tir and tqr,
* which carry the same voltage and are not sensed: 20 fF of reader on each
* side of ti and tq would read as a 4 MHz shift of the core frequency.

.subckt sq_qvco_core_bhv vdd vss vbp ip in qp qn ti tq vtune b0 b1 b2 b3 b4 t0 t1 tir tqr
+ ipb inb qpb qnb
+ fnom=2.05e9 fbase=1.90e9 fstep=10e6 kv=10.667e6 vmid=0.9
+ ftrim=-1.5e6 fshift=0 amp=0.4 atail=0.15 vtail=0.9 trim_gain=0.05
+ qsense=1 beta=0.1 qref=0.2e-12 kshape=1.23 theta_lock=-1.5707963
+ phase0=0 rsense=1 tstart=0 ptail=4.712389 iidle=0 gidle=0 cidle=0
+ qgain=1 acm=0 pcm=0 tnull=0

* ------------------------------------------------------------------------------
* Codes
* ------------------------------------------------------------------------------

* a 1 on a bank bit adds capacitance and lowers the frequency
bb0   ub0  vss v = 0.5*(1+tanh(40*(v(b0,vss)/v(vdd,vss)-0.5)))
bb1   ub1  vss v = 0.5*(1+tanh(40*(v(b1,vss)/v(vdd,vss)-0.5)))
bb2   ub2  vss v = 0.5*(1+tanh(40*(v(b2,vss)/v(vdd,vss)-0.5)))
bb3   ub3  vss v = 0.5*(1+tanh(40*(v(b3,vss)/v(vdd,vss)-0.5)))
bb4   ub4  vss v = 0.5*(1+tanh(40*(v(b4,vss)/v(vdd,vss)-0.5)))
bt0   ut0  vss v = 0.5*(1+tanh(40*(v(t0,vss)/v(vdd,vss)-0.5)))
bt1   ut1  vss v = 0.5*(1+tanh(40*(v(t1,vss)/v(vdd,vss)-0.5)))
bband band vss v = v(ub0,vss)+2*v(ub1,vss)+4*v(ub2,vss)+8*v(ub3,vss)+16*v(ub4,vss)
btrim trim vss v = v(ut0,vss)+2*v(ut1,vss)

* frequency offset from fnom in MHz, to keep the node small
bfreq dfreq vss v = 1e-6*({fbase-fnom}+(31-v(band,vss))*{fstep}+{kv}*(v(vtune,vss)-{vmid})
+                        +{ftrim}*(v(trim,vss)-1)+{fshift})

* ------------------------------------------------------------------------------
* Phase of core I
* ------------------------------------------------------------------------------

* acc in rad, 1 pF so that 1 pA is 1 rad/s
bacc  vss acc i = (time > {tstart}) * 1e-12 * (6.2831853e6*v(dfreq,vss)
+                 - {1e-3*beta/(2*qref)*kshape}*v(iinj,vss)*sin(2*(6.2831853*{fnom}*time+v(acc,vss)+{phase0})-{theta_lock}))
cacc  acc  vss 1p
racc  acc  vss 1e13

* Injection current in mA, from the drops across the tail sense resistors. A
* transistor pulser also draws a steady current from the swinging tail through
* its own devices, which is a load and no injection, so its fit (iidle, gidle,
* cidle against ti - tq) is taken out. The slope of ti - tq is written out in
* V/ns rather than taken with ddt, whose lag at a 10 ps step left a fifth of
* the capacitive current in phase with the tail.
binj  iinj vss v = 500*(v(tq,tqs)-v(ti,tis))/{rsense}
+                  - 1e3*({iidle}+{gidle}*v(tis,tqs)+{cidle*1e9}*v(slope,vss))

* slope of ti - tq in V/ns, the trim's slow change left out
bslope slope vss v = -1e-9*{4*atail*6.2831853*fnom}*(1+{trim_gain}*(v(trim,vss)-1))
+                    *sin(2*(6.2831853*{fnom}*time+v(acc,vss)+{phase0})+{ptail})

* ------------------------------------------------------------------------------
* Tank and tail outputs
* ------------------------------------------------------------------------------

* The tanks drive their readers through 10 ohm. A stiff source into the transistor readers'
* switching gates stopped a loop run with a timestep too small on its branch current, and
* 10 ohm into about 100 fF delays the tank by 1 ps.
*
* Each tank node carries, besides the fundamental, the common-mode swing at 2 f0 that the
* cores' tails put on both sides of a tank: acm cos(2 phase + pcm) on ip and in, and the
* same in antiphase on qp and qn, whose core runs 90 degrees away. The detector's samplers
* take each node alone, so their null moves with it (design note "Loop bench: the
* behavioural tanks without their 2 f0 common mode"). qgain is core Q's amplitude over
* core I's.
bcmi  cmi  vss v = {acm}*cos(2*(6.2831853*{fnom}*time+v(acc,vss)+{phase0})+{pcm})
bip   ips  vss v = v(vdd,vss)+{amp}*cos(6.2831853*{fnom}*time+v(acc,vss)+{phase0})+v(cmi,vss)
bin   ins  vss v = v(vdd,vss)-{amp}*cos(6.2831853*{fnom}*time+v(acc,vss)+{phase0})+v(cmi,vss)
bqp   qps  vss v = v(vdd,vss)+{(1-2*qsense)*qgain*amp}*sin(6.2831853*{fnom}*time+v(acc,vss)+{phase0})
+                  -v(cmi,vss)
bqn   qns  vss v = v(vdd,vss)-{(1-2*qsense)*qgain*amp}*sin(6.2831853*{fnom}*time+v(acc,vss)+{phase0})
+                  -v(cmi,vss)
* The detector takes its own copies of the tank nodes, tnull later than the tanks: a fitted null
* offset, set when the view's detector null misses the transistor one.
bipb  ipbs vss v = v(vdd,vss)+{amp}*cos(6.2831853*{fnom}*(time-{tnull})+v(acc,vss)+{phase0})+v(cmib,vss)
binb  inbs vss v = v(vdd,vss)-{amp}*cos(6.2831853*{fnom}*(time-{tnull})+v(acc,vss)+{phase0})+v(cmib,vss)
bqpb  qpbs vss v = v(vdd,vss)+{(1-2*qsense)*qgain*amp}*sin(6.2831853*{fnom}*(time-{tnull})+v(acc,vss)+{phase0})
+                  -v(cmib,vss)
bqnb  qnbs vss v = v(vdd,vss)-{(1-2*qsense)*qgain*amp}*sin(6.2831853*{fnom}*(time-{tnull})+v(acc,vss)+{phase0})
+                  -v(cmib,vss)
bcmib cmib vss v = {acm}*cos(2*(6.2831853*{fnom}*(time-{tnull})+v(acc,vss)+{phase0})+{pcm})
ripb  ipbs ipb 10
rinb  inbs inb 10
rqpb  qpbs qpb 10
rqnb  qnbs qnb 10
rip   ips  ip  10
rin   ins  in  10
rqp   qps  qp  10
rqn   qns  qn  10

* ptail is the phase of ti - tq at 2 f0 against core I; its default, pi less
* theta_lock, puts the tail on its negative peak at the lock point
bti   tis  vss v = {vtail}+{atail}*(1+{trim_gain}*(v(trim,vss)-1))
+                  *cos(2*(6.2831853*{fnom}*time+v(acc,vss)+{phase0})+{ptail})
btq   tqs  vss v = {vtail}-{atail}*(1+{trim_gain}*(v(trim,vss)-1))
+                  *cos(2*(6.2831853*{fnom}*time+v(acc,vss)+{phase0})+{ptail})
rti   ti   tis {rsense}
rtq   tq   tqs {rsense}
rtir  tir  tis 10
rtqr  tqr  tqs 10

.ends sq_qvco_core_bhv
