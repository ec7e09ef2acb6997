# soar-quad corner crossings

The sign-off corners pair slow transistors with heat, low supply and high passives, and fast
transistors with cold, high supply and low passives. The block benches are also run once,
outside CI, at four conditions that those pairings leave out. A block that fails there is mended
in its own schematic, or listed for the lead with its cause. Every figure below is from the
transistor schematics in ngspice, run by `make crossings` (benches/crossings.py), one run at a
time with one thread. Each row names its bench and the commit of the netlists that it ran on.

## 1. Conditions

The four crossings are listed below with the sign-off corner whose fref and coil Q they take.
That corner is the sign-off extreme that shares more of transistors, temperature, supply and
passives with the crossing, and the one with the same transistor corner where both share as
much.

| Name | Transistors | Temperature | Supply | Resistors and capacitors | fref, coil Q | From |
|---|---|---|---|---|---|---|
| ss_cold | ss | -40 C | 1.71 V | typical | 105 MHz, 10 | ss_hot |
| ff_hot_low | ff | 125 C | 1.71 V | typical | 105 MHz, 10 | ss_hot |
| ss_rc_low | ss | 25 C | 1.8 V | low | 105 MHz, 10 | ss_hot |
| ff_rc_high | ff | 25 C | 1.8 V | high | 100 MHz, 12 | ff_cold |

## 2. Runs

benches/crossings.py writes, for each condition, a corner header of the form that `signoff sim`
writes (transistor parameters, resistor and capacitor parameters, the kit's models, the corner
and rescap files, seed 1, .temp and .param vdd, fref and coil_q) and a cells netlist of the
project's xschem netlists and the three kit cells. At tt, ss_hot and ff_cold the header is
identical to the one that `signoff sim` writes, which tests/test_crossings.py checks against
copies of those headers in tests/fixtures/. Each deck in benches/blocks/ is run behind the header
without its title line, as signoff runs it. The startup bench, a command bench, gets the header
and the netlist through the SIGNOFF_ variables.

A run fails when ngspice fails, when its log holds an error or a failed measure, or when one of
the bench's figures is missing, printed twice or not a finite number. The runner then goes on
with the next bench and exits non-zero at the end. Each run leaves its deck, log and
measures.json (figures, commit, CPU time) in build/crossings/CONDITION/BENCH/, and
`python3 benches/crossings.py --table` prints the tables of sections 3, 4 and 6 from them.
Those tables were printed by it.

## 3. Blocks of the crossings room

The figures of sq_refbuf, sq_div2, sq_div10, sq_peakdet, sq_quadflop and sq_outbuf at each
crossing are given below against their first-cut targets. They were run by `make crossings` at
ed012c0, on the blocks as merged at d67ba95, so sq_outbuf is its two-stage design and
sq_peakdet takes the sq_bias of that merge. sq_div2, sq_div10 and sq_peakdet were mended after
these runs (section 4).

| Block | Condition | Figure | Target | Status | Run |
|---|---|---|---|---|---|
| sq_refbuf | ss_cold | -158.0 fs/mV | under 50 fs/mV | unmet | refbuf, ed012c0 |
| sq_refbuf | ff_hot_low | -64.3 fs/mV | under 50 fs/mV | unmet | refbuf, ed012c0 |
| sq_refbuf | ss_rc_low | -122.6 fs/mV | under 50 fs/mV | unmet | refbuf, ed012c0 |
| sq_refbuf | ff_rc_high | -72.7 fs/mV | under 50 fs/mV | unmet | refbuf, ed012c0 |
| sq_div2 | ss_cold | run failed: ss_cold/div2/run.log, line 160: Error: measure  s2  when(WHEN) : out of interval | | unmet | div2, ed012c0 |
| sq_div2 | ff_hot_low | 0 failed of 4 (1.8, 2.05, 2.3 GHz, 1 V peak), divides down to 0.2 V peak | divides by 2 from 1.8 to 2.3 GHz | met | div2, ed012c0 |
| sq_div2 | ss_rc_low | 0 failed of 4 (1.8, 2.05, 2.3 GHz, 1 V peak), divides down to 0.3 V peak | divides by 2 from 1.8 to 2.3 GHz | met | div2, ed012c0 |
| sq_div2 | ff_rc_high | 0 failed of 4 (1.8, 2.05, 2.3 GHz, 1 V peak), divides down to 0.15 V peak | divides by 2 from 1.8 to 2.3 GHz | met | div2, ed012c0 |
| sq_div10 | ss_cold | run failed: ss_cold/div10/run.log, line 161: Error: measure  t1  when(WHEN) : out of interval | | unmet | div10, ed012c0 |
| sq_div10 | ff_hot_low | 0 failed of 3 (0.9, 1.025, 1.15 GHz), 7 of 7 illegal starts recovered | divides by 10 from 0.9 to 1.15 GHz, latched states legal | met | div10, ed012c0 |
| sq_div10 | ss_rc_low | run failed: ss_rc_low/div10/run.log, line 311: Error: measure  t2  when(WHEN) : out of interval | | unmet | div10, ed012c0 |
| sq_div10 | ff_rc_high | 0 failed of 3 (0.9, 1.025, 1.15 GHz), 7 of 7 illegal starts recovered | divides by 10 from 0.9 to 1.15 GHz, latched states legal | met | div10, ed012c0 |
| sq_peakdet | ss_cold | 100 %, clear 0 | 3 % swing change | unmet | peakdet, ed012c0 |
| sq_peakdet | ff_hot_low | 2 %, clear 1 | 3 % swing change | met | peakdet, ed012c0 |
| sq_peakdet | ss_rc_low | 2 %, clear 1 | 3 % swing change | met | peakdet, ed012c0 |
| sq_peakdet | ff_rc_high | 0.5 %, clear 1 | 3 % swing change | met | peakdet, ed012c0 |
| sq_quadflop | ss_cold | 8 of 8 correct | every sense correct | met | quadflop, ed012c0 |
| sq_quadflop | ff_hot_low | 8 of 8 correct | every sense correct | met | quadflop, ed012c0 |
| sq_quadflop | ss_rc_low | 8 of 8 correct | every sense correct | met | quadflop, ed012c0 |
| sq_quadflop | ff_rc_high | 8 of 8 correct | every sense correct | met | quadflop, ed012c0 |
| sq_outbuf | ss_cold | 563 and 562 mVppd at 4.0 and 4.2 GHz | 400 mVppd | met | outbuf, ed012c0 |
| sq_outbuf | ff_hot_low | 583 and 580 mVppd at 4.0 and 4.2 GHz | 400 mVppd | met | outbuf, ed012c0 |
| sq_outbuf | ss_rc_low | 492 and 490 mVppd at 4.0 and 4.2 GHz | 400 mVppd | met | outbuf, ed012c0 |
| sq_outbuf | ff_rc_high | 660 and 658 mVppd at 4.0 and 4.2 GHz | 400 mVppd | met | outbuf, ed012c0 |

The failed runs have no figures. In the div2 run at ss_cold the CML latches divided at every
frequency, but d2s never crossed half supply. In the div10 run at ss_cold the counter gave no
div20 edge at any frequency. At ss_rc_low div10 counted at 0.9 GHz with l2 0.278 core periods
after the Johnson bits, over the bench's 0.25, and gave no count at 1.025 and 1.15 GHz. In the
peakdet run at ss_cold sq_bias started (the peak moved 0.497 mV per per cent of swing, as at tt),
but the comparator never decided.

The div2 figure is the number of failed runs of its four (1.8, 2.05 and 2.3 GHz at 0.6 V peak,
2.05 GHz at 1 V peak) and the smallest source amplitude that still divides at every frequency.
A div2 run fails when d2p - d2n or d2s does not divide by 2. A div10 run fails when the ratio is
not 10, a latched state is illegal or off the common track, or l2 changes more than a quarter
of a core period from the Johnson bits.

## 4. Mends

**Dividers.** The self-biased inverters at the input of both CML-to-CMOS converters sat in weak
inversion at ss_cold, because the two thresholds add up to nearly all of 1.71 V at -40 C. They,
the squaring stage and clock driver of sq_div10, and the first two stages of the d2s delay chain
are low-threshold devices at d6de693, as in the first attempt (8bf7887), with one change. The
squaring stage trips just below the first stage's bias (a ratio of 2.5 instead of 3), so that
clk rests high while d2p and d2n are level. With a ratio of 3 clk rested near 1.1 V, the TSPC
counter ran as a ring oscillator, and ngspice's transient operating point, which every div2 and
div10 run reaches, did not end. That was the stall of the div2 bench and the loop at tt that had
the first attempt taken back. With d6de693 one free-running run of the loop bench's own deck at
tt (band 16, code 64, trim 1, the whole transistor IP) passed its transient operating point and
ended in 2.2 CPU minutes, in quadrature at 2.0331 GHz. The note doc/notes/div-converter-threshold.md gives the attempts
and the figures at the sign-off corners. Both benches pass at tt, ss_hot and ff_cold, and the
div10 bench at ss_hot, which failed before (l2 skew 0.268 core periods at 1.15 GHz), reads 0.094.

**Peak detector.** The cleared hold and the held peak sat near 0.48 V at ss_cold, where the
comparator's low-threshold input pair carries almost nothing. At 5747aea the rectifier
followers and their replica are nfet_01v8_lvt and RM is 30 um, which lifts the cleared level
from 0.38 to 0.56 V there. The peakdet bench resolves 1 % at tt, ss_hot and ff_cold, as before.
At the crossings it resolves 1 to 2 %, where it resolved 0.5 % at ff_rc_high before. The note
doc/notes/peakdet-cold-common-mode.md gives the attempts.

The crossings of the mended blocks are given below.

| Block | Condition | Figure | Target | Status | Run |
|---|---|---|---|---|---|
| sq_div2 | ss_cold | 0 failed of 4 (1.8, 2.05, 2.3 GHz, 1 V peak), divides down to 0.15 V peak | divides by 2 from 1.8 to 2.3 GHz | met | div2, 879cc0c |
| sq_div2 | ff_hot_low | 0 failed of 4 (1.8, 2.05, 2.3 GHz, 1 V peak), divides down to 0.2 V peak | divides by 2 from 1.8 to 2.3 GHz | met | div2, 879cc0c |
| sq_div2 | ss_rc_low | 0 failed of 4 (1.8, 2.05, 2.3 GHz, 1 V peak), divides down to 0.3 V peak | divides by 2 from 1.8 to 2.3 GHz | met | div2, 879cc0c |
| sq_div2 | ff_rc_high | 0 failed of 4 (1.8, 2.05, 2.3 GHz, 1 V peak), divides down to 0.15 V peak | divides by 2 from 1.8 to 2.3 GHz | met | div2, 879cc0c |
| sq_div10 | ss_cold | 0 failed of 3 (0.9, 1.025, 1.15 GHz), 7 of 7 illegal starts recovered | divides by 10 from 0.9 to 1.15 GHz, latched states legal | met | div10, 879cc0c |
| sq_div10 | ff_hot_low | 0 failed of 3 (0.9, 1.025, 1.15 GHz), 7 of 7 illegal starts recovered | divides by 10 from 0.9 to 1.15 GHz, latched states legal | met | div10, 879cc0c |
| sq_div10 | ss_rc_low | 0 failed of 3 (0.9, 1.025, 1.15 GHz), 7 of 7 illegal starts recovered | divides by 10 from 0.9 to 1.15 GHz, latched states legal | met | div10, 879cc0c |
| sq_div10 | ff_rc_high | 0 failed of 3 (0.9, 1.025, 1.15 GHz), 7 of 7 illegal starts recovered | divides by 10 from 0.9 to 1.15 GHz, latched states legal | met | div10, 879cc0c |
| sq_peakdet | ss_cold | 1 %, clear 1 | 3 % swing change | met | peakdet, 879cc0c |
| sq_peakdet | ff_hot_low | 1 %, clear 1 | 3 % swing change | met | peakdet, 879cc0c |
| sq_peakdet | ss_rc_low | 2 %, clear 1 | 3 % swing change | met | peakdet, 879cc0c |
| sq_peakdet | ff_rc_high | 1 %, clear 1 | 3 % swing change | met | peakdet, 879cc0c |

The l2 skew of div10 at 0.9, 1.025 and 1.15 GHz is 0.085, 0.136 and 0.198 core periods at
ss_cold, -0.072 to -0.076 at ff_hot_low, 0.027 to 0.114 at ss_rc_low and -0.041 to -0.056 at
ff_rc_high. These runs were made at 879cc0c, whose netlists are those of 5747aea.

The converters move the dividers' delays at tt (2.05 GHz, 0.6 V peak, div2 loaded by div10).
Taken from core I, d2s comes 37.4 ps earlier (862.6 to 825.2 ps), while the Johnson bit q0 and
div20 come 23.7 and 23.9 ps later (823.8 to 847.5 ps and 954.0 to 977.9 ps). The CML divider
itself (core I to d2p - d2n) moves by 1.5 ps. The note gives the stages and the other corners.

## 5. Failures left in the room

**sq_refbuf.** The delay moves with the supply at every crossing by more than the 50 fs per mV
target, as it does at tt (-72.5 fs per mV, listed in signoff/pending as refbuf_supply_delay). The
slope is worst at ss_cold (-158.0 fs per mV) and ss_rc_low (-122.6 fs per mV), where the OTA and
the skewed converter run closest to the pfet threshold. No mend was attempted here. The route
that the block's notes leave open, a regulated rail, is a redesign of the block.

## 6. Blocks of other rooms

sq_bias, sq_dac, sq_pulser, sq_bbd and the QVCO core are being changed in other rooms, so their
benches were not rerun here. The figures below are those of the pre-merge designs at fd6cbac,
before the changes listed in section 7, and the lead will rerun `make crossings` on the merged
designs. The figures of the bias, DAC and pulser benches are given below. The bbd and startup benches ran at ss_cold only, and both
failed there. In the bbd bench every one of the 12 decisions had the wrong sign before its
crossing (bbd_signs_ok 0). The startup bench stopped at its first run, because ngspice's model
check, which the startup script's own ngspice runs keep on, rejected the start-up pfet of sq_bias
(xms1, "Pclm = -0.00102 is not positive") at ss, -40 C. The other crossings of these two benches
were not run in the time.

| Block | Condition | Figure | Target | Status | Run |
|---|---|---|---|---|---|
| sq_dac (pre-merge) | ss_cold | monotonic 1, largest DNL 0.014 LSB | monotonic | met | dac, fd6cbac |
| sq_dac (pre-merge) | ss_cold | 12.0 ns (63 to 64), 14.9 ns (64 to 65) | settles in 20 ns | met | dac, fd6cbac |
| sq_dac (pre-merge) | ff_hot_low | monotonic 1, largest DNL 0.031 LSB | monotonic | met | dac, fd6cbac |
| sq_dac (pre-merge) | ff_hot_low | 0.4 ns (63 to 64), 16.4 ns (64 to 65) | settles in 20 ns | met | dac, fd6cbac |
| sq_dac (pre-merge) | ss_rc_low | monotonic 1, largest DNL 0.059 LSB | monotonic | met | dac, fd6cbac |
| sq_dac (pre-merge) | ss_rc_low | 4.7 ns (63 to 64), 12.9 ns (64 to 65) | settles in 20 ns | met | dac, fd6cbac |
| sq_dac (pre-merge) | ff_rc_high | monotonic 1, largest DNL 0.046 LSB | monotonic | met | dac, fd6cbac |
| sq_dac (pre-merge) | ff_rc_high | 0.4 ns (63 to 64), 17.8 ns (64 to 65) | settles in 20 ns | met | dac, fd6cbac |
| sq_bias (pre-merge) | ss_cold | 3.7 and 6.6 uA, start 0 | 50 uA within 10 % | unmet | bias, fd6cbac |
| sq_bias (pre-merge) | ss_cold | 995.5 % over 1.71 to 1.89 V | within 10 % | unmet | bias, fd6cbac |
| sq_bias (pre-merge) | ff_hot_low | 60.9 and 62.5 uA, start 1 | 50 uA within 10 % | unmet | bias, fd6cbac |
| sq_bias (pre-merge) | ff_hot_low | 2.4 % over 1.71 to 1.89 V | within 10 % | met | bias, fd6cbac |
| sq_bias (pre-merge) | ss_rc_low | 64.3 and 66.1 uA, start 1 | 50 uA within 10 % | unmet | bias, fd6cbac |
| sq_bias (pre-merge) | ss_rc_low | 3.1 % over 1.71 to 1.89 V | within 10 % | met | bias, fd6cbac |
| sq_bias (pre-merge) | ff_rc_high | 40.2 and 41.0 uA, start 1 | 50 uA within 10 % | unmet | bias, fd6cbac |
| sq_bias (pre-merge) | ff_rc_high | 2.3 % over 1.71 to 1.89 V | within 10 % | met | bias, fd6cbac |
| sq_pulser (pre-merge) | ss_cold | 68.2 ps | 40 to 80 ps | met | pulser, fd6cbac |
| sq_pulser (pre-merge) | ss_cold | 196.62 %, centroids 1210.25 ps apart | source and sink within 3 % and 3 ps | unmet | pulser, fd6cbac |
| sq_pulser (pre-merge) | ff_hot_low | 88.7 ps | 40 to 80 ps | unmet | pulser, fd6cbac |
| sq_pulser (pre-merge) | ff_hot_low | 26.54 %, centroids 17.93 ps apart | source and sink within 3 % and 3 ps | unmet | pulser, fd6cbac |
| sq_pulser (pre-merge) | ss_rc_low | 67.8 ps | 40 to 80 ps | met | pulser, fd6cbac |
| sq_pulser (pre-merge) | ss_rc_low | 22.91 %, centroids 18.98 ps apart | source and sink within 3 % and 3 ps | unmet | pulser, fd6cbac |
| sq_pulser (pre-merge) | ff_rc_high | 72.7 ps | 40 to 80 ps | met | pulser, fd6cbac |
| sq_pulser (pre-merge) | ff_rc_high | 19.70 %, centroids 13.90 ps apart | source and sink within 3 % and 3 ps | unmet | pulser, fd6cbac |

The pulser at ss_cold delivers 7.0 fC on TI and 0.06 fC on TQ, against about 200 fC at tt, so
its width figure there describes almost no pulse. The DAC's LSB is 13.36 mV at 1.71 V and
14.06 mV at 1.8 V at every crossing, exactly vdd / 128, so its full scale follows the supply. The
DAC bench does not judge that target (it is outside this room).


## 7. Items for the lead

The blocks of section 6 were changed after their runs (sq_pulser with one charge store, sq_dac
with its full scale from a reference rail, the start-up device of sq_bias, and sq_qvco_core),
and `make crossings` has not been run on them. The results above ask for the following entries
and changes outside this room.

| Item | Finding | Run |
|---|---|---|
| loop bench at tt | the mended dividers move d2s 37.4 ps earlier and q0 and div20 about 24 ps later from core I at tt (section 4); one free-running run of the loop's deck ran through, but the whole loop bench has not been run with them, and the settling run's div2 and div10 views keep their first-cut delays (pending row loop_divider_views) | delay probe and free-running run at tt, d6de693 |
| sq_refbuf | the supply slope misses 50 fs per mV at every crossing, up to -158.0 fs per mV at ss_cold | refbuf, ed012c0 |
| sq_bias at ss_cold | with its present start-up device sq_bias does not start from a supply ramp: MS3 pulls pg onto ng, ng settles below the threshold of MS2, so su stays high and MS3 never lets go, and the loop rests with pg and ng tied; from an operating point it starts, so a bench that begins at a DC solution does not show it (the device before its change is in section 6) | sq_bias alone from supply ramps of 1 ns and 10 us with no initial condition, outside the benches |
| sq_bias with the passives | 60.9 to 66.1 uA at ff_hot_low and ss_rc_low, 40.2 and 41.0 uA at ff_rc_high, against 50 uA within 10 % (a constant-gm reference follows its resistor) | bias, fd6cbac |
| sq_pulser | source and sink charge 19.7 to 26.5 % apart and centroids 13.9 to 17.9 ps apart at ff_hot_low, ss_rc_low and ff_rc_high, almost no charge at ss_cold, and 88.7 ps wide at ff_hot_low, before its charge store | pulser, fd6cbac |
| sq_dac | full scale proportional to vdd (13.36 mV per LSB at 1.71 V, 14.06 at 1.8 V), before its reference rail | dac, fd6cbac |
| sq_bias start-up device | the pfet xms1 fell on a bin that the model check rejects at ss, -40 C (Pclm negative) before it was changed; the start-up pfet of sq_refbuf's local bias (MS1, L = 8, W = 0.42) passes the check at all seven conditions, where only the kit's minimum-width devices and the L = 0.15 devices of the OTA and driver print Eta0 and A2 warnings | startup, ss_cold, fd6cbac; setup-only deck of sq_refbuf at seven conditions, 879cc0c |
| sq_bbd at ss_cold | every decision has the wrong sign before its crossing | bbd, ss_cold, fd6cbac |
| model check | with the check on, minimum-width nfet_01v8 and pfet_01v8 devices (in the kit cells, the TSPC stages, the standard stages of the d2s chain and the latches of sq_peakdet) print Eta0 and A2 warnings at ss_hot, ff_cold and the four crossings; none of the low-threshold devices of the dividers and the peak detector does | setup-only deck of sq_div2, sq_div10 and sq_peakdet at seven conditions, 5747aea |

Suggested rows for signoff/pending, which this room does not edit. The rows div_ss_cold and
crossing_peakdet can go, and crossing_refbuf and crossing_rerun change as follows.

```
crossing_refbuf     the reference path's supply slope reaches -158.0 fs per mV at ss, -40 C, 1.71 V and -122.6 at ss with the passives low (make crossings at ed012c0, bench refbuf)
crossing_rerun      make crossings has run the room's blocks at ed012c0 and the mended dividers and peak detector at 5747aea, but not sq_pulser, sq_dac, sq_bbd or sq_qvco_core as changed at this step (doc/crossings.md, section 7)
```

The rows crossing_bias, crossing_pulser and crossing_bbd stand as they are. In crossing_modcheck
the part on MS1 of sq_refbuf can go, since that device passes the check at every condition.
