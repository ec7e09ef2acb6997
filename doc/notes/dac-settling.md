# sq_dac: settling after a code step

## 1. Design

The ladder now runs at R = 4 kohm (units of W = 2 um, L = 24 um), so the output sees about
3.4 kohm and settles with a time constant near 8 ns into the bench's 2 pF. The pull-ups are
200 um and the pull-downs 15 um, in 5 um fingers. Their on-resistances are 42 and 59 ohm at tt,
26 and 82 ohm at ss_hot and 143 and 42 ohm at ff_cold, where the rail is 0.98 V (scratch
operating point at each corner). Each pull-up has a dummy pfet of half its width, with
source and drain on vref, driven from an inverter on the opposite edge, so the channel charge
that a gate edge moves onto the rail is taken back. The rail amplifier has an 80 uA tail and
wider pfet loads (W = 16 um, L = 0.5 um), and the rail decoupling is 0.2 pF. The output shunt is
101.5 um, which keeps the full scale at code 127 where it was at tt and ff_cold.

## 2. How settling is judged

The bench used to time the 63 to 64 step until vtune stayed within 0.5 LSB. A 1 LSB step
crosses half an LSB halfway through, so that figure gave the step's delay and not its settling.
The tracking moves the code by 1 LSB every 40 ns and resolves 1/16 LSB with its four fractional
bits, so the bench now times every step to 1/16 LSB of its DC level. At the 250 kHz peak step
that is 16 kHz, about the 13 kHz that the residual detuning budget leaves unallocated.

The steps are the three major carries (31 to 32, 63 to 64, 95 to 96) and the tracking's LSB
step (64 to 65), each in both directions, 250 ns apart. settle_ns is the worst of them. The
jumps between them (63 to 31, 31 to 95, 95 to 64) are printed alone, because the search steps
that they resemble have 1.28 us windows. Before the change the 63 to 64 carry upwards was the
worst step at every corner. After it the worst step is 64 to 63 at tt, 63 to 64 at ss_hot and
65 to 64 at ff_cold, so no single step stands for the others. settle_half_lsb_ns keeps the old
0.5 LSB judgement over the same steps. settle_lsb_ns (the worse LSB step) and glitch_mv (the
largest error after a carry) keep the names that make crossings reads. tests/test_dac_bench.py runs the bench on an ideal DAC of
10 ns time constant and checks each figure against its known value.

The bench still loads vtune with 2 pF. An AC analysis of the core's vtune input at rest (band 16,
scratch deck from the core at 806e05b) gave the capacitances below, so 2 pF bounds the real load
from above.

| vtune (V) | tt (pF) | ss_hot (pF) | ff_cold (pF) |
|---|---|---|---|
| 0 | 0.75 | 0.82 | 0.66 |
| 0.45 | 0.38 | 0.49 | 0.26 |
| 0.9 | 0.19 | 0.23 | 0.17 |

## 3. Causes

Two causes set the old figures. The output time constant was about 16 ns (7 kohm into 2.2 pF),
which alone needs 46 ns to reach 1/16 LSB (scratch bench with an ideal 1.157 V rail, tt). The
reference rail was the larger cause. A voltage-mode R-2R ladder draws a code-dependent current
from its reference (70 to 150 uA at tt), and the pull-ups' gate edges push channel charge onto
it. On the 63 to 64 step at tt the rail jumped by 190 mV and rang near 55 MHz for about 70 ns.
The output carries the rail's error scaled by the code, so the ringing set the settling.

At ss_hot the rail amplifier's pfet load diodes (W = 4 um, L = 1 um) sat at 1.31 V of gate drive
and left the feedback input with 0.16 V across it. With twice the tail current the input went
into triode and the rail lost regulation (vref 1.678 V against 1.465 V).

## 4. Attempts

Every attempt ran the dac bench on a scratch copy of sq_dac from 806e05b, except the last row,
which is the committed schematic. Settling is to 1/16 LSB, current is the largest over the DC
sweep.

| Attempt | tt (ns) | ss_hot (ns) | ff_cold (ns) | DNL tt, ss_hot, ff_cold (LSB) | Current at tt (uA) |
|---|---|---|---|---|---|
| first cut (8 kohm, bench at 806e05b) | 66.6 | 70.3 | 97.1 | 0.05, 0.10, 0.39 | 216 |
| ideal rail, 8 kohm | 46.1 | | | 0.003 | |
| ideal rail, 4 kohm | 26.5 | | | 0.004 | |
| ideal rail, 2.7 kohm | 19.9 | | | 0.004 | |
| 4 kohm, 10 pF of rail decoupling | 82.6 | | | 0.07 | 349 |
| 8 kohm, full-size dummies | 57.0 | | | 0.05 | 216 |
| 2.7 kohm, dummies, faster rail | 25.9 | 32.6 | 56.8 | 0.06, 1.12, 1.43 | 489 |
| the same, wider amplifier loads | 25.9 | 32.2 | 56.6 | 0.09, 0.23, 1.49 | 487 |
| 4 kohm, dummies, wider loads, 100/10 um switches | 34.9 | 38.0 | 41.5 | 0.10, 0.18, 0.89 | 347 |
| 4 kohm, 300/20 um switches, full-size dummies | 77.2 | 80.3 | 75.5 | 0.09, 0.13, 0.20 | 349 |
| 4 kohm, 200/15 um switches, full-size dummies | 52.3 | 59.7 | 53.8 | 0.10, 0.15, 0.36 | 363 |
| 4 kohm, 200/15 um switches, half-size dummies | 33.2 | 46.0 | 35.6 | 0.10, 0.15, 0.36 | 363 |
| 3.3 kohm, as the row above | 27.7 | 43.5 | 42.3 | 0.10, 0.17, 0.45 | 414 |
| committed, bench dac at 9dadc02 | 33.2 | 46.1 | 35.7 | 0.10, 0.15, 0.36 | 362 |

The 2.7 kohm ladder failed DNL at ff_cold, where the rail is 0.98 V and the 100 um pull-up read
272 ohm against 64 ohm for the pull-down (scratch op at ff_cold). Wider pull-ups mend this but
put more drain charge on the rail. Full-size dummies overcompensate, because a pull-up passes
only about half its channel charge to its source, and half-size dummies gave the best figures.
Pull-downs of 15 um in 7.5 um fingers, and of 25 um in 6.25 um fingers, gave a broken DC
transfer at ff_cold (vtune at code 124 equal to that at code 64) with the model check off. The
same widths in 5 um fingers behave, so the committed pull-downs use them. With the model check on,
ff_cold warns on the bins of the 12.5 um pfet fingers (A2, Pdibl1, Pdibl2) and of the 5 um nfet
fingers (Eta0), the same bins as the first cut's switches. The amplifier's new devices give no
warning at any corner, and the switches none at tt and ss_hot (scratch decks of each size).

## 5. Result

The dac bench gives the figures below before (schematic of d67ba95, bench at 806e05b) and after
(9dadc02).

| Figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| settling to 1/16 LSB, worst step (ns) | 66.6 | 33.2 | 70.3 | 46.1 | 97.1 | 35.7 |
| settling to 0.5 LSB, worst step (ns) | 40.2 | 14.2 | 30.9 | 29.6 | 70.2 | 29.1 |
| peak error after a step (LSB) | 2.86 | 2.80 | 1.77 | 5.32 | 10.21 | 5.26 |
| DNL (LSB) | 0.048 | 0.096 | 0.103 | 0.147 | 0.389 | 0.360 |
| INL (LSB) | 0.053 | 0.096 | 0.128 | 0.189 | 0.580 | 0.603 |
| monotonic | 1 | 1 | 1 | 1 | 1 | 1 |
| current, largest over codes (uA) | 216 | 362 | 248 | 427 | 199 | 332 |
| current, LSB dither at code 64 (uA) | 146 | 226 | 174 | 288 | 127 | 194 |
| dither ripple (mV) | 13.6 | 16.6 | 13.8 | 15.2 | 19.1 | 30.6 |
| full scale at 1.71 V (V) | 0.876 | 0.876 | 1.131 | 1.125 | 0.728 | 0.728 |

The loop's presets sit on the codes below. Their voltages move by at most 0.5 mV at tt and
ff_cold and by up to 6.5 mV at ss_hot (code 127).

| Code | tt before (V) | tt after (V) | ss_hot before (V) | ss_hot after (V) | ff_cold before (V) | ff_cold after (V) |
|---|---|---|---|---|---|---|
| 0 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| 32 | 0.2237 | 0.2240 | 0.2857 | 0.2845 | 0.1866 | 0.1868 |
| 51 | 0.3562 | 0.3564 | 0.4544 | 0.4519 | 0.2984 | 0.2984 |
| 64 | 0.4474 | 0.4479 | 0.5711 | 0.5684 | 0.3737 | 0.3741 |
| 68 | 0.4751 | 0.4754 | 0.6063 | 0.6030 | 0.3970 | 0.3971 |
| 127 | 0.8873 | 0.8875 | 1.1311 | 1.1246 | 0.7476 | 0.7478 |

## 6. Open

The 20 ns target is not met at any corner. The rail, not the ladder, now sets the figure: with an
ideal rail the same ladder settles in 26.5 ns at tt, and with the core's 0.82 pF in place of the
bench's 2 pF the committed DAC takes 40.1, 56.8 and 45.2 ns (scratch, 9dadc02 sizes), because the
output filters less of the rail's error. A 2.7 kohm ladder reaches about 20 ns only behind an
ideal rail, draws about 490 uA at tt, and holds its DNL at ff_cold only with wider switches. A
rail whose current does not depend on the code, or an output buffer that reaches 0 V, would be
needed to go further.

At ss_hot the rail is not the limit. With an ideal rail the committed ladder still takes 46.6 ns
there, because every carry first throws vtune about 4 LSB upwards (64 to 63: 35 mV within 2 ns,
scratch at 9dadc02 sizes). On either carry the pull-ups that switch on do so before the
pull-downs that switch on, because a pre-inverter's falling edge, which turns a pull-up on, is
faster than its rising edge (hvt pfet), so for a moment every bit reads high. A 1.5 um pfet beside each pre-inverter's pull-up cut the figure to
43.8 ns and the 0.5 LSB figure to 15.3 ns at ss_hot (scratch), and was not taken for lack of
time to run it at the other corners.

The DAC's current rose to 362 uA at tt in the worst code. An operating-point run of sq_bias,
sq_bbd, sq_peakdet and sq_quadflop at tt with their inputs at rest (scratch, 806e05b) gave 152,
141, 81 and 148 uA, so the group of the 1.0 mA share draws 884 uA at the DAC's worst code and
748 uA on the dither at code 64.

The dither ripple at ff_cold rose from 19.1 to 30.6 mV peak to peak, the rail's kick on each LSB
step, which averages out over the dither but reaches the cores as a 12.5 MHz disturbance.
