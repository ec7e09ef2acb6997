* ------------------------------------------------------------------------------
* sq_qvco.spice: behavioural QVCO, the phase-domain core without coils
* ------------------------------------------------------------------------------

.subckt sq_qvco_bhv vdd vss vbp ip in qp qn ti tq vtune b0 b1 b2 b3 b4 t0 t1 tir tqr
+ ipb inb qpb qnb
+ fnom=2.05e9 fbase=1.90e9 fstep=10e6 kv=10.667e6 vmid=0.9
+ ftrim=-1.5e6 fshift=0 amp=0.4 atail=0.15 vtail=0.9 trim_gain=0.05
+ qsense=1 beta=0.1 qref=0.2e-12 kshape=1.23 theta_lock=-1.5707963
+ phase0=0 rsense=1 tstart=0 ptail=4.712389 iidle=0 gidle=0 cidle=0
+ qgain=1 acm=0 pcm=0 tnull=0

xcore vdd vss vbp ip in qp qn ti tq vtune b0 b1 b2 b3 b4 t0 t1 tir tqr ipb inb qpb qnb
+ sq_qvco_core_bhv
+ fnom={fnom} fbase={fbase} fstep={fstep} kv={kv} vmid={vmid}
+ ftrim={ftrim} fshift={fshift} amp={amp} atail={atail} vtail={vtail} trim_gain={trim_gain}
+ qsense={qsense} beta={beta} qref={qref} kshape={kshape} theta_lock={theta_lock}
+ phase0={phase0} rsense={rsense} tstart={tstart} ptail={ptail}
+ iidle={iidle} gidle={gidle} cidle={cidle} qgain={qgain} acm={acm} pcm={pcm}
+ tnull={tnull}

.ends sq_qvco_bhv
