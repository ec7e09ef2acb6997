# soar-quad

soar-quad is a quadrature LO source for a direct-conversion radio on SKY130 at 1.8 V. It is an
injection-locked clock multiplier built on a super-harmonic coupled QVCO: two NMOS LC cores run
in quadrature at 2.00 to 2.10 GHz, joined through cross-coupled tail sources and a tuned
second-harmonic tail resonator, whose differential 4.00 to 4.20 GHz is the push-push output. A
100 to 105 MHz reference is injected as a charge pulse across the tail resonator (N = 20 at the
cores, 40 at the output), and a digital tracking loop holds the free-running frequency on
20 fref while the injection sets the phase. The IP carries its own calibration and tracking
logic in SystemVerilog.

## 1. Block diagram

```
 ref_p/n --> sq_refbuf --+--> sq_pulser =====> charge pulse across TI-TQ
                         |        '-----> sclk --> sq_bbd <--- I-Q, I+Q, I
                         '--> /4 --> clk_logic        |
                                                    signs
 +------------------------ sq_logic (fref/4) <--------+---- div20, div10 and div2 state
 | band[4:0] dac[6:0] trim[1:0] inj_en              <-- bigger <-- sq_peakdet <-- TI-TQ
 v                                                  <-- sense  <-- sq_quadflop <-- I, Q
 sq_dac --> vtune --> sq_qvco_core (cores I, Q, banks, varactors, tail sources, tail bank)
                        coils Lc (I), Lc (Q), Lt (TI-TQ) as pi models (sq_coil)
                        TI-TQ --> sq_outbuf --> out_p/n --> injection-stage load
                        I --> sq_div2 --> sq_div10 --> div20
 sq_bias --> every block
```

## 2. Results

Every figure below is from the transistor schematic in ngspice at the typical corner (tt,
1.8 V, 25 C, fref 102.5 MHz, coil Q 11), trap at a fixed 10 ps step, unless the row says
otherwise. A run is named as `bench/corner`, the bench of signoff/soar_quad.toml (core, of
signoff/qvco_core.toml) that made it. The loop, tuning and core figures are from the
clean-clone CI run of `signoff run` at commit 32a368e, and the full form's from
`make loop-full` at commit bc968fd. Nothing here is from the model or an extracted layout yet,
because neither exists. The loop's settling run has the QVCO and the dividers on their
behavioural views, as the specification allows for it, and says so. The table below gives the
results against the specification's limits and the blocks' first-cut targets.

| Figure | Result | Limit or target | Run | Status |
|---|---|---|---|---|
| Core-to-reference phase drift, last 20 cycles before the step, settling run | 0.741 ps, locked 1, lost 0 | 5 ps | loop/tt, settling run (QVCO and dividers behavioural, fitted at tt) | met |
| Starting 2 f0 phase error of the settling run | 151.3 degrees | at least 90 degrees | loop/tt, settling run | met |
| Core cycles and div20 edges in each reference cycle, ten cycles in lock | 20 and 1 in every cycle | 20 and 1 | loop/tt, ten-cycle runs | met |
| Share of a +20 ps reference step followed by the seventh stepped edge | 0.488 (settling run 0.465) | positive | loop/tt, ten-cycle runs | met |
| Supply power of the IP in lock | 23.84 mW | 36 mW | loop/tt, ten-cycle runs | met |
| CPU time of the loop bench, every simulation | 36.0 min (search about 11, ten-cycle runs 4.5 and 4.8, pulse run 1.8, settling run 13.9) | 60 min a corner | loop/tt | met |
| CPU time of the whole `signoff run`, both configurations | 42.0 min (22.8 min of wall time on 8 cores) | 450 min | clean-clone CI run at 32a368e | met |
| Core-to-reference phase drift, whole transistor IP for 1.6 us | 0.416 ps, locked 1, lost 0, 23.83 mW | 5 ps | loop/tt full form at bc968fd | met, outside CI |
| Starting 2 f0 phase error of the full form | 110.2 degrees | at least 90 degrees | loop/tt full form at bc968fd | met, outside CI |
| CPU time of the full form | 102.6 min on a machine shared with other runs | 30 min a corner | loop/tt full form at bc968fd | over, so the two-run form serves |
| Smallest free-running tank swing, bands 0 and 31, radio load | 1.525 Vppd (band 0, tank Q), bands at 1.9332 and 2.2276 GHz | 1.0 Vppd | core/tt | met on the schematic |
| Smallest free-running tank swing at ss_hot | 0.047 Vppd (band 31 in a weak state, band 0 near antiphase at 1.049 Vppd) | 1.0 Vppd | core/ss_hot | unmet |
| Smallest free-running tank swing at ff_cold | 1.949 Vppd (band 0, tank Q), largest 2.529 Vppd (band 31, tank I) | 1.0 Vppd | core/ff_cold | met on the schematic |
| Lowest and highest core frequency | 1.9260 and 2.2353 GHz | 2.00 and 2.10 GHz | tuning/tt | met |
| Smallest overlap of adjacent bands | 4.53 MHz | 1 MHz | tuning/tt | met |
| Peak DAC gain, 30 ns a code | 246.0 kHz per LSB | 250 kHz per LSB | tuning/tt | met |
| Fine range over the band step, smallest | 1.17 | 1.25 | tuning/tt | unmet |
| Tank swing over every band and DAC end | 1.38 to 1.70 Vppd | 1.2 to 2.0 Vppd | tuning/tt | met |
| Largest device voltage of the core | 1.827 V | 1.95 V | tuning/tt | met |
| Starts ending in quadrature, bands 0, 16, 31 | 24 of 24 | every start | startup/tt | met |
| Band coverage at ss_hot | the cores leave quadrature in every band | quadrature | tuning/ss_hot | unmet |
| Lowest core frequency and largest device voltage at ff_cold | 2.064 GHz and 2.04 V | 2.00 GHz and 1.95 V | tuning/ff_cold | unmet |
| Realignment beta of one pulse | 0.085 | 0.05 to 0.2 | injection/tt | met |
| Lock range at the cores (phase-transfer peak) | 0.678 MHz | 1 MHz | injection/tt | unmet |
| Detector null from the stable zero | 0.55 ps, 9.7 kHz as a detuning | 2 ps, 88 kHz | injection/tt | met |
| Direct disturbance of a pulse at 4 GHz | -36.4 dBc | -55 dBc (spur budget) | injection/tt | unmet |
| Output swing into the injection-stage load | 772 mVppd at 4.0 GHz, 764 at 4.2 GHz | 400 mVppd | outbuf/tt | met |
| Reference-path delay against supply | -72.5 fs per mV | 50 fs per mV | refbuf/tt | unmet |
| Bias currents over corners | 49.5 to 53.6 uA | 50 uA within 10 % | bias/tt, ss_hot, ff_cold | met |
| DAC monotonicity, largest DNL | monotonic, 0.0015 LSB | monotonic | dac/tt | met |
| DAC settling, 1-LSB step | 15.3 ns | 20 ns | dac/tt | met |
| Peak detector resolution | 1 % | 3 % | peakdet/tt | met |
| Divide ratios, 1.8 to 2.3 GHz and 0.9 to 1.15 GHz | 2 and 10 at every point | 2 and 10 | div2/tt, div10/tt | met |
| Detector null without mismatch, worst | 0.85 ps | 2 ps (3 sigma) | bbd/tt | met |
| Detector null under mismatch, 3 sigma of 7 samples | 5.1 ps | 2 ps | bbd deck at tt, 7 seeded mismatch samples run one at a time | unmet |
| Quadrature sense, both senses, 1.9 to 2.21 GHz | 8 of 8 correct | every case | quadflop/tt | met |
| Outputs unknown after reset | 0 | 0 | logic | met |

The specification's other rows (detuning, quadrature error under mismatch, supply jitter,
reference spur, integrated jitter, cold start, step agreement, output characterisation, the
logic bench and the flow) have no bench yet and are listed in signoff/pending with the reason.

### 2.1 Loop run

The loop bench first finds the preset band and DAC code from free-running runs of the whole
transistor IP (50 ns each, injection off, four side by side and then up to three). At tt the
search ends at band 17, code 82 (2.049986 GHz, 31.8 kHz a code near the target) after six runs.
Code 82 lies where the varactor has flattened, so little of the DAC range is left above it
(fine_range_drift in signoff/pending).

The whole transistor IP needs 87 to 103 minutes of CPU for the 1.6 us closed loop at tt, over
the 30 minutes a corner that the specification allows, so the bench runs the two-run form.
After the search three runs go side by side:

- Two runs of the whole transistor IP with the logic in d_cosim, started in lock at the preset
  codes with core I on its lock point at the first edge. Two cycles let the DAC filter charge
  and ten are measured. The second run has a +20 ps reference step after four measured cycles,
  and the share of the step that core I has followed is its offset against the plain run. They
  give the count of core cycles and div20 edges in each reference cycle and the supply power.
- A pulse run of 12.6 reference cycles, the transistor pulser into the QVCO view with the view's
  core held on the lock point, which gives the 2 f0 content of the pulse and the steady current
  that the pulser draws from the tail.

The settling run follows them: 1.2 us with the logic in d_cosim, the QVCO and both dividers on
their behavioural views and every other block on transistors, with a +20 ps reference step at
1.0 us. Its QVCO view is fitted at the corner to the bench's own transistor runs, which are
listed below, and it starts 135 degrees of 2 f0 from the lock point that the fit predicts. It
gives the drift over the last 20 cycles before the step, the flags, the step response and the
count of core cycles in each reference cycle of the drift window.

| View parameter | Fitted to | Value at tt |
|---|---|---|
| f0 at the preset, band step, DAC gain | search runs | 2.049986 GHz, 9.174 MHz, 2.264 MHz/V |
| Tank swing, tail level, tail swing and phase against core I | search run at the preset | 1.680 Vppd, 0.910 V, 0.770 Vppd at 270.4 degrees |
| beta | stepped ten-cycle run, share 1 - (1 - beta)^(k - 1) at the k-th stepped edge | 0.1039 |
| Lock point, core I after the reference edge | plain ten-cycle run, last four cycles | 460.0 ps |
| Pulse, 2 f0 content and phase from the reference edge | pulse run, on the same four edges | 186.7 fC at 18.3 degrees of 2 f0 |
| Steady tail current of the pulser, taken out of the injection | pulse run, between the pulses | 16.06 fF and 2.70 uS against ti - tq |

The figures of the two-run form are given below, from loop/tt in the clean-clone CI run at
commit 32a368e.

| Figure | Value |
|---|---|
| Ten-cycle runs, core I after the reference edge, first edge, first and last measured cycle | 468.9, 481.4 and 460.7 ps |
| Share of the step followed at the first, fourth and seventh stepped edge | -0.003, 0.277, 0.488 |
| Settling run, start error, first crossing after the edge and settled crossing | 151.3 degrees, 331.7 ps, 229.2 ps |
| Settling run, response to the +20 ps step at the first, fourth, seventh and twelfth edge | -0.020, 0.251, 0.465, 0.675 |
| Settling run, DAC code at the start and end | 82, 83 |
| CPU time of the ten-cycle runs, the pulse run and the settling run | 4.5 and 4.8 min, 1.8 min, 13.9 min |

The settling run settles 13 ps from the lock point of the ten-cycle runs (229.2 ps against
460.0 ps less half a core period), so it starts 151.3 degrees from where it settles rather than
the 135 asked. The pulse's timing against the reference still moves over the first 100 to
200 ns of a run, and the pulse and the lock point are both read inside that time
(loop_reference_settling in signoff/pending). The transistor pulser also loads the view's
tail, and that steady load is taken out of the view's injection, or it would read as a
frequency shift of about 3 MHz (design note "Settling run: the transistor pulser's tail load
read as injection"). The swap of the blocks from their views to transistors, one at a time
with the loop closed after each, is recorded in the design note "Loop closure: behavioural
views swapped for transistors". The dividers' views are not fitted (loop_divider_views), and
the run starts at the tracked DAC code rather than 4 LSB from it (loop_settling_dac_start).

The full form, 1.6 us of the whole transistor IP, runs with `make loop-full`. At commit bc968fd
(LOOP_PRESET="17 82", the search's result) it started 110.2 degrees of 2 f0 from its lock point,
with core I 68.8 ps after the first edge and -5.9 ps (481.9 ps) settled. It locked with 0.416 ps
of drift over the last 20 cycles before the step, locked rising at about 0.81 us and lost 0,
23.83 mW, and the DAC code moving from 82 to 83. Its response to the +20 ps step is 0.489 of the
step at the seventh stepped edge, against 0.488 in the ten-cycle runs. The lock transient is
plotted in doc/plots/lock_transient.png. Before the ladder was widened the same run (commit
09458ed) drifted 4.013 ps, settling with a time constant of about 300 ns.

## 3. Ports

The ports of the IP are listed below. The analog top is spice/sq_top.spice and the logic is
rtl/sq_logic.sv, joined by the nets in the block diagram.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| ref_p, ref_n | in | 100 to 105 MHz, 0.4 to 1.2 Vppd, 50 ohm source |
| out_p, out_n | out | 2 f0 into the injection-stage load (60 fF of wire and a 10/0.15 um gate a side) |
| i_p, i_n, q_p, q_n | out | core tanks, buffered by the radio, at most 75 fF a side and 10 fF between I and Q |
| clk_logic | out | fref/4, the clock of the register port |
| rst_n | in | asynchronous reset of the logic |
| reg_addr[3:0], reg_wdata[15:0], reg_we, reg_rdata[15:0] | in, out | register port, timed at the clk_logic pin |
| locked, lost, cal_fail | out | status flags |

The divide-by-4 that makes clk_logic starts in any of four phases, so the radio must time the
register port from the clk_logic pin and not from its own copy of the reference. The radio's
load on the tanks lowers f0 by 17.9 MHz at band 0, code 127, and 10 fF between I and Q adds
1.26 degrees of quadrature error (the tuning bench's deck for that point at tt, run to 150 ns
with and without 75 fF a side). Every oscillator and loop bench carries that load.

## 4. Registers

The register port runs on clk_logic (fref/4). Read data is registered, so reg_rdata shows the
register addressed in the previous cycle, and unlisted addresses read 0. The map is given below.

| Address | Name | Bits | Access | Reset |
|---|---|---|---|---|
| 0 | CTRL | 0 warm start, 1 injection, 2 tracking, 3 early polarity, 4 pair swap | rw | 0x0006 |
| 1 | BAND | [4:0] preset band | rw | 16 |
| 2 | DAC | [6:0] preset DAC code | rw | 64 |
| 3 | TRIM | [1:0] preset tail trim | rw | 1 |
| 4 | WINDOW_COLD | [7:0] lock window of a cold start, in updates | rw | 64 |
| 5 | WINDOW_WARM | [7:0] lock window of a warm start, in updates | rw | 16 |
| 6 | RAIL_WINDOW | [7:0] updates at a DAC rail before lost | rw | 64 |
| 8 | STATUS | 0 locked, 1 lost (write 1 to clear), 2 cal_fail, 3 quadrature sense, 4 tracking, 5 bigger | r | 0 |
| 9 | CODE | [10:0] tracking accumulator, 4 fractional bits | r | 0x400 |
| 10 | COUNT | [3:0] div20 count, [13:8] latched l2 and Johnson state | r | 0 |

Early is formed from the I-Q detector when Q leads I (sense 1) and from the I+Q detector when Q
lags, and is asserted when that decision equals the I detector's. Early lowers the DAC code. A
warm start puts the preset codes and the injection enable on the outputs as soon as CTRL is
written, and acquires at one LSB an update until the decision reverses (at most 24 updates),
then tracks at one sixteenth of an LSB an update. The first update comes at the fourth clk_logic
edge after the warm start, two edges for the decisions' synchroniser, one for the update and
one for the dither register. The cold-start sequencer is not built yet, so a cold start stays
idle at the preset codes with injection off.

## 5. Use

The project needs the `signoff` command on the PATH, with ngspice 45 (with d_cosim and Icarus
13's ivlng), xschem, Icarus Verilog and the SKY130 kit under `$PDK_ROOT`. `signoff run` is the
sign-off of this IP, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item is on the pending list, signoff/pending, which CI prints after each run.

The loop bench at the typical corner runs with

    make loop

(CORNER=ss_hot or ff_cold for the others). It prints each simulation's start and end with its
CPU time as it goes, then the bench's figures and signoff's row lines, the rows that are not
measured yet with their reasons from signoff/pending (step_agreement waits for the model), and
exits 0 when the bench ran and its lock and power rows are met. `make loop-full` runs 1.6 us of
the whole transistor IP from the kick runs' lock point instead. The tests, including
`signoff run` on each configuration in signoff/, run with

    make test-all

which takes about 25 minutes on 8 cores. Other benches run one at a time with
`make bench-NAME CORNER=tt`, where NAME is a bench of signoff/soar_quad.toml, or with
CONFIG=signoff/qvco_core.toml for the bench core. While the blocks are swapped, the settling run
alone runs with LOOP_FORM=settling, LOOP_PRESET, LOOP_VIEWS and the view's parameters as the
two-run form prints them in LOOP_CORE (design note "Loop closure: behavioural views swapped for
transistors").

## 6. Files

| Folder | Content |
|---|---|
| xschem/ | leaf schematics, the sources of the leaf cells |
| spice/ | coil pi model, QVCO assembly, the whole IP, behavioural views |
| rtl/ | SystemVerilog logic |
| tb/ | Icarus benches of the logic and the d_cosim shim |
| benches/ | ngspice decks and bench scripts |
| signoff/ | sign-off configurations of the IP and the core, locked limits, pending list |
| doc/ | design review, design notes, plots |
| tests/ | tests of the measurement code |
