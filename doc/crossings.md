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
`python3 benches/crossings.py --table` prints the tables of sections 3 and 6 from them. Those
tables were printed by it, and two rows of section 3 for runs that were stopped unfinished were added to it.

## 3. Blocks of the crossings room

The figures of sq_refbuf, sq_div2, sq_div10, sq_peakdet and sq_quadflop at each crossing, with
tt for reference, are given below against their first-cut targets. sq_refbuf, sq_peakdet and
sq_quadflop are unchanged since commit 5607708. The sq_div2 and sq_div10 rows marked 8bf7887 are
those of the mend of section 4, which was taken back at a78ae80, so the dividers in the tree are
those of 5607708 again and fail at ss_cold as section 4 describes.

| Block | Condition | Figure | Target | Status | Run |
|---|---|---|---|---|---|
| sq_refbuf | tt | -72.5 fs/mV | under 50 fs/mV | unmet | refbuf, 8f98dd5 |
| sq_refbuf | ss_cold | -157.9 fs/mV | under 50 fs/mV | unmet | refbuf, 5607708 |
| sq_refbuf | ff_hot_low | -64.3 fs/mV | under 50 fs/mV | unmet | refbuf, 5607708 |
| sq_refbuf | ss_rc_low | -122.5 fs/mV | under 50 fs/mV | unmet | refbuf, 5607708 |
| sq_refbuf | ff_rc_high | -72.7 fs/mV | under 50 fs/mV | unmet | refbuf, 5607708 |
| sq_div2 | ss_cold | 0 failed of 4 (1.8, 2.05, 2.3 GHz, 1 V peak), divides down to 0.15 V peak | divides by 2 from 1.8 to 2.3 GHz | met | div2, 8bf7887 |
| sq_div2 | ss_rc_low | 0 failed of 4 (1.8, 2.05, 2.3 GHz, 1 V peak), divides down to 0.3 V peak | divides by 2 from 1.8 to 2.3 GHz | met | div2, 8bf7887 |
| sq_div2 | ff_rc_high | 0 failed of 4 (1.8, 2.05, 2.3 GHz, 1 V peak), divides down to 0.15 V peak | divides by 2 from 1.8 to 2.3 GHz | met | div2, 8bf7887 |
| sq_div2 | tt | run stopped unfinished in the 2.05 GHz run (1.8 GHz passed), no figures | divides by 2 from 1.8 to 2.3 GHz | unmet | div2, 8bf7887 |
| sq_div2 | ff_hot_low | run stopped unfinished in the 2.05 GHz run (1.8 GHz passed), no figures | divides by 2 from 1.8 to 2.3 GHz | unmet | div2, 8bf7887 |
| sq_div10 | tt | 0 failed of 3 (0.9, 1.025, 1.15 GHz), 7 of 7 illegal starts recovered | divides by 10 from 0.9 to 1.15 GHz, latched states legal | met | div10, 8bf7887 |
| sq_div10 | ss_cold | 0 failed of 3 (0.9, 1.025, 1.15 GHz), 7 of 7 illegal starts recovered | divides by 10 from 0.9 to 1.15 GHz, latched states legal | met | div10, 8bf7887 |
| sq_div10 | ff_hot_low | 0 failed of 3 (0.9, 1.025, 1.15 GHz), 7 of 7 illegal starts recovered | divides by 10 from 0.9 to 1.15 GHz, latched states legal | met | div10, 8bf7887 |
| sq_div10 | ss_rc_low | 0 failed of 3 (0.9, 1.025, 1.15 GHz), 7 of 7 illegal starts recovered | divides by 10 from 0.9 to 1.15 GHz, latched states legal | met | div10, 8bf7887 |
| sq_div10 | ff_rc_high | 0 failed of 3 (0.9, 1.025, 1.15 GHz), 7 of 7 illegal starts recovered | divides by 10 from 0.9 to 1.15 GHz, latched states legal | met | div10, 8bf7887 |
| sq_peakdet | ss_cold | 100 %, clear 0 | 3 % swing change | unmet | peakdet, 5607708 |
| sq_peakdet | ff_hot_low | 2 %, clear 1 | 3 % swing change | met | peakdet, 5607708 |
| sq_peakdet | ss_rc_low | 2 %, clear 1 | 3 % swing change | met | peakdet, 5607708 |
| sq_peakdet | ff_rc_high | 0.5 %, clear 1 | 3 % swing change | met | peakdet, 5607708 |
| sq_quadflop | tt | 8 of 8 correct | every sense correct | met | quadflop, 8f98dd5 |
| sq_quadflop | ss_cold | 8 of 8 correct | every sense correct | met | quadflop, 5607708 |
| sq_quadflop | ff_hot_low | 8 of 8 correct | every sense correct | met | quadflop, 5607708 |
| sq_quadflop | ss_rc_low | 8 of 8 correct | every sense correct | met | quadflop, 5607708 |
| sq_quadflop | ff_rc_high | 8 of 8 correct | every sense correct | met | quadflop, 5607708 |

The peakdet bench at tt reads clear_ok 1 and a resolution of 1 % (`signoff sim` at 8f98dd5).
The div2 bench on 8bf7887 passed at 1.8 GHz at tt and at ff_hot_low, and then stayed in the
2.05 GHz run after ngspice's gmin and source stepping had failed and its transient operating
point had started, for 8 CPU minutes at tt and 16 at ff_hot_low. Both runs were stopped unfinished
and have no figures. The reduced div10 decks of the note carry the same sq_div2 with the same
sources and ran at both conditions and all three frequencies with d2s toggling, and the same
stepping failures appear in the div2 bench at tt before the mend. That points to the start of
the div2 deck rather than to a divider that fails, but the full div2 bench has not passed at tt
or ff_hot_low on 8bf7887, and the loop bench, which starts the whole IP from an operating point,
has not been run with the mended dividers. Section 7 lists it.

The div2 figure is the number of failed runs of its four (1.8, 2.05 and 2.3 GHz at 0.6 V peak,
2.05 GHz at 1 V peak) and the smallest source amplitude that still divides at every frequency.
A div2 run fails when d2p - d2n or d2s does not divide by 2. A div10 run fails when the ratio is
not 10, a latched state is illegal or off the common track, or l2 changes more than a quarter
of a core period from the Johnson bits.

## 4. Mends

sq_div2 and sq_div10 failed at ss_cold, and sq_div10 at ss_rc_low, on the netlists of commit
5607708. At ss_cold d2s never toggled and the divide-by-10 never counted, and at ss_rc_low the
divide-by-10 missed a clock edge at 1.025 and 1.15 GHz. The self-biased inverters at the input
of both CML-to-CMOS converters sat in weak inversion, because the two thresholds add up to
nearly all of 1.71 V at -40 C. They, the squaring stage and clock driver of sq_div10, and the
first two stages of the d2s delay chain are now low-threshold devices. The note
doc/notes/div-converter-threshold.md gives the figures. At ss_hot, a sign-off corner, the reduced
div10 deck of the note had also read an l2 skew of 0.27 core periods at 1.15 GHz against the
bench's 0.25 before this change, and reads 0.04 after it.

The mend was taken back because a clean-clone CI run on the merged tree stalled in the loop
bench's four free-running runs at tt, each past 4 CPU minutes in its transient operating
point where the runs of the other corners had ended at about 3, and a div2 bench at tt started
beside it stayed in the same state. That run was stopped unfinished, so the stall was not
proven to come from the dividers, but it matched the div2 bench runs above.

## 5. Failures left in the room

**sq_refbuf.** The delay moves with the supply at every crossing by more than the 50 fs per mV
target, as it does at tt (-72.5 fs per mV, listed in signoff/pending as refbuf_supply_delay). The
slope is worst at ss_cold (-157.9 fs per mV) and ss_rc_low (-122.5 fs per mV), where the OTA and
the skewed converter run closest to the pfet threshold. No mend was attempted here. The route
that the block's notes leave open, a regulated rail, is a redesign of the block.

**sq_peakdet.** At ss_cold the peak detector gives no decision (clear_ok 0, bigger never asserted,
so resolve_pct reads 100). Two causes were found with probe decks. First, sq_bias does not start
at ss_cold (section 6), so the rectifier bias sits near 0.04 V and the peak near 0.11 V. Second,
with an ideal 50 uA mirror in place of sq_bias the peak and the cleared hold sit at 0.55 and
0.45 V, and the nfet_01v8_lvt input pair (W = 2, L = 0.5) of the StrongARM then works in weak
inversion. With 100 mV between its inputs, o1 had fallen only to 1.39 V at the end of the 20 ns
evaluation, so the latch did not set. A mend needs more gate drive on the input pair, for
example a higher cleared level and peak, which the replica bias (vg at 1.38 V at 1.71 V) has
no headroom for with standard-threshold followers, or a shorter or wider input pair, which
changes the hold's charge sharing and the pair's offset. It was not made in the time, and the
failure is listed in section 7.

## 6. Pre-merge blocks

sq_bias, sq_dac, sq_pulser, sq_bbd, sq_outbuf and the QVCO core are being redesigned in other
rooms, so their benches were run on the designs of this branch as they stand, and the lead will
rerun `make crossings` on the merged designs. The figures of the bias, DAC, pulser and output
buffer benches are given below. The bbd and startup benches ran at ss_cold only, and both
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
| sq_outbuf (pre-merge) | ss_cold | 812 and 803 mVppd at 4.0 and 4.2 GHz | 400 mVppd | met | outbuf, fd6cbac |
| sq_outbuf (pre-merge) | ff_hot_low | 751 and 742 mVppd at 4.0 and 4.2 GHz | 400 mVppd | met | outbuf, fd6cbac |
| sq_outbuf (pre-merge) | ss_rc_low | 674 and 669 mVppd at 4.0 and 4.2 GHz | 400 mVppd | met | outbuf, fd6cbac |
| sq_outbuf (pre-merge) | ff_rc_high | 871 and 860 mVppd at 4.0 and 4.2 GHz | 400 mVppd | met | outbuf, fd6cbac |

The pulser at ss_cold delivers 7.0 fC on TI and 0.06 fC on TQ, against about 200 fC at tt, so
its width figure there describes almost no pulse. The DAC's LSB is 13.36 mV at 1.71 V and
14.06 mV at 1.8 V at every crossing, exactly vdd / 128, so its full scale follows the supply. The
DAC bench does not judge that target (it is outside this room).

## 7. Items for the lead

The pre-merge blocks of section 6 were changed after these runs (sq_pulser with one charge
store, sq_outbuf with two stages, sq_dac with its full scale from a reference rail, the start-up
device of sq_bias, and sq_qvco_core), and `make crossings` has not been run on them.

The crossing results above ask for the following entries and changes outside this room.

| Item | Finding | Run |
|---|---|---|
| sq_bias at ss_cold | the reference does not start: 3.7 and 6.6 uA from the two mirrors, start_ok 0, and a supply sweep that moves the current by 995 % | bias, ss_cold, fd6cbac |
| sq_bias with the passives | 60.9 to 66.1 uA at ff_hot_low and ss_rc_low, 40.2 and 41.0 uA at ff_rc_high, against 50 uA within 10 % (a constant-gm reference follows its resistor) | bias, fd6cbac |
| sq_peakdet at ss_cold | no decision, from sq_bias and from the input pair in weak inversion (section 5) | peakdet, ss_cold, 5607708 |
| sq_refbuf | the supply slope misses 50 fs per mV at every crossing, up to -157.9 fs per mV | refbuf, 5607708 |
| div2 bench at tt and ff_hot_low, mended dividers | the 2.05 GHz run does not finish after the transient operating point starts (stopped after 8 and 16 CPU minutes); run `make bench-div2` and `make bench-loop` at tt on 8bf7887 before CI, or revert 8bf7887 | div2, tt and ff_hot_low, 8bf7887 |
| sq_pulser | source and sink charge 19.7 to 26.5 % apart and centroids 13.9 to 17.9 ps apart at ff_hot_low, ss_rc_low and ff_rc_high, almost no charge at ss_cold, and 88.7 ps wide at ff_hot_low | pulser, fd6cbac |
| sq_dac | full scale proportional to vdd (13.36 mV per LSB at 1.71 V, 14.06 at 1.8 V) | dac, fd6cbac |
| sq_bias start-up device | the pfet xms1 falls on a bin that the model check rejects at ss, -40 C (Pclm negative); sq_refbuf's local bias has the same device (MS1, L = 8, W = 0.42), which the refbuf deck runs with the check off | startup, ss_cold, fd6cbac |
| sq_bbd at ss_cold | every decision has the wrong sign before its crossing | bbd, ss_cold, fd6cbac |
| model check | at ss and ff corners the kit's own minimum-width nfets and pfets (in the kit cells and in the TSPC stages) print Eta0 and A2 warnings with the model check on; no low-threshold device added here does | op decks of the div10 bench at seven conditions, 8bf7887 |

Suggested rows for signoff/pending, which this room does not edit:

```
crossing_bias       sq_bias does not start at ss, -40 C, 1.71 V and reads 40 to 66 uA with the passives low or high, against 50 uA within 10 % (make crossings, bench bias)
crossing_peakdet    sq_peakdet gives no decision at ss, -40 C, 1.71 V, from sq_bias and from its input pair in weak inversion at a 0.5 V common mode (make crossings, bench peakdet; doc/crossings.md)
crossing_refbuf     the reference path's supply slope reaches -157.9 fs per mV at ss, -40 C, 1.71 V (make crossings, bench refbuf)
crossing_pulser     the pulser's source and sink charge differ by 20 to 27 % at three crossings and it delivers almost no charge at ss, -40 C, 1.71 V (make crossings, bench pulser)
crossing_bbd        sq_bbd gives the wrong sign on every decision at ss, -40 C, 1.71 V, and the bbd and startup benches have not been run at the other crossings (make crossings)
crossing_modcheck   the start-up pfet of sq_bias (and MS1 of sq_refbuf) falls on a bin that the model check rejects at ss, -40 C, so the startup bench fails there (make crossings, bench startup)
```

The corner_crossings entry of signoff/pending can then go.
