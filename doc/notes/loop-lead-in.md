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

## Lead-in on the core of the second corner pass

On the core of 893f546 the plain ten-cycle runs at tt (band 12, code 63, loop bench with the
search starts of this step) held core I within 1.2 ps for eight cycles and then rose 0.6 ps a
cycle, so the ten cycles after twelve lead-in cycles spanned 5.68 ps in sense 1 and 5.75 ps in
sense 0, over the bench's 5 ps. The same deck with more nodes written and run on to 345 ns
showed the tail gates' replica bias (vgt) falling from 1.214 to 1.085 V with a time constant of
about 50 ns and the tail's shared source (ts) following it from 0.385 to 0.274 V, while voff,
von, the band complements and vtune held within 2 mV after 20 ns. The replica node carries
about 4 pF of tail gate and coupling capacitance behind 0.9 kohm and sees the tail's 2 f0
through it, so its level moves when the tail starts to swing. That is inferred from the
waveforms and was not isolated in a separate run. The rise slows to 0.3 ps a cycle by the
thirtieth cycle, and the warm start's first acquire update at about 318 ns moves core I by
3.5 ps.

The runs now take twenty lead-in cycles. In the 345 ns probe the ten cycles after them span
3.76 ps (sense 1), and they end about 20 ns before the first acquire update at tt. At 105 MHz
(ss_hot) the margin to that update is about 5 ns. The settling of the tail's bias belongs to
the core and stays listed in signoff/pending (loop_start_settling).
