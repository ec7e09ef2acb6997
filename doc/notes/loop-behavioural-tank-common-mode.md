# Loop bench: the behavioural tanks without their 2 f0 common mode

## What failed

The settling run at tt in the clean-clone CI run at 2e8966b started at code 37, four above the
tracked code 33, and the code ran down to 22 while core I moved from 345.7 ps after the
reference edge through the lock point at 438 ps and on until it slipped a cycle. A probe of the
same deck (first 800 ns, with the detector's outputs written out) showed the detector's I-Q
sampler reading early until core I stood 473 ps after the edge: its null offset from the
view's lock point was +35 ps, which holds the cores slow. In the transistor ten-cycle runs of
the same CI run the null sat between 174 and 194 ps and the lock point at 194 to 205 ps, a null
offset of 0 to -31 ps, which holds them fast.

## Cause

In a ten-cycle run on transistors at tt (probe of the stepped run, sense 1), each tank node
carries, besides its 0.45 V (core I) or 0.52 V (core Q) fundamental, 0.29 V of common-mode swing
at 2 f0, in antiphase between the two cores. The behavioural view put out pure differential
sines. The detector's samplers take ip, in, qp and qn each on its own gate through its own
coupling capacitor, and their decision forms 84 to 135 ps after the sampling clock's edge, so the
common mode and the amplitude of each node move the instant at which the null falls.

## Fix

The view's tank nodes carry acm cos(2 phase + pcm) on ip and in and the same in antiphase on qp
and qn, and core Q's amplitude is qgain times core I's. The bench fits acm, pcm and qgain to the
preset's free-running transistor run, which now writes out ip + in and qp + qn. With the values
of the transistor probe (qgain 1.16, acm 0.288 V, pcm 241.7 degrees), a probe of the view
started at the lock point with code 33 read the null at 427 to 429 ps against the view's lock
point at 438 ps, a null offset of about -10 ps, on the same side as the transistor runs. Probes: tt, corners-wip with
the old logic, 500 ns.
