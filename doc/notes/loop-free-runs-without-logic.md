# Loop bench: kick and free runs without the logic's events

## What failed

At ff_cold the ten-cycle runs started at the kick runs' lock point (84 ps after the edge) and
moved about 45 ps in twelve cycles, in both quadrature senses and from either half of the core
period, as if the cores ran about 0.9 MHz faster than in the kick runs (clean-clone CI run at
2e8966b, and make loop at ff_cold on corners-wip at 6acdca7). The search, the kick runs and the
ten-cycle runs all take the whole IP on transistors at the 10 ps trap step.

## Cause

The free-running and kick runs held the code pins with sources, while the ten-cycle runs take
the logic in d_cosim. With injection off and everything else alike, the ten-cycle deck ran at
2.00061 to 2.00135 GHz and the kick deck at 1.99942 to 2.00003 GHz over 5 to 60 ns (probes at
ff_cold, band 31, code 89). Band, DAC and trim pins matched, vtune differed by under 15 mV, and
giving the kick deck the ten-cycle deck's reference changed nothing. The kick deck with the idle
logic in d_cosim ran at 2.00059 to 2.00133 GHz, the ten-cycle deck's figures, and took 6789 time
points over the 60 ns against 4084 without it. The bridges' events cut the trap step, and the
cores' f0 rises as the step shrinks (design note "QVCO frequency shift of the trap step").

## Fix

Every transistor run of the loop bench carries the logic in d_cosim: the free-running runs of
the search with the logic idle (presets on the pins, injection off) and the kick runs with the
warm start, whose first update comes after the run. The search, the lock point and the runs in
lock then see the same numerical f0.
