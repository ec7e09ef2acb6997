# Injection spur

## 1. Method

The injection bench measures the reference spur on out_p - out_n, through sq_outbuf into the
radio's injection-stage load (benches/sq_injload.spice), with the radio's 75 fF a side on the
tanks and 10 fF between ip and qp. Two steady locks of ten pulses are run from the phase-transfer
sweep's results: one at zero detuning with the pulse started on the stable zero (the zero_*
figures) and one at the detuning that holds the pulse on the detector's null, which is where
the tracking loop holds it (the hold_* figures). The spur is read over the last five reference
periods.

The output is demodulated at 40 fref into its complex envelope (the product with the carrier
averaged over one carrier period). The phase part is the fref component of the envelope's phase,
and the amplitude part the fref component of its relative magnitude, each a level against the
carrier in dBc. The lower and upper sidebands are their complex sums. A straight line through
the phase's mean in each reference period is removed first. It is the frequency error of the
run (the core still drifts 30 ns after its start, about 160 to 200 kHz at 2 f0 at tt) and no
part of the spur. The pulse is also placed against the TI-TQ peak, which is projected from the
peaks in the 1.5 ns before each pulse.

INJECTION_PLACEMENTS_PS runs further steady locks with the pulse held at given null offsets
from the stable zero, each at the detuning that holds it there (beta times offset times f0
fref). Every offset and detuning in this note is stated in one frame: core I's rising crossing
after the reference edge, held place less stable zero, positive when it holds the cores slow
(below 20 fref).

## 2. Attempts at tt

Every row below is the injection bench at tt (band 20, vtune 1.2 V, trim code 1, the old
QVCO core). The commit is that of the blocks. The pulse-to-peak figure is negative when the
pulse comes before the TI-TQ peak, and in every run the peak is a minimum of TI-TQ.

| Run | Blocks | Lock | Held detuning (kHz) | Pulse to peak (ps) | Spur (dBc) | Phase part | Amplitude part |
|---|---|---|---|---|---|---|---|
| 1 | 8f98dd5 | zero | 0 | -12.3 | -40.4 | -52.6 | -41.7 |
| 1 | 8f98dd5 | null | -20.3 | -11.2 | -40.4 | -53.7 | -41.9 |
| 2 | 78fb0af | zero | 0 | -9.0 | -38.8 | -44.4 | -43.2 |
| 2 | 78fb0af | null | 159.4 | -17.2 | -41.5 | -55.5 | -42.0 |
| 3 | 8deff22 | zero | 0 | -3.0 | -42.3 | -43.3 | -57.9 |
| 3 | 8deff22 | null | 204.5 | -14.4 | -51.4 | -57.3 | -56.3 |

Run 1 is the first bench with sq_outbuf (bench at af7d060). The tail's amplitude stepped by
22.9 % at each pulse and the single-stage buffer passed 21.0 %, so the amplitude part set the
spur. Run 2 has the series-store pulser (section 3 of the note "Pulser charge balance and sample
clock length") and a single-stage buffer with a 60 um pair. The output's step fell only to
14.7 %. Run 3 has the two-stage limiting buffer (note "sq_outbuf: limiting on the tail's
swing"), which cut the output's step to 3.3 % against 21.4 % on the tail, so the amplitude part
fell by 14 to 15 dB and the phase part now sets the spur.

## 3. Placement of the detector's null

Further steady locks of run 3 (blocks at 8deff22, bench at 5d77b14 through
INJECTION_PLACEMENTS_PS) gave the figures below. The offset is the held place less the stable
zero in the frame of section 1. The pulse at the stable zero comes 2.2 ps before the TI-TQ
minimum in this run.

| Offset (ps) | Held detuning (kHz) | Pulse to peak (ps) | Spur (dBc) | Phase part | Amplitude part |
|---|---|---|---|---|---|
| -4.0 | -69.8 | +0.9 | -40.1 | -40.9 | -58.6 |
| 0 | 0 | -3.0 | -42.3 | -43.3 | -57.9 |
| +4.0 | 69.8 | -6.8 | -45.3 | -46.6 | -57.2 |
| +8.0 | 139.5 | -10.7 | -50.0 | -52.0 | -56.7 |
| +11.7 (null of run 3) | 204.5 | -14.4 | -51.4 | -57.3 | -56.3 |
| +16.0 | 279.0 | -18.7 | -47.0 | -50.6 | -56.0 |

The phase part is largest with the pulse on the TI-TQ peak (offset -4 ps) and falls as the
offset rises to about +12 ps, where the held detuning's sawtooth and the pulse's own phase
disturbance partly cancel. The architecture's model, in which the direct part goes
with the sine of the pulse's distance from the peak and the peak is the best place, does not
hold for this core and pulser: on the peak the phase part is -41 dBc, not near zero. The spur is
therefore best at offsets of +8 to +16 ps, on the side away from the peak, where the cores are
held 140 to 280 kHz slow, which is over the 100 kHz share of the null's placement in the
detuning budget.

The null was first moved with the pulser's M22 and M23 narrowed from 4 to 3.5 um (commit
6485152), which delays sclk by 6.4 ps. That moved the null the wrong way, to an offset of
+18.5 ps (null_detuning_khz 320.4, hold spur -44.7 dBc, phase part -47.2, amplitude part
-55.8, injection at tt), because a later sample meets the same crossing of the cores with an
earlier pulse, so core I crosses later after the edge. M22 and M23 were then widened to 4.7 um
instead (commit 6d14289), which moves sclk 6.6 ps earlier than at 4 um. The rerun at tt gave an
offset of +3.9 ps, with 68.9 kHz of held detuning and a spur of -45.2 dBc in the held lock
(section 5). The choice is a trade: an offset of +8 to +12 ps gives -50 to -51 dBc for 140 to
205 kHz.

Every steady lock above ran with the core drifting (freq_error about -160 to -200 kHz at 2 f0
at tt), so the lock point moved by about 0.4 ps per reference period. The figures are therefore
of a slowly moving lock, not a settled one, and should be read again on the new core.

## 4. Ideal pulse

The diagnostic form (INJECTION_PULSE=ideal) replaces the pulser's charge by a balanced 0.2 pC
trapezoid (20 ps edges, 40 ps top) drawn from TI into TQ by a bench source, while the pulser
works into copies of the tail voltages and still clocks the detector. At tt (blocks at 6485152,
bench at 7f344b9) the cores started with Q lagging I (q_leads_i 0, quadrature 88.7 degrees),
the other sense from the pulser runs, because the pulser's switch capacitance was no longer on
the tail. The figures are listed below beside the pulser run of the same commit.

| Figure | Ideal pulse | Pulser |
|---|---|---|
| charge (pC) | 0.200 | 0.233 |
| beta | 0.0782 | 0.0853 |
| lock range from the curve, from beta (MHz) | 0.576, 0.628 | 0.660, 0.684 |
| stable zero less TI-TQ minimum (ps) | +5.5 | -2.2 |
| stable zero less TI-TQ minimum (degrees of 2 f0) | +8.0 | -3.2 |
| spur at zero detuning (dBc) | -39.0 | -42.3 |
| phase part, amplitude part (dBc) | -39.5, -59.0 | -43.3, -57.9 |

The balanced ideal pulse locks 5.5 ps after the TI-TQ minimum, the pulser's 2.2 ps before it.
So the tail's own response, not the pulser's balance, sets most of the stable zero's distance
from the peak on this core, and in neither case is the distance the spur's main cause
(section 3).

## 5. Corners

ss_hot cannot run on the old core, which falls off quadrature there: the bench stops with "the
cores are not in quadrature: Q rises 7.6 degrees after I in the free run" (blocks at 6485152).
The placement of the null does not track between tt and ff_cold. The table below gives the
null offset (null_offset_ps, in the frame of section 1), the detuning that holds the pulse
there (null_detuning_khz) and the spur of that held lock, for three widths of the pulser's M22
and M23.

| M22, M23 | Blocks | tt | ff_cold |
|---|---|---|---|
| 3.5 um | 6485152 | 18.5 ps, 320.4 kHz, -44.7 dBc | -7.6 ps, -250.6 kHz, -44.1 dBc |
| 4 um | 8deff22 (ff_cold: 6d14289 with 4 um) | 11.7 ps, 204.5 kHz, -51.4 dBc | -14.8 ps, -489.0 kHz, -38.1 dBc |
| 4.7 um | 6d14289 | 3.9 ps, 68.9 kHz, -45.2 dBc | -21.1 ps, -696.9 kHz, -34.8 dBc |

Between tt and ff_cold the null moves about 25 ps against the stable zero whatever the trim,
and the trim itself moves sclk twice as far at ff_cold (13.2 ps for 3.5 to 4.7 um) as at tt
(6.6 ps). The detector's aperture falls from 121 ps at tt to 82 ps at ff_cold, while the sclk
lead over the pulse centre falls from 111 to 81 ps (pulser and injection benches), and the
stable zero moves against the cores' crossings with the core. No single width meets the 100 kHz
share at both corners on this core. Of the three, only 3.5 um kept the held lock's spur under
-40 dBc at both corners, at 251 to 320 kHz of held detuning. The tree keeps 4.7 um, which is
best at tt, and the width must be chosen again on the new core from its own runs.

The full figures of the blocks at 6d14289 (bench at 7f344b9) are listed below.

| Figure | tt | ff_cold |
|---|---|---|
| f0_ghz, f0_clocked_ghz | 2.01635, 2.01583 | 2.13965, 2.13895 |
| fref_mhz (f0_clocked / 20, band 20) | 100.7915 | 106.9473 |
| quadrature_deg, q_leads_i | 271.0, 1 | 270.5, 1 |
| charge_pc | 0.235 | 0.254 |
| beta | 0.0861 | 0.1445 |
| lockrange_mhz (curve), lockrange_beta_mhz | 0.662, 0.691 | 1.729, 1.230 |
| stable zero less TI-TQ minimum (ps, degrees) | -2.15, -3.1 | -22.68, -34.9 |
| disturb_dbc (single pulse) | -37.3 | -38.8 |
| sample_aperture_ps, sclk_to_centre_ps | 121.2, -111.2 | 82.2, -81.4 |
| null_offset_ps, null_detuning_khz | 3.94, 68.9 | -21.08, -696.9 |
| early_polarity_ok | 1 | 1 |
| zero lock: spur, phase, amplitude (dBc) | -42.3, -43.3, -57.8 | -45.8, -46.6, -62.3 |
| zero lock: pulse to TI-TQ minimum (ps) | -2.93 | -28.89 |
| held lock: held detuning (kHz), null less held crossing (ps) | 68.9, -0.44 | -696.9, -11.06 |
| held lock: spur, lower, upper (dBc) | -45.2, -45.2, -47.6 | -34.8, -34.8, -35.3 |
| held lock: phase, amplitude part (dBc) | -46.6, -57.2 | -35.0, -63.7 |
| held lock: pulse to TI-TQ minimum (ps, degrees) | -6.72, -9.7 | -10.51, -16.2 |
| held lock: drift (ps a period), freq_error_khz | -0.42, -164.3 | -1.56, -767.1 |
| tail amplitude step, output amplitude step (%) | 21.67, 3.27 | 20.99, 2.27 |
| out_vppd | 672 | 572 |
| cpu_s | 634.5 | 832.4 |

At ff_cold beta is 0.1445, over the 0.12 limit, with only 8 % more charge than at tt, and the
held lock did not settle on the null (11 ps off, drifting 1.6 ps a period), because the core
still drifts by about 40 kHz every 10 ns 40 ns after its start. The ff_cold spur figures are
therefore of a moving lock.
