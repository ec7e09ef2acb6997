# Divider benches: counters lost between runs

## What failed

The first sensitivity sweep in the div2 bench stopped after one amplitude at every frequency
and reported 0.4 V as the lowest swing that divides, although the same circuit divided at
0.3 V in a single run.

## Cause

Every ngspice transient opens a new plot, and a vector made with let lives in the plot that was
current when it was made. A flag or counter set after the first run was therefore not visible
after the next one, and the test on it failed silently.

## Fix

Flags inside a sweep are shell variables (set), and counters are kept in the const plot
(setplot const before each update). Vectors made before the first run are in the const plot
and are seen from every later plot.
