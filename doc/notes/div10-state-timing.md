# Divide-by-10: timing of l2 against the Johnson bits

## What failed

In the first div10 runs, d2s was taken from the master latch of sq_div2. Through signoff, one
of the six latched states at 0.9 GHz failed the consistency check. A debug run outside signoff
printed the decoded f0 counts, which jumped by one to two counts against a steady track (13, 14,
18 where 13.3, 15.8, 18.2 were expected at 1.15 GHz).

## Cause

The master changes half a core period away from the slave, and its converter delay nearly
equalled the Johnson path's delay, so l2 changed a quarter of a div2 cycle away from the
Johnson bits. A count from the Johnson index and l2 is exact only when l2 changes together with
the bits, and the error window grows with the skew between them.

## Fix

d2s is now a copy of the slave (d2p), through a self-biased inverter and seven inverters that
match the converter, clock driver and TSPC stages in front of the Johnson bits. The div10 bench
at tt reads a skew of 0.07 to 0.11 of a core period, with l2 changing after the bits, so the
count is 2 index(j) + 1 - l2 and is off by at most one in that window.
