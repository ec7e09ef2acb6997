# Dividers: converters off at ss, -40 C, 1.71 V

## What failed

The crossing runs of commit 5607708 failed the div2 and div10 benches at ss, -40 C, 1.71 V
(ss_cold), and the div10 bench at ss with res and cap low (ss_rc_low). In div2 at ss_cold the CML
latches divided at every frequency, but d2s, the CMOS copy of the state, never crossed half
supply (each d2s measure failed, div2_failures 3). In div10 at ss_cold the counter did not run at
any frequency (div20 missing, 25 uA drawn against 243 uA at tt). At ss_rc_low div10 counted at
0.9 GHz with l2 0.28 core periods after the Johnson bits, and miscounted at 1.025 and 1.15 GHz.

## Cause

Both converters start on a self-biased inverter (pfet W = 1.5, nfet W = 0.5, L = 0.15) that is
AC-coupled to d2p or d2n. At ss_cold the two thresholds add up to nearly the whole 1.71 V, so the
inverter sat in weak inversion. A probe deck at ss_cold gave 1.3 uA through it and a gain of 0.56
at 1.025 GHz into the next stage, against 15.6 uA and 4.0 at tt. The 0.3 V CML swing was not
amplified, and the trip-point difference between the first stage (a ratio of 3) and the next
(a ratio of 2) left the next stage's output low most of the time. At ss_rc_low the CML swing is
only 0.43 Vppd, and the clock driver's output stopped at 0.57 V instead of ground, so the TSPC
counter missed an edge in each cycle.

## Fix

The self-biased inverters are now nfet_01v8_lvt and pfet_01v8_lvt (the pfet at its shortest
length, 0.35 um), which carry 14 uA at ss_cold with a gain of 5.4. In sq_div10 the squaring stage
and the clock driver are low-threshold as well, and the squaring stage has the first stage's
ratio (W = 3 against 1), so it trips at the first stage's bias. The first two stages of the d2s
delay chain in sq_div2 follow the same change (W = 1.26 against 0.42, then 0.84 against 0.42), so
l2 keeps its place against the Johnson bits. The new devices raise no model-check warning at any
of the seven conditions.

The l2 skew is given below in core periods at 1.8, 2.05 and 2.3 GHz. The column after the fix
is from reduced div10 decks (the three frequencies, no recovery runs) on the netlists of commit
8bf7887, with the ratio 10 and no state error everywhere. The column before it is from the
div10 bench in the crossing runs at 5607708, at tt from `signoff sim` at 8f98dd5, and at ss_hot
from the reduced deck on the netlists of 5607708. Removing two
delay stages instead moved the skew to -0.17 at ff, 125 C, 1.71 V, and leaving the squaring stage
at a ratio of 2 failed ss_rc_low at 1.15 GHz (ratio 11).

| Condition | Skew before | Skew after |
|---|---|---|
| tt | 0.07, 0.08, 0.11 | -0.09, -0.09, -0.08 |
| ss_hot | 0.16, 0.21, 0.27 | -0.03, 0.00, 0.04 |
| ff_cold | not run | -0.07, -0.08, -0.09 |
| ss_cold | no count | 0.05, 0.10, 0.15 |
| ff_hot_low | 0.03, 0.04, 0.05 | -0.12, -0.13, -0.13 |
| ss_rc_low | 0.28, miscount, miscount | -0.03, -0.01, 0.04 |
| ff_rc_high | 0.04, 0.04, 0.04 | -0.08, -0.10, -0.10 |

Note that the "before" skew at ss_hot already exceeded the bench's 0.25 at 1.15 GHz, so div10
failed a sign-off corner before this change. The full div2 and div10 benches at each crossing
are in doc/crossings.md.

## Taken back

The change was taken back at a78ae80. With it, the div2 bench's 2.05 GHz run at tt stayed in its
transient operating point for 8 CPU minutes without ending, and a clean-clone CI run of the
merged tree stalled in the loop bench's free-running runs at tt in the same way. The dividers in
the tree are again those that fail at ss, -40 C, 1.71 V (div_ss_cold in signoff/pending), and
the l2 skew of 0.27 core periods at ss_hot and 1.15 GHz in the reduced deck above stands.
