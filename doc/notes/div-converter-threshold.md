# Dividers: converters off at ss, -40 C, 1.71 V

## What failed

The crossing runs of commit 5607708 failed the div2 and div10 benches at ss, -40 C, 1.71 V
(ss_cold), and the div10 bench at ss with res and cap low (ss_rc_low). In div2 at ss_cold the CML
latches divided at every frequency, but d2s, the CMOS copy of the state, never crossed half
supply (each d2s measure failed, div2_failures 3). In div10 at ss_cold the counter did not run at
any frequency (div20 missing, 25 uA drawn against 243 uA at tt). At ss_rc_low div10 counted at
0.9 GHz with l2 0.28 core periods after the Johnson bits, and miscounted at 1.025 and 1.15 GHz.
The rerun at ed012c0 failed in the same way. d2s never crossed at ss_cold, div10 gave no count
there, and at ss_rc_low it counted only at 0.9 GHz (l2 skew 0.28 core periods).

The same dividers also failed a sign-off corner. The div10 bench at ss_hot on the netlists of
ed012c0 reads an l2 skew of 0.268 core periods at 1.15 GHz against the bench's 0.25
(div10_failures 1).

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

The self-biased inverters are nfet_01v8_lvt and pfet_01v8_lvt (the pfet at its shortest length,
0.35 um), which carry 14 uA at ss_cold with a gain of 5.4. In sq_div10 the squaring stage and the
clock driver are low-threshold as well. The first two stages of the d2s delay chain in sq_div2
follow the same change (W = 1.26 against 0.42, then 0.84 against 0.42), so l2 keeps its place
against the Johnson bits. The new devices raise no model-check warning at any of the seven
conditions (a setup-only deck of sq_div2, sq_div10 and sq_peakdet with the check on, at
5747aea), where the kit's minimum-width standard devices do.

The squaring stage of sq_div10 is at a ratio of 2.5 (W = 2.5 against 1), so it trips just below
the bias of the first stage. With d2p and d2n level, as at the operating point, clk then rests
high and the counter stands still. This is what the first version of the fix lacked.

## Operating point

The first version of the fix (commit 8bf7887) put the squaring stage at the first stage's ratio
of 3, so that it tripped exactly at the first stage's bias. It was taken back at a78ae80, because
the div2 bench at tt and the loop's free-running runs at tt did not get through their transient
operating point. The div2 bench at tt on the netlists of 8bf7887 was rerun here and was still in
its first transient operating point after 3.2 CPU minutes, when it was stopped.

A probe deck with the div2 bench's circuit, both cores held at their DC level and the transient
started from the initial values (uic, 100 ns), shows the cause. With the ratio of 3, cb sat at
0.85 V and clk at 1.09 to 1.11 V at tt, and q0 swung from 0 to 1.82 V, so the TSPC counter ran as
a ring oscillator from a half-on clock. ngspice's transient operating point (10 us in 100 ns
steps) then has to follow that oscillation and does not end. On the old dividers clk rests at
1.80 V and q0 stays low. Gmin and source stepping fail on the old dividers as well, so every
div2 and div10 run reaches the transient operating point, and it must find a circuit at rest.

With the ratio of 2.5, the same probe reads clk between 1.66 and 1.82 V and q0 still at all seven
conditions (tt, ss_hot, ff_cold and the four crossings), and the div2 bench at tt ran through in
119 s of CPU, against 125 s on the old dividers (probe runs behind the sign-off header on
the netlists of d6de693 and ed012c0). One free-running run of the loop bench's own deck at tt
(band 16, code 64, trim 1), called through the bench's free_running function behind the
sign-off header, passed its transient operating point and ended in 2.2 CPU minutes on d6de693,
with the cores in quadrature at 2.0331 GHz. The whole loop bench has not been run.

In the same probe at ff_rc_high, d2p and d2n move together between 1.56 and 1.68 V, on the old
dividers as on the new, so the CML divider rings in its common mode while the clocks are level.
The counter stays still there, and the benches, which drive the clocks, are not affected.

## Attempts

Each attempt is listed below with the run that judged it.

| Attempt | Result | Run |
|---|---|---|
| Squaring stage at a ratio of 2 | ss_rc_low at 1.15 GHz counts 11 (5 state errors) | reduced div10 deck, ss_rc_low, first round before 8bf7887 |
| Squaring stage at a ratio of 3 (8bf7887) | every crossing met, but the div2 bench at tt stays in its transient operating point | div2, tt, netlists of 8bf7887 (stopped after 3.2 CPU min) |
| Clock driver pfet at W = 8 (ratio 4), squaring stage at 3 | clk rests at 1.24 V at ff_cold and q0 runs | DC probe, ff_cold, netlists of 8bf7887 with that change |
| Squaring stage at a ratio of 2.5 (d6de693) | met at tt, ss_hot, ff_cold and the four crossings | tables below |

## Results

The figures below compare the old dividers (netlists of ed012c0) with those of d6de693 at the
sign-off corners. The div2 column gives div2_failures and the smallest source amplitude that
still divides at 1.8, 2.05 and 2.3 GHz, and the div10 column gives the l2 skew in core periods at
the same three frequencies. Every run recovered 7 of 7 illegal starts.

| Corner | div2 before | div2 after | div10 skew before | div10 skew after |
|---|---|---|---|---|
| tt | 0 failed, 0.2 / 0.15 / 0.15 V | 0 failed, 0.2 / 0.15 / 0.15 V | 0.070 / 0.082 / 0.107 | -0.038 / -0.037 / -0.026 |
| ss_hot | 0 failed, 0.2 / 0.2 / 0.2 V | 0 failed, 0.2 / 0.2 / 0.2 V | 0.155 / 0.205 / 0.268 (fails) | 0.012 / 0.047 / 0.094 |
| ff_cold | 0 failed, 0.2 / 0.15 / 0.15 V | 0 failed, 0.2 / 0.15 / 0.15 V | 0.043 / 0.055 / 0.061 | -0.027 / -0.029 / -0.034 |

The "after" columns are from `signoff sim` at d6de693, and the "before" columns from the same
benches behind the sign-off header on the netlists of ed012c0. The crossings are given in
doc/crossings.md.

## Delays

The loop's timing depends on these delays, so they were measured at 2.05 GHz and 0.6 V peak in
the div2 bench's circuit (div2 loaded by div10), from the rising crossing named first to the
next edge named second, on the netlists of ed012c0 and of d6de693. Each is read from one edge
after 19 ns.

| Delay at tt (ps) | Before | After | Change |
|---|---|---|---|
| core I to d2p - d2n (div2) | 287.5 | 289.0 | +1.5 |
| d2p - d2n to d2s (div2) | 575.1 | 536.2 | -38.9 |
| d2p - d2n to clk (div10) | 345.6 | 364.3 | +18.7 |
| clk to q0 (div10) | 190.7 | 194.2 | +3.5 |
| clk to div20 (div10) | 320.9 | 324.6 | +3.7 |

From core I, d2s comes 37.4 ps earlier (862.6 to 825.2 ps), and the Johnson bit q0 and div20
come 23.7 and 23.9 ps later (823.8 to 847.5 ps and 954.0 to 977.9 ps). The CML divider itself
moves by 1.5 ps. At ss_hot the same path gives d2s 27.8 ps earlier and q0 62.7 ps later, and at
ff_cold d2s 21.6 ps earlier and q0 14.2 ps later.
