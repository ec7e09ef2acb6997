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

Every figure below is from the transistor schematic in ngspice, trap at a fixed 10 ps step,
unless the row says otherwise. A run is named as `bench/corner`, the bench of
signoff/soar_quad.toml (core, of signoff/qvco_core.toml) that made it, with the commit of the
bench. The core, tuning, startup and injection figures are from the core of commit 893f546, run
outside CI one corner at a time. The loop figures are from a clean-clone run of CI at 60785b7, the
first with the sample-delay trim in the transistor pulser, which was stopped before its faults;
rows from older runs say so. In CI the loop bench now stops at its 70-minute cap (loop_cpu).
Nothing here is from the model or an extracted layout yet, because neither exists. The loop's
settling run has the QVCO and the dividers on their behavioural views, as the specification
allows for it, and says so. The table below gives the results against the specification's limits
and the blocks' first-cut targets.

| Figure | Result | Limit or target | Run | Status |
|---|---|---|---|---|
| Settling run through the null lock and the null trim | tt (sense 1, from code 41): every update called early from code 48 down to 33, the balance check at 32 and 33 early only, so the trim failed at code 32 (bit 5 kept) with cal_fail high after 2.57 us; ss_hot (sense 0, from code 3): trimmed to code 10 against a predicted 11, tracking from 2.244 us, ended on balance at 3.121 us with 4.171 ps of drift over the last 20 cycles, 20 core cycles in each, 7.1 kHz of residual detuning and locked high (44.5 CPU min); ff_cold started from code 55 | trim on the null, then a drift under 5 ps | loop at 60785b7, settling runs (QVCO and dividers behavioural, fitted), stopped before they ended | unmet at tt (design note "Loop bench: three faults met while building it round the null trim") |
| Detector null at the sweep's sample delay, from the stable zero, sweep runs | tt at code 32: -0.8 ps in sense 1 and -4.8 ps in sense 0 (codes on the zero 33 and 36); ss_hot at code 12 after a hop from 32: -6.3 and +2.1 ps (codes 16 and 11); ff_cold at code 63, after every cycle was called late at codes 32 and 52: +0.1 and +2.2 ps (codes 63 and 61) | on the zero after the trim, within 100 kHz | loop at 60785b7, clean-clone CI run stopped before its faults | inside the trim's range, at its top end at ff_cold |
| View check, the fitted view's null against the transistor bracket | tt: 205.6 to 207.6 ps against 217.2 to 223.1 ps, 10.68 ps outside, then with a fitted offset of -13.60 ps 0.00 ps outside; ss_hot: 15.70 ps outside, then with -19.01 ps 0.00 ps outside | 2 ps | loop at 60785b7, as above | met with the fitted offset at tt and ss_hot |
| Sample-delay trim of sq_pulser, third attempt | monotonic; 1.156 to 1.326 ps a code at tt, 1.235 to 1.906 at ss_hot, 1.088 to 1.250 at ff_cold; code 0 at 405.6, 481.3 and 336.6 ps after refclk, so the detector samples half a core period after the crossing it aligns; sclk high 317, 399 and 246 ps, one a cycle | monotonic, 1.02 to 1.5 ps a code, range 64 ps round the nulls | pulser at 60785b7 (signoff sim) | unmet at ss_hot (step) and ff_cold (range) |
| Before the trim: DAC code of the settling run at tt, start, end and tracked | 65, 64 and 63 (band 12, 234.3 kHz a code) | moves towards the tracked code | loop/tt, clean-clone CI run at 9923b7c | met |
| Before the trim: settling run at ff_cold, started 0.42 MHz below | 46 to 53 against a tracked 49, 6.192 ps of drift, locked 1 | moves towards the tracked code, 5 ps | loop/ff_cold, clean-clone CI run at 9923b7c | unmet |
| Before the trim: settling run at ss_hot, started 0.42 MHz above | stopped at 1.034 us with a time step too small on the source that holds trim pin t0 | 5 ps | loop/ss_hot, clean-clone CI run at 9923b7c | unmet |
| Lock point of the kick runs, core I after the edge, and beta, senses 1 and 0 | tt 213.2 and 215.1 ps, 0.111 and 0.114; ss_hot 122.5 and 122.3 ps, 0.094 and 0.094; ff_cold 110.2 and 110.7 ps, 0.131 and 0.129 | | loop at 60785b7, kick runs | |
| Plain ten-cycle run, pk-pk over ten cycles after twenty lead-in cycles, senses 1 and 0 | tt 3.782 and 3.764 ps, ss_hot 4.903 and 4.943 ps, ff_cold 1.795 and 1.777 ps | 5 ps | loop, clean-clone CI run at 9923b7c | met |
| Share of a +20 ps step followed by the seventh stepped edge, senses 1 and 0 | tt 0.500 and 0.506, ss_hot 0.441 and 0.432, ff_cold 0.573 and 0.573 | at least 0.374 | as above | met |
| Detector decision after the step, and the sense read against the kick | early in both senses at tt and in sense 0 at ss_hot, late in sense 1 at ss_hot and in both senses at ff_cold; sense read as kicked at every corner | early, as kicked | as above | unmet at ss_hot and ff_cold |
| Core cycles and div20 edges in each reference cycle, ten-cycle runs | 20 and 1 in every cycle at every corner | 20 and 1 | as above | met |
| Supply power of the IP in lock | 25.12 mW (ss_hot 23.81, ff_cold 28.34) | 36 mW at tt | loop, clean-clone CI run at 9923b7c, ten-cycle runs | met before the trim; no value from the present bench (pending) |
| CPU time of the loop bench, every simulation | at tt: search 12.3, kick runs 10.2, sample-delay runs 2.5, sweep runs 16.0 (29.8 at ss_hot with a hop), pulse run 5.2, view check and recheck 12.7, settling run about 14 min a microsecond, four ten-cycle runs about 10 each; about 140 min a corner | 90 min a corner | loop at 60785b7, clean-clone CI run stopped before its faults | over (loop_cpu); capped at 70 minutes of wall time a corner in CI |
| CPU time of the whole `signoff run`, both configurations | 580.3 min of user and system time (qvco_core 8.7, soar_quad 571.6), 95.5 min of wall time on 8 cores, with the loop bench stopped at its 70-minute cap at every corner | 540 min | clean-clone CI run at a56393e | over (loop_cpu) |
| Smallest and largest tank swing, both cores, bands 0, 8, 16, 24, 31 at both DAC ends, chosen trim | 1.870 to 2.261 Vppd at tt, 1.444 to 2.062 at ss_hot, 2.376 to 2.506 at ff_cold | 1.0 Vppd (limit), 1.2 to 1.8 Vppd (goal) | core at e416443 on the core of 893f546, each corner | limit met, goal's 1.8 unmet |
| Lowest and highest core frequency, and the margins to 2.00 and 2.10 GHz | 1.8604 and 2.2235 GHz at tt, 1.7496 and 2.1159 GHz at ss_hot (15.9 MHz), 1.9759 (24.1 MHz) and 2.3360 GHz at ff_cold | 2.00 and 2.10 GHz, 10 MHz of margin | tuning at 6ae42c9 on the core of 893f546, each corner | met |
| Smallest overlap of adjacent bands reaching 2.00 to 2.10 GHz | 8.63, 13.80 and 1.75 MHz at tt, ss_hot and ff_cold | 1 MHz | as above | met |
| Bands in quadrature, each from its own kick, at the chosen trim | 32 of 32 at every corner, within 10 degrees | every band | as above | met |
| Trim code with the largest tail 2 f0, and the tail's phase against the push-push drive | code 0 in every band at every corner; -149 to -88 degrees over bands and corners | a peak inside the trim's reach | as above | unmet |
| Peak DAC step from a 1-LSB staircase, and its ratio to the band's average step | 291.3 kHz and 1.45 at tt, 365.9 kHz and 1.39 at ss_hot, 217.8 kHz and 1.71 at ff_cold | 250 kHz and 1.3 | as above | unmet |
| Fine range over the band step, smallest | 1.81 at tt, 2.11 at ss_hot, 1.29 at ff_cold | 1.25 | as above | met |
| Switch on-resistance, largest (XMTT0, 4 um) and smallest (XMIS4, 256 um), every bit set | 187.4 and 2.9 ohm at tt, 297.9 and 4.6 at ss_hot, 108.0 and 1.7 at ff_cold | | as above | |
| Largest device voltage of the core | 1.809 V at tt, 1.793 V at ss_hot, 1.897 V at ff_cold | 1.95 V | as above | met |
| Starts ending in quadrature, bands 0, 16, 31 and the corner's end bands, eight kick phases | 40 of 40 at tt, 32 of 32 at ss_hot, 40 of 40 at ff_cold | every start | startup at a34717c on the core of 893f546 | met |
| Lock points of a core period against the TI-TQ minimum, and their difference | -23.20 and -23.21 ps at tt, -27.04 and -27.06 ps at ss_hot, -24.07 and -24.10 ps at ff_cold | within 1 ps of each other | injection at 6645f9b on the core of 893f546, loop's band | met |
| Largest move of the stable zero a tail-trim code | 0.69 ps at tt, 0.48 ps at ss_hot, 0.82 ps at ff_cold | 2 ps | as above | met |
| Realignment beta at the two lock points | 0.1045 and 0.1007 at tt, 0.0783 and 0.0865 at ss_hot, 0.1013 and 0.1016 at ff_cold | 0.075 to 0.12 | as above | met |
| Lock range at the cores, from the phase-transfer curve and from beta | 0.856 and 0.822 MHz at tt, 0.680 and 0.655 at ss_hot, 0.998 and 0.806 at ff_cold | 0.6 MHz | as above | met |
| Reference spur on out_p - out_n with the pulse at the lock point | -41.9 dBc at tt, -38.5 dBc at ss_hot, -44.2 dBc at ff_cold | -40 dBc (model row) | as above | unmet at ss_hot |
| CPU time of the tuning and injection benches | tuning 2289, 1772 and 2300 s; injection 928, 863 and 1003 s at tt, ss_hot and ff_cold | 12 and 10 min a corner | as above | over |
| Pulser source over sink charge, centroid gap, sclk high | 0.989, 1.63 ps, 334 ps at tt; 0.997, 2.58 ps, 425 ps at ss_hot; 0.986, 1.69 ps, 258 ps at ff_cold | 3 %, 3 ps, 0.5 ns | pulser at 6d14289 | met |
| Output swing and the tail's 20 % amplitude step at the output | 574, 672 and 480 mVppd; 2.1, 8.9 and 0.9 % at tt, ss_hot and ff_cold | 400 mVppd, limiting | outbuf at 8deff22 | met |
| Reference-path delay against supply | -72.5 fs per mV | 50 fs per mV | refbuf/tt | unmet |
| Bias with the model check on | no rejected bin at tt, ss_hot and ff_cold | none | bias deck at c93cbf5 | met |
| DAC monotonicity, DNL and settling to 1/16 LSB over the worst carry | monotonic, 0.10, 0.15 and 0.36 LSB, 33.2, 46.1 and 35.7 ns at tt, ss_hot and ff_cold | monotonic, 20 ns | dac at 9dadc02 | settling unmet |
| Peak detector resolution | 1 % at tt, ss_hot and ff_cold and at ss, -40 C, 1.71 V | 3 % | peakdet at 5747aea, make crossings at 879cc0c | met |
| Divide ratios, 1.8 to 2.3 GHz and 0.9 to 1.15 GHz | 2 and 10 at every point, at the three corners and the four crossings | 2 and 10 | div2 and div10 at d6de693, make crossings at 879cc0c | met |
| Detector null without mismatch, worst | 0.85 ps | 1.4 ps (3 sigma) | bbd/tt | met |
| Detector null under mismatch, 3 sigma of 7 samples | 5.1 ps | 1.4 ps | bbd deck at tt, 7 seeded mismatch samples run one at a time | unmet |
| Quadrature sense, both senses, 1.9 to 2.21 GHz | 8 of 8 correct | every case | quadflop/tt | met |
| Outputs unknown after reset | 0 | 0 | logic | met |

The specification's other rows (detuning, quadrature error under mismatch, supply jitter,
reference spur, integrated jitter, cold start, step agreement, output characterisation, the
logic bench and the flow) have no bench yet and are listed in signoff/pending with the reason.
The block benches at conditions between the sign-off corners are in doc/crossings.md.

### 2.1 Loop run

The loop bench first finds the preset band and DAC code from free-running runs of the whole
transistor IP (50 ns each, injection off), starting from the corner's last preset. Two kick runs
follow, one in each quadrature sense: the whole IP free-running at the preset with the injection
on, its pulses swept across 1.25 periods of 2 f0. Each pulse's phase shift against core I's
offset after its edge gives the lock point at the preset's detuning, the stable zero (where a
pulse moves nothing) and beta, and the kick runs' f0 gives the zero-detuning code and fraction
at the search's DAC gain. Every transistor run carries the logic in d_cosim. Every null and lock
point is stated as core I's rising crossing after the reference edge, and a null offset is
positive when it holds the cores slow, in this bench as in the injection bench.

Two runs of the bias, the reference path and the pulser give the sample delay's step at codes
16 and 48, and the bench stops when the delay moves less than 0.5 ps a code. The pulser's sample
clock rises about 400 to 490 ps after refclk at tt, so the detector samples half a core period
after the crossing that it aligns, where the logic's early decode is unchanged. Sweep runs of the
whole transistor IP at code 32 then start 10 ps after the lock point and take a +20 ps reference step after
the lead-in, so core I passes the detector's null from both sides; the null bracket, the code
that puts the null on the stable zero and the detuning held there are printed for each sense. A
sweep that leaves every cycle on one side runs again 20 codes towards the null. A pulse run of
the transistor pulser into the fitted QVCO view runs beside them.

The view check sweeps the fitted view, its pulse step off, through the null at the same sample
delay, and fails when its null lies more than 2 ps from the transistor bracket; a miss sets a
null offset at the detector's inputs of the view, which a finer recheck must confirm. The
settling run then takes the QVCO and the dividers behavioural and every other block on
transistors. It starts at the zero-detuning code and fraction, 135 degrees of 2 f0 from the lock
point, with the sample delay 8 codes from the code that puts the null on the zero, so that the
logic's null lock (64 reference cycles) and null trim (4 updates a bit from bit 4) run in it. It
ends when the shim has seen early and late within 4 of each other over the 32 decisions since
the trim's balance check, capped at 4 us, and prints the drift over its last 20 cycles with a
count check, the residual detuning of its final code and fraction against the kick runs' zero,
the trim code and the sense. The sense is 1 at tt and ff_cold and 0 at ss_hot. Plain and
stepped ten-cycle runs of the whole transistor IP, started 10 ps before and after the lock point,
follow at the trimmed code (the other sense at the code that its sweep gives); they check 20 core
cycles and one div20 edge in every reference cycle, the share of the step followed and the
early call after it, and bracket the null in each sense, failing when the detuning that it
implies is over 100 kHz.

In CI the bench is capped at 70 minutes of wall time a corner, which with the trim stops it in
its settling run (loop_cpu).

The full form, 1.6 us of the whole transistor IP from the kick runs' lock point, runs with
`make loop-full`. It was last run at commit bc968fd, on the core before the corner pass, and
doc/plots/lock_transient.png is from that run.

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
| 0 | CTRL | 0 warm start, 1 injection, 2 tracking, 3 early polarity, 4 pair swap, 5 null lock and null trim before acquire | rw | 0x0006 |
| 1 | BAND | [4:0] preset band | rw | 16 |
| 2 | DAC | [6:0] preset DAC code, [13:8] preset fraction in 1/64 code | rw | 64 |
| 3 | TRIM | [1:0] preset tail trim | rw | 1 |
| 4 | WINDOW_COLD | [7:0] lock window of a cold start, in updates | rw | 64 |
| 5 | WINDOW_WARM | [7:0] lock window of a warm start, in updates | rw | 16 |
| 6 | RAIL_WINDOW | [7:0] updates at a DAC rail before lost | rw | 64 |
| 7 | SD | [5:0] preset sample-delay code, replaced by the trimmed code, 8 quadrature sense stored with it | rw | 32 |
| 8 | STATUS | 0 locked, 1 lost (write 1 to clear), 2 cal_fail, 3 quadrature sense, 4 tracking, 5 bigger, 6 null lock or null trim running | r | 0 |
| 9 | CODE | [12:0] tracking accumulator, 6 fractional bits | r | 0x1000 |
| 10 | COUNT | [3:0] div20 count, [13:8] latched l2 and Johnson state | r | 0 |
| 11 | NULL_TRIM | [4:0] updates counted a bit, [7:5] flush updates, [10:8] first bit, [15:11] updates of the balance check | rw | 0x8550 |
| 12 | NULL_LOCK | [5:0] length of the null lock in clk_logic cycles (four reference cycles each) | rw | 32 |

Early is formed from the I-Q detector when Q leads I (sense 1) and from the I+Q detector when Q
lags, and is asserted when that decision equals the I detector's. Early lowers the DAC code. A
warm start puts the preset codes and the injection enable on the outputs as soon as CTRL is
written. Without CTRL bit 5 it acquires at one LSB an update, an update every fourth clk_logic
cycle, until a decision goes against the acquire direction (at most 24 updates), then tracks at
1/64 LSB every cycle, with a first-order sigma-delta on the LSB. The first acquire update comes
at the eighth clk_logic edge after the warm start (design note "Loop: the warm start's acquire
ran past the lock range").

Without CTRL bit 5 the detector's null stays at the SD preset, so SD must hold the corner's
code on the zero for the quadrature sense that the cores take (section 2); the reset code 32
suits tt only. A warm start needs a band and DAC code that put the free-running f0 within the
lock range of 20 fref at the user's own conditions, measured once the IP has settled after
power-up. The codes in section 2 are the zero of the loop bench's own deck at its 10 ps step
and do not carry over to another deck or to silicon.

With CTRL bit 5 the warm start holds the DAC at the preset code and fraction with the injection
on for the null lock, then trims the sample delay by successive approximation from the first bit
down. Each bit is set, the flush updates pass, and the bit is cleared when more than half of the
counted updates call early, because the sample then comes after the cores' crossing. A balance
check follows, in which the code alternates with the next one up; it passes when early and late
each make at least an eighth of its updates, so a null between the two codes passes whatever
the detector's noise and a trim run into a limit fails (design note "Null trim: the balance
check failed a good trim"). A passed trim stores the code with the quadrature sense in SD and
enters tracking directly, since acquire's first whole-code step would move the held phase about
10 ps (design note "Null trim: acquire after the trim undid it"). A failed trim sets cal_fail
and holds locked low. The cold-start sequencer is not built yet, so a cold start stays idle at
the preset codes with injection off.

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

which took 96 minutes on 8 cores in the clean-clone CI run at a56393e, with the loop bench
stopped at its 70-minute cap. Other benches run one at a time with
`make bench-NAME CORNER=tt`, where NAME is a bench of signoff/soar_quad.toml, or with
CONFIG=signoff/qvco_core.toml for the bench core. While the blocks are swapped, the settling run
alone runs with LOOP_FORM=settling, LOOP_PRESET, LOOP_VIEWS, the view's parameters as the
two-run form prints them in LOOP_CORE, and the zero-detuning code, the DAC gain and the start's
sample delay in LOOP_ZERO, LOOP_GAIN and LOOP_SD (design note "Loop closure: behavioural views swapped for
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
