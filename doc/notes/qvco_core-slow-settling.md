# QVCO core: slow settling after a start or a band change

## 1. What failed

After the start-up kick, f0 drifted by 4 to 5 MHz over 60 ns and the swing by 20 %, so a 25 ns
tuning run read a frequency several MHz away from the settled value. In the second round, with
the tuning bench stepping through the bands in one run, band 16 read 2 MHz below its settled
frequency and 0.25 Vppd below its settled swing, 3 to 6 ns after the step from band 15.

## 2. Cause

The AC-coupled nodes recover their DC level through their bias resistors. In the first round the
tail gate feed (43 kohm into 1.7 pF, 75 ns) moved the tail current while the tail DC level changed
with the swing. In the second round the charge of the fifteen bank switches that turn off at the
step from band 15 to band 16 pulled their nodes from 0.79 to 0.47 V. The tank swing then took the
nodes near ground, where the off switches conduct, and the nodes recovered only with the bias
resistors (about 7 ns). The tracking bank of the tail had 60 kohm on every node, about 24 ns on
bit 4.

## 3. Fix

The tail gate feed is about 2 kohm. The bank node resistors are scaled by the bit weight (100 um
for bit 0, about 4.5 ns on every bit), and so are those of the tail tracking bank (60 um for bit
0). The tuning bench steps the bands in Gray order, so one bit changes at a step, starts the sweep
24 ns after the kick, and measures the last 3 ns of each 6 ns dwell. A band entered by a flip of
b3 or b4 gets 18 ns, because the swing took about 15 ns to recover from the step from band 8 to
band 24. Note that the core takes
about 30 ns from a kick to settle within 0.1 MHz, so the DAC staircase holds code 0 for 32 ns.
