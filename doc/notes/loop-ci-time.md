# Loop bench: the full transistor run outgrew CI

## What failed

A landing CI run stopped the loop bench at tt at its 115-minute limit, in the closed-loop run of
the whole transistor IP. The same bench had taken 95 minutes in an earlier clean-clone run on
an otherwise idle machine, so the time-out came from the machine being shared.

## Cause

The 1.6 us run of the whole IP needs 87 to 96 minutes of CPU at tt. It takes 164170 time
points at the fixed 10 ps step, about four Newton iterations each, over 4694 circuit equations.
A 10 ns probe of the same deck with `rusage all` spent 60 % of its transient time loading the
matrix (device evaluation), 20 % factoring it and 9 % solving it, so no solver option can take
out the factor of three needed. BSIM4 bypass and KLU were tried earlier and rejected (design
note "Loop bench: KLU stalled on the whole IP").

## Fix

The bench now runs the two-run form by default, as the specification allows when the run
would take over 30 minutes a corner. A settling run of 1.2 us with the QVCO and the two
dividers on their behavioural views and every other block on transistors, with the QVCO view
fitted to the bench's own transistor runs at the corner, gives the drift, the flags and the
step response. Its first form took every block behavioural, which the specification does not
allow, because the transistor reference buffer alone had lifted the all-behavioural run from
16.4 to 29.0 minutes of CPU at 1.6 us. With the QVCO and the dividers behavioural the run
costs 20 minutes for 1.2 us. With the transistor div2 and div10 added it took 21.0 and 32.5
minutes (stages 9 and 10 of the design note "Loop closure: behavioural views swapped for
transistors"), so the transistor QVCO alone accounts for more than half of the full form's CPU. Two runs of the whole transistor IP over ten reference cycles,
started in lock, one of them with a +20 ps reference step after four cycles, give the count of
core cycles and div20 edges in each reference cycle, the share of the step that core I
follows, and the supply power. They run side by side after the search, with a short pulse
run of the transistor pulser into the fitted view, and the settling run follows them, since
its view takes beta and the lock point from them. The full run stays as `make loop-full`.
