# Injection lock points of a core period and the tail-trim step

## 1. Method

The injection bench finds the stable zeros of the phase-transfer curve over a whole core period,
which holds two of them (lock points a and b), at the loop's preset band and DAC code. It does
so at the preset tail-trim code for both lock points and at the other three codes for lock point
a. Every pulse is given a run of its own and is read against a free run of the same trim code
without refclk edges. sq_bbd's clock pin is held low in both runs, so its comparators load the
tanks alike and the difference between the runs is the pulse's alone. The delay of a pulse is
the mean shift of every zero crossing of cores I and Q from 7 to 9 ns after the pulse centre,
less their mean shift in the nanosecond before it, which is the delay that the next pulse of a
steady lock would find.

The search runs in rounds, and every run of a round is independent, so the runs go to a pool of
min(cpu count, 3) worker processes, each ngspice in a folder of its own on one thread. The
rounds are as follows.

| Round | Preset trim code | Other trim codes |
|---|---|---|
| free | free run of 52 ns | free run of 52 ns |
| coarse | ten pulses over one core period, a fit of the mean and four harmonics of f0 for the lock range and a first estimate of each zero | none |
| first | two pulses 1.5 ps either side of each estimate | one pulse at the preset's lock point a, its zero extrapolated along the preset's slope |
| later | two pulses either side of the estimate, 1.5 ps inside a bracket or 2.5 ps outside one, up to four rounds in all | as for the preset |

A zero is interpolated in the narrowest pair of pulses around it once that pair is 10 ps or
narrower. Near the zero the curve is close to straight, and at tt at trim code 2 a bracket of 15 ps and one of
3 ps gave the same zero within 0.13 ps. A zero left without any bracket fails the bench.

Each trim code's pulses start once its tail has settled, which is when the tail's rising
crossing keeps within 0.5 ps of its final place after core I's rising crossing (the free run's
last 2 ns). In 80 ns free runs of the bench's decks at tt, the preset code settled by about
20 ns and code 3 only by about 38 ns, where the tail's swing is 0.79 V against 1.15 V at the
preset.

The detector null is found in runs with the sample clock on sq_bbd and a pulse every 4 ns:
ten pulses over one core period, then two runs of four pulses inside each of the two flips'
brackets. Its pulses are placed by core I's crossing after the edge, and each run corrects the
next for the shift that the curve and the sample clock's pull leave unpredicted.

## 2. Frame

Every lock point and null is stated as core I's rising crossing after the reference edge (the
edge of the bench's refclk driver). A null offset is the null less the lock point in that frame,
so it is positive when the null holds the cores slow (below 20 fref): held there, core I crosses
later after the edge than at the lock point, and the pulses must advance the cores. The held
detuning is beta times the offset times f0 fref. INJECTION_PLACEMENTS_PS is read in the same
frame, so its offsets now have the opposite sign to those of section 3 of the note "Injection
spur". The printed figures are listed below.

| Figure | Content |
|---|---|
| lock_a_ps, lock_b_ps | lock points, core I's rising crossing after the reference edge |
| lock_a_to_tail_peak_ps, lock_b_to_tail_peak_ps | pulse centre at the lock point less the nearest TI-TQ peak of the free run, positive when the pulse comes after the peak (the peak's sign is printed next) |
| lock_to_peak_difference_ps | b less a |
| lock_points_apart_ps | b less a, less half a core period |
| beta_a, beta_b, beta | slope of the curve between the pulses either side of each zero, and their mean |
| trim table, trim_step_max_ps | lock point a and its distance to the TI-TQ peak at trim codes 0 to 3 (t0 the LSB), and the largest change of that distance between neighbouring codes |
| null_a_ps, null_offset_a_ps (and b) | null and null offset in the frame above |
| cpu_s | CPU time of the bench and every ngspice run it started |

## 3. Presets on the final core

The loop's presets had not been found again on the final core (893f546), so the bench's own
survey (INJECTION_SURVEY, free runs of this bench at trim code 1) gave them. For each corner the
band is the one whose code for 20 fref, interpolated between codes 32 and 96, lies nearest
mid-code. The survey's figures are given below (bench at adbfe6b, the merge of the final core).

| Corner | 20 fref | Band | f0 at code 32 | f0 at code 96 | Code for 20 fref | Preset |
|---|---|---|---|---|---|---|
| tt | 2.050 GHz | 11 | 2.05438 GHz | 2.06918 GHz | 13 | |
| tt | | 12 | 2.04204 GHz | 2.05608 GHz | 68 | band 12, code 68 |
| tt | | 13 | 2.03132 GHz | 2.04508 GHz | 119 | |
| ss_hot | 2.100 GHz | 0 | 2.08768 GHz | 2.10857 GHz | 70 | band 0, code 70 |
| ss_hot | | 1 | 2.07418 GHz | 2.09459 GHz | 113 | |
| ff_cold | 2.000 GHz | 28 | 1.99685 GHz | 2.00387 GHz | 61 | band 28, code 61 |
| ff_cold | | 29 | 1.98870 GHz | 1.99564 GHz | 136 | |

## 4. Results on the final core

The figures below are from the bench at 6645f9b (the final core of 893f546 merged, the presets
of section 3, trim code 1 at the preset), one corner at a time.

| Figure | tt | ss_hot | ff_cold | Target |
|---|---|---|---|---|
| lock point a, core I after the edge | 316.61 ps | 416.78 ps | 240.58 ps | |
| lock point b, core I after the edge | 72.73 ps | 178.88 ps | 490.48 ps | |
| a from the TI-TQ peak (a minimum) | -23.20 ps | -27.04 ps | -24.07 ps | |
| b from the TI-TQ peak (a minimum) | -23.21 ps | -27.06 ps | -24.10 ps | |
| b less a | -0.01 ps | -0.02 ps | -0.03 ps | within 1 ps |
| b less a, less half a core period | -0.10 ps | 0.02 ps | 0.02 ps | |
| largest trim step of lock point a | 0.69 ps (codes 1 to 2) | 0.48 ps (codes 1 to 2) | 0.82 ps (codes 0 to 1) | at most 2 ps a code |
| beta a, b | 0.1045, 0.1007 | 0.0783, 0.0865 | 0.1013, 0.1016 | 0.075 to 0.12 |
| lock range from the curve, from beta | 0.856, 0.822 MHz | 0.680, 0.655 MHz | 0.998, 0.806 MHz | at least 0.6 MHz |
| null offset a, b | -5.85, -6.74 ps | -0.62, -1.58 ps | -17.32, -18.12 ps | |
| detuning held on the null of the worse point | -142.7 kHz | -30.2 kHz | -368.4 kHz | |
| spur at the lock point, at the null | -41.9, -38.4 dBc | -38.5, -38.1 dBc | -44.2, -35.5 dBc | |
| CPU | 928 s | 863 s | 1003 s | 600 s |

Every trim code settled by 16 ns at tt and ss_hot and by 20 ns at ff_cold. Lock point a and its
distance from the TI-TQ peak at each trim code are given below (same runs).

| Trim code | tt f0 | tt a | tt a from the peak | ss_hot f0 | ss_hot a | ss_hot a from the peak |
|---|---|---|---|---|---|---|
| 0 | 2.05296 GHz | 317.42 ps | -22.55 ps | 2.10271 GHz | 417.09 ps | -26.62 ps |
| 1 (preset) | 2.05104 GHz | 316.61 ps | -23.20 ps | 2.10152 GHz | 416.78 ps | -27.04 ps |
| 2 | 2.04909 GHz | 315.66 ps | -23.89 ps | 2.10033 GHz | 416.58 ps | -27.52 ps |
| 3 | 2.04750 GHz | 314.97 ps | -24.47 ps | 2.09939 GHz | 416.49 ps | -27.94 ps |

At ff_cold lock point a lies 23.25, 24.07, 24.72 and 25.34 ps before the TI-TQ peak at codes 0
to 3 (f0 2.00323, 2.00091, 1.99850 and 1.99643 GHz), so the largest step there is 0.82 ps.

## 5. Results on the core of 9a389a2

The figures below are from the bench on the core of 9a389a2 at the loop's presets of 534538a
(band 14 and DAC code 39 at tt, band 2 and code 57 at ss_hot) and trim code 1. The ss_hot run
is that of the bench at 0067e3c, and the tt run predates it only by the settle column of the
trim table. ff_cold was not run on this core.

| Figure | tt | ss_hot | Target |
|---|---|---|---|
| lock point a, core I after the edge | 299.26 ps | 404.81 ps | |
| lock point b, core I after the edge | 55.46 ps | 166.53 ps | |
| a from the TI-TQ peak (a minimum) | -10.58 ps | -29.08 ps | |
| b from the TI-TQ peak (a minimum) | -10.51 ps | -29.12 ps | |
| b less a | 0.07 ps | -0.04 ps | within 1 ps |
| b less a, less half a core period | 0.09 ps | -0.01 ps | |
| beta a, b | 0.1191, 0.1146 | 0.1091, 0.1148 | 0.075 to 0.12 |
| lock range from the curve, from beta | 1.173, 0.935 MHz | 0.914, 0.911 MHz | at least 0.6 MHz |
| null offset a, b | -1.14, -2.97 ps | 3.65, 2.68 ps | |
| spur at the lock point, at the null | -47.4, -46.3 dBc | -35.4, -35.6 dBc | |
| CPU | 880 s | 753 s | 600 s |

The stable zero against the tail-trim code is given below (same runs). At ss_hot the tail at
code 3 had not settled by 41.5 ns, the latest start that the 52 ns free run allows, so code 3
was not measured there.

| Trim code | tt f0 | tt a from the peak | ss_hot f0 | ss_hot settled | ss_hot a from the peak |
|---|---|---|---|---|---|
| 0 | 2.05820 GHz | -8.48 ps | 2.10127 GHz | 19.8 ns | -23.97 ps |
| 1 (preset) | 2.05014 GHz | -10.58 ps | 2.09845 GHz | 29.3 ns | -29.08 ps |
| 2 | 2.04200 GHz | -13.27 ps | 2.09746 GHz | 40.8 ns | -37.40 ps |
| 3 | 2.03572 GHz | -21.33 ps | | not settled | |

The largest step is 8.06 ps between codes 2 and 3 at tt and 8.32 ps between codes 1 and 2 at
ss_hot, against at most 2 ps a code.

At ff_cold (band 31, DAC code 43, bench at b998cf4 with the start kick of section 6) lock points
a and b lie 11.49 and 11.52 ps before the TI-TQ peak (b less a -0.03 ps), beta is 0.1050 at
both, the null offsets are -0.06 and -1.21 ps, and the spur is -52.2 dBc at the lock point.
Trim code 0 moves lock point a 0.41 ps against the preset code. Codes 2 and 3 were not
measured, because their tail never settles. Their free runs swing between 1.98 and 2.03 GHz
with a period of about 16 ns, so the tail does not hold the cores there. The run took 1024 s
of CPU.

## 6. What fails

**Tail-trim step on the core of 9a389a2.** The stable zero's distance from the TI-TQ peak moved
2.1 to 8.1 ps a code at tt and 5.1 to 8.3 ps a code at ss_hot (bench at 0067e3c), against at
most 2 ps, and codes 2 and 3 at ff_cold never settled. The lock point stayed within 14 ps of its
place after core I, while the TI-TQ peak moved with the tail's tuning. The final core, whose
tail section is built in proportion to the bank, moves it 0.48 to 0.82 ps a code at the three
corners, and every code settles by 20 ns (section 4).

**Stable zero far from the TI-TQ peak on the final core.** Both lock points lie 23 to 27 ps
before the TI-TQ minimum at every corner (bench at 6645f9b), against 10.6 ps at tt on the core
of 9a389a2. The direct disturbance of a pulse there gives a spur of -41.9 dBc at tt, -38.5 dBc
at ss_hot and -44.2 dBc at ff_cold at the lock point, against the 1.5 ps from the peak that the
spur budget allows. The detector's null does not help. Its offsets from the lock points are
-5.85 and -6.74 ps at tt and -17.32 and -18.12 ps at ff_cold, which hold the cores fast, and
holding the pulse there asks -142.7 kHz at tt and -368.4 kHz at ff_cold of detuning. The distance is
set by the tail's tuning against 2 f0, which is the core's, and the null's placement is the
sample-delay trim's (neither is changed here).

**Beta at ss_hot.** Lock point a has a beta of 0.0783 at ss_hot, close to the lower bound of
0.075, and the lock range from the curve is 0.680 MHz.

**Several pulses in one run.** The first form of this bench placed four to twelve pulses 7.5 ns
apart in one run. At trim code 3 a pulse left the I and Q crossings moving apart by about
1.2 ps, and the I-Q phase relaxed over more than 10 ns, so each pulse's delay carried the
previous one's relaxation (0.6 ps, that is 6 ps of zero at a slope of 0.1). The bench now gives
every pulse a run of its own.

**Start kick at ff_cold.** With the cores started by an .ic on the tank nodes, every free run
at ff_cold (core of 9a389a2, band 31, DAC code 43) failed gmin and source stepping and was still
in ngspice's transient operating point after more than five CPU minutes. The .ic holds a
difference across each tank coil during the operating point. The cores are now started as in the
loop bench, by 80 ps of 12 mA into each tank, core Q a quarter period after core I. A free run
at ff_cold then settled by 16 ns in quadrature (90.1 degrees). The tt and ss_hot figures of
section 5 are from the .ic start.

**CPU.** The bench takes 928 s at tt, 863 s at ss_hot and 1003 s at ff_cold on the final core
(33 runs each, bench at 6645f9b, on a machine running other benches), against 600 s. The
largest parts are the 28 pulse and free runs of 26 to 52 ns, more than half of each the settle,
the two steady locks of about 100 ns each and the null's three runs. The form before it took
840 s at tt for one lock point at one trim code.
