# Loop bench: three faults met while building it around the null trim

## Sweep at the nominal code missed the null

With the first attempt at the pulser's trim, the sweep runs at code 32 called every cycle early
(offsets 208.7 to 228.4 ps, loop bench at tt on branch loop-null at 566ebcd), because that
circuit's code 32 lay about 50 ps after the replica edge. Fix: a sweep that leaves every cycle on
one side runs again 20 codes towards the null, up to three rounds, and fails at the trim's limit.

## The view's null missed the transistor bracket

The view check at tt put the view's null at 198.8 to 202.5 ps against the transistor bracket of
206.0 to 208.2 ps (1c41856), and the first, narrow sweep missed it entirely (398f0de). The view
also swept 3.7 ps a cycle where 2 were set. Fix so far: a wide first sweep and a fitted null
offset at the view's detector inputs with a fine recheck, which has not run on transistors
(loop_view_check).

The sweep rate was not reproduced later. A probe of the view check alone at tt (8be1029, the
view's parameters from an earlier settling deck) swept 1.99 ps a cycle on a freshly built logic
image. Its first try had used an image older than the shim, and that image drove the DAC at 48
and the trim at 3 where the presets were 63 and 1. The run at 1c41856 may have had a stale image
as well, which was not checked. Fix: the bench now fails when the logic image is older than any
of its sources.

## ngspice split the logic's trace

In a settling-form probe (65e0f16) ngspice's "condition met" message landed inside a trace line
on standard output, and the trace reader failed. Fix: the shim writes the trace to a file of its
own, flushed every line (+tracefile), checked by tb/cosim_test (a1af3bd).

## The trim from bit 4 cannot cross code 32

In the first settling run with the trim in the pulser (tt, clean-clone CI run at 60785b7) the
sweep runs put the null on the stable zero at code 33 (sense 1), so the run started at code 41
and the logic trimmed from bit 4 with bit 5 kept. Every update from code 48 down to 33 was called
early, the balance check at codes 32 and 33 saw early only, and the trim ended in its fail state
at code 32 with cal_fail high after 2.57 us. With bit 5 kept the trim can only reach codes 32 to
63, so a null at or just below 32 in the settling run, where the QVCO view carries a fitted null
offset of -13.60 ps, is out of its reach. At ss_hot the same run trimmed to code 10 against a
prediction of 11 and went on to track. Fix, not yet made: start from bit 5 when the predicted
code lies within SD_START of 32 (one more bit, six updates), or always.

## The bench with the trim outgrew CI

With the trim in the pulser the bench ran its whole chain for the first time (clean-clone CI run
at 60785b7). Its stages took about 140 CPU minutes a corner at tt, and its serial chain (search,
kick runs, sweeps, view check and recheck, settling run, ten-cycle runs) about 100 minutes of
wall time with the three corners side by side, so CI with the fault's tuning reruns would have
passed its 120 minutes. The run was stopped. Fix so far: the bench is capped at 70 minutes a
corner in signoff/soar_quad.toml, so in CI it stops in its settling run and the lock rows stay
pending (loop_cpu). The cut itself (a sweep code a corner, the view check beside the sweeps, a
shorter recheck and null lock) is not made.
