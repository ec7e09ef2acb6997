# Tuning bench: every band from its own kick

## 1. What failed

On the corner pass the tuning bench swept the 32 bands in one run that carried its state from
band to band, and read each band over 3 ns after a 6 ns dwell. At ff_cold it read band_low as
2.0076 GHz where its own DAC curve read 2.0017 GHz. Its 20 degree quadrature tolerance passed
runs that were not in quadrature (tt band 3 at -103.4 degrees, ff_cold band 8 at -105.6), bands
out of frequency order were printed but not judged, and any run off quadrature, even one outside
2.00 to 2.10 GHz, stopped the bench without figures. Under fault_bank_bit it therefore gave
band_overlap no value (design review of the corner pass, finding C4).

## 2. Cause

A band entered from its neighbour starts from that neighbour's swing, bias and tail state, and
6 ns is too short for the bank nodes, the varactor bias and the tail to recover. The bench took
its readings at fixed times and never checked that they had settled. Its only reaction to a
band off quadrature was to stop.

## 3. Fix

Every band now runs in its own ngspice run from the start-up kick, with no state carried from
another band. The runs are given in the table below. Up to four run side by side, each in its
own folder with one thread.

| Run | Bands | Codes | Length |
|---|---|---|---|
| trim | every band | DAC code 0, trim codes 0, 1, 2 and 3 in that order | 28 ns from the kick, then 12 ns a trim code |
| trim, long | a band whose first reading or chosen code had not settled | as above | 64 ns, then 16 ns a trim code |
| code 127 | bands in quadrature with code 0 from 1.96 to 2.10 GHz, and the three highest | DAC code 127 at the chosen trim | 28 ns, 64 ns where it had not settled |
| curve | the highest band in quadrature with code 0 at or under 2.10 GHz | 16 to 112 in steps of 16 | 28 ns each |
| staircase | the curve's band | the steepest chord of the curve in 1-LSB steps, the last code held once more | 60 ns, then 20 ns a code |
| switches | | operating points at every band code, all bits on first | |

Each reading covers the last 2 ns of its segment (6 ns in the staircase). It counts as settled
when it agrees with the window before it within 150 kHz, 2 % of each core's swing and
1.5 degrees. A run at DAC code 127 or at a curve code starts with the DAC at that code, so the
DAC does not slew after the kick. The codes that a kick run does not reach in a band (code 127
of a band more than 40 MHz under 2.00 GHz or above 2.10 GHz at code 0, except the three highest)
cannot change a judged figure, since 127 codes at the DAC's 250 kHz limit span 32 MHz.

The trim code of a band is the one with the largest TI-TQ at 2 f0 among the codes that keep the
cores within 10 degrees of quadrature, as the logic picks it with the peak detector. The phase
of TI-TQ at 2 f0 is printed against the cores' push-push drive, the 2 f0 part of
(v(ip) - v(in))^2 - (v(qp) - v(qn))^2, positive when TI-TQ leads. A band is in quadrature when
its chosen code has settled within 10 degrees of quadrature at code 0 and, where it was run, at
code 127. fmin_ghz and fmax_ghz are taken over those bands.

Every other band stays in the table as a coverage gap and never stops the bench. overlap_mhz is
the smallest overlap of adjacent bands, in band order, of which one reaches into 2.00 to
2.10 GHz. The overlap rules are given in the table below.

| Pair | Overlap |
|---|---|
| both in quadrature, band k + 1 below band k | code 127 of band k + 1 less code 0 of band k |
| both in quadrature, band k + 1 not below band k | code 0 of band k less code 0 of band k + 1 (not positive) |
| one band not in quadrature, inside the range | minus the band step |
| no band in quadrature reaches the range | -100 MHz |

A band that is not in quadrature is inside the range when its own frequency is, or when the span
between its neighbours in quadrature meets the range. The band step is taken from its neighbours.

The DAC step is read from the staircase. Its peak is printed as khz_per_lsb and its ratio to the
band's average step, code 0 to code 127 over 127, as dac_peak_to_average. dac_drift_khz is the
change with the last code held, which bounds the error of each step from the slow settling of the
varactor bias. The switch on-resistance is 1/gds of each XMIS, XMQS, XMKS and XMTT switch at the
first operating point that drives its gate high.

## 4. Results

The bench's figures at tt on the core of 9a389a2 are given in the table below (bench at
243f571).

| Figure | tt |
|---|---|
| fmin_ghz, fmax_ghz | 1.9003, 2.2290 |
| band_low_margin_mhz, band_high_margin_mhz | 99.66, 129.03 |
| overlap_mhz | 2.35 (bands 15 and 16) |
| bands in quadrature | 31 (band 0 not settled) |
| fine_to_step | 1.24 |
| khz_per_lsb, khz_per_lsb_min, dac_peak_to_average | 176.1, 131.1, 1.46 (band 11, codes 32 to 48) |
| dac_drift_khz | 0.9 |
| switch_ron_max_ohm, switch_ron_min_ohm | 441.9 (XMKS5), 4.1 (XMIS4) |
| largest gate-source, drain-source, gate-drain voltage | 1.819, 1.816, 1.818 V |
| swing_vppd, swing_max_vppd | 1.787, 2.175 |
| cpu_s | 1883 |

At tt the chosen trim is code 0 in every band but band 0, and the tail's phase against the drive
runs from -158 degrees in band 1 to -99 degrees in band 23 and from -116 to -106 degrees in bands
24 to 31. In bands 0 to 15 one to three of the trim codes above code 0 do not settle within their
dwell, with their I-Q phase 2 to 20 degrees off quadrature, and band 0 does not settle at any
code, even in its long run. The two staircases run at tt on the same band and chord read a peak
step of 170.0 and 176.1 kHz with 8 ns and 6 ns windows, so a step is known to about 5 kHz.

With fault_bank_bit applied to a copy of the same tree and rebuilt, the bench at tt (bench at
243f571) printed overlap_mhz = -9.08, so band_overlap fails under the fault. Bands 0 to 15 and
25 to 31 did not settle, with I-Q phases from -137 to +124 degrees in bands 0 to 15, and only
bands 16 to 24 were in quadrature (fmax_ghz 2.0167, band_high also missed). That run took
3660 s of CPU, 1928 s of it in the long reruns.

## 5. Results on the final core

The bench's figures on the core of 893f546 (merged at 58d5503, bench at 6ae42c9) are given in
the table below, one corner at a time.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| fmin_ghz | 1.8604 | 1.7496 | 1.9759 |
| fmax_ghz | 2.2235 | 2.1159 | 2.3360 |
| band_low_margin_mhz | 139.59 | 250.42 | 24.14 |
| band_high_margin_mhz | 123.51 | 15.88 | 235.95 |
| overlap_mhz | 8.63 (bands 15, 16) | 13.80 (bands 7, 8) | 1.75 (bands 27, 28) |
| bands in quadrature, reaching the range | 32, 10 | 32, 9 | 32, 12 |
| fine_to_step | 1.81 | 2.11 | 1.29 |
| DAC band, staircase codes | 8, 32 to 48 | 0, 32 to 48 | 18, 0 to 16 |
| khz_per_lsb, khz_per_lsb_min | 291.3, 159.6 | 365.9, 244.2 | 217.8, 140.3 |
| khz_per_lsb_average, dac_peak_to_average | 200.4, 1.45 | 263.9, 1.39 | 127.6, 1.71 |
| dac_drift_khz | 13.0 | 74.3 | 51.2 |
| switch_ron_max_ohm (XMTT0), switch_ron_min_ohm (XMIS4) | 187.4, 2.9 | 297.9, 4.6 | 108.0, 1.7 |
| largest gate-source, drain-source, gate-drain voltage | 1.771, 1.558, 1.809 V | 1.793, 1.504, 1.793 V | 1.872, 1.519, 1.897 V |
| swing_vppd, swing_max_vppd | 1.825, 2.226 | 1.403, 2.029 | 2.265, 2.518 |
| tail phase against the drive | -131 to -94 degrees | -118 to -88 degrees | -149 to -104 degrees |
| cpu_s | 2289 | 1772 | 2300 |

Every band settled and held quadrature at every corner, and the chosen trim is code 0 in every
band at every corner. The peak DAC step exceeds 250 kHz at tt and ss_hot and the ratio exceeds
1.3 at every corner. At ss_hot and ff_cold the frequency still drifted by 74 and 51 kHz over the
20 ns hold at the end of the staircase, so each step there reads high by up to that much. The
swing exceeds 1.8 Vppd at every corner.

## 6. CPU

The bench does not meet its 12 CPU minutes a corner. On the final core it took 1772 to 2300 s
(30 to 38 minutes) of CPU a corner and 12 to 19 minutes of wall time, 2.5 to 3.2 times the
budget. At tt the 32 trim runs took 1535 s of the ngspice CPU, the code-127 runs 329 s, the curve
156 s and the staircase 228 s, with no long rerun.
A run of the QVCO with its readers, the DAC and the radio's load costs about 0.4 s of CPU a
nanosecond on an idle machine and 0.5 to 0.65 s with the machine's other benches running beside
it, the kick's first nanoseconds costing the most. The 32 kicks with their trim codes alone are
2048 ns, so the bench needs about 20 CPU minutes a corner even on an idle machine, and
fault_bank_bit's rerun at three corners about 60 to 90 minutes against the 36 that the budget
allows.
