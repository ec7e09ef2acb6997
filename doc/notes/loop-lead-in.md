# Loop bench: runs in lock need a lead-in

## What failed

The plain ten-cycle run at tt, started at the lock point that the kick run found (236.0 ps
after the edge), moved core I by -5.6 ps at the first pulse, -1.8 ps at the second and
-0.8 ps at the third, then turned and rose about 0.7 ps a cycle (235.8 to 227.3 to 230.5 ps,
8.5 ps pk-pk over the run). The kick run itself read its first pulses about 2 ps lower than its
later pulses at nearly the same offset (+4.71 ps at 157.9 ps and +2.77 ps at 186.3 ps in the
first 35 ns, +6.47 ps at 165 ps and +5.37 ps at 191 ps at 90 to 105 ns). Both probes ran at tt
on d729f60.

## Cause

Over the first 30 to 50 ns after the start kick the cores run fast by a decaying amount, so the
early pulses meet a phase that moves under them. The disturbance has the shape of a settling of
about 10 ns: the varactor slices are biased through about 114 kohm onto about 89 fF of coupling
capacitance, and their rectified charge moves the slice biases when the tank swing grows. That
cause is inferred from the time constant and was not isolated in a separate run.

## Fix

The ten-cycle runs start at the kick run's lock point and measure ten cycles after two lead-in
cycles, whose offsets are printed but not judged. In the probe above the cycles after the
second edge spanned 3.2 ps pk-pk. The kick run's lock point is where a pulse makes up the
difference between the reference period and 20 free-running core periods, not where the shift
is zero, because the cores in lock are detuned by that difference. The settling of the slice
biases belongs to the core and is left to its design.

## Lead-in lengthened

With the kick runs' lock point taken with the logic in d_cosim (design note "Loop bench: kick
and free runs without the logic's events"), the plain run at tt started at 197.2 ps, fell to
191.6 ps at the first pulse and then rose 0.6 ps a cycle, so the ten cycles after two lead-in
cycles spanned 6.02 ps (loop bench at tt on corners-wip at 451d687, sense 1; 5.65 ps in sense
0). The same deck run on to 320 ns rose 0.6 ps a cycle over the first 100 ns, 0.4 over the
next and 0.3 at 300 ns (196.3 ps at the tenth edge, 200.8 ps at the twentieth, 203.7 ps at the
thirty-first), so the cores' frequency still settles over hundreds of ns after the start kick.
The runs now take twelve lead-in cycles, and the ten cycles after them spanned 3.6 ps in that
deck. The settling
itself belongs to the core and is listed in signoff/pending (loop_start_settling).
