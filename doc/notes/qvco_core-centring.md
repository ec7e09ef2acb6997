# QVCO core: bank centred for band_low and band_high together

## 1. What failed

At fdf527f the lowest band at ff_cold reached only 2.0077 GHz (about 2.0017 GHz settled), so
band_low was missed there, while ss_hot had 38 MHz to spare above band_high. Three attempts to
lower band 31 at ff_cold (larger bank units, a larger fixed tank and tail, the units of 1823d98)
were taken back because each cost ss_hot its quadrature in bands 16 to 23 or ff_cold its tail
lock (note "QVCO core: quadrature lost in the high bands at ss_hot", sections 3 and 6). The bank
spanned a capacitance ratio of 1.38 against 1.46 planned.

## 2. Cause

Each 29.7 fF unit kept 7.9 fF when open, so the bank had too little range to hold both ends at
both extreme corners. The tail was not built in proportion to the bank, so any shift of the
bank moved the tail against 2 f0 differently in different bands.

## 3. Fix

The switches of the note "QVCO core: bank switches biased from their own bit" leave less open
capacitance. The first core with them (commit 36e4388) read 2.2092 GHz at ss_hot (band 0, code
127) over 2.0078 GHz at ff_cold (band 31, code 0), a ratio of 1.100 against the 1.060 that
2.110 over 1.990 GHz needs. The spare range was spent as follows.

| Step | Change | Reason |
|---|---|---|
| 1 | CIF1, CIF2, CQF1, CQF2 from 17.6 to 18.49 um, CTF1, CTF2 from 23 to 24.3 um | whole plan down by about 2 %, tail with it |
| 2 | bank unit (CIA, CIB, CQA, CQB, CKA, CKB) from 5.3 to 5.1 um | smaller band step for the overlap |
| 3 | varactor slices from 3-2-2-2-3 to 5-4-4-4-5 fingers a side | fine range over the band step |

The band step grew with the open capacitance that it lost, from about 11 to 13 MHz at 2.02 GHz
at tt, while the varactors still gave 11.6 MHz, so bands 15 and 16 left a gap of 1.75 MHz
(probes from the kick, tt, commit 36e4388 with step 1). Steps 2 and 3 closed it.

## 4. Results

The tuning bench run outside signoff on this core (commit b9f419f, netlists of `make netlists`,
the bench's own deck, trim code 1) gives the figures in the table below. That bench carries
state from band to band and reads each band 3 ns before its next step, so its figures are
snapshots, and the band overlap in particular moves by a few MHz between neighbouring pairs
with the order of the sweep.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| fmin_ghz (band_low, at most 2.00) | 1.8587 | 1.7483 | 1.9740 |
| fmax_ghz (band_high, at least 2.10) | 2.2252 | 2.1179 | 2.3386 |
| smallest overlap of the bands in range (MHz) | 4.66 (15, 16) | 10.17 (7, 8) | 1.16 (27, 28) |
| bands reaching 2.00 to 2.10 GHz | 8 to 17 | 0 to 8 | 18 to 29 |
| fine range over band step, smallest | 1.32 | 1.40 | 1.18 |
| runs off quadrature by more than 10 degrees (of 64) | 0 | 0 | 0 |
| tank swing, smaller core (Vppd) | 1.641 to 1.999 | 1.344 to 1.815 | 2.152 to 2.384 |

The ends were read again from their own kick (tuning deck, 60 ns, last 10 ns, trim code 0, which
gives the largest TI-TQ in every band run), on the same netlist. The results are given in the
table below.

| Run | f0 (GHz) | Against |
|---|---|---|
| ff_cold, band 31, code 0 | 1.97591 | at most 1.990 |
| ss_hot, band 0, code 127 | 2.11915 | at least 2.110 |
| ff_cold, overlap of bands 26 and 27 | 4.72 MHz | at least 1 MHz |
| ff_cold, overlap of bands 27 and 28 | 2.15 MHz | at least 1 MHz |
| ff_cold, overlap of bands 28 and 29 | 3.79 MHz | at least 1 MHz |

Bands 27 and 28 at ff_cold read 1.16 MHz in the sweep, 1 MHz less than settled, because the
sweep reads band 27 6 ns after a flip of b1.

## 5. Targets still missed

The DAC's peak step and the swing miss their first-cut targets, as given in the table below
(tuning bench outside signoff at b9f419f, and at 9ffc5d4 for the attempts).

| Figure | Result | Target | Attempts |
|---|---|---|---|
| peak DAC step, ss_hot band 0 | 354.3 kHz per LSB (1.33 times the average); 206.8 at tt, 165.2 at ff_cold | 250 kHz, 1.3 times | 4-3-3-3-4 fingers gave 279.0 kHz at ss_hot, but the bands 27 and 28 at ff_cold then left about 0.5 MHz of gap (estimated from the settled fine range) |
| tank swing, smaller core | 2.152 to 2.384 Vppd at ff_cold, 1.641 to 1.999 at tt, 1.344 to 1.815 at ss_hot | 1.2 to 1.8 Vppd | tail current 0.85 times (b41971e) gave 2.10 to 2.22 Vppd at ff_cold in band 31 (probe) but 0.82 Vppd on the smaller core in bands 0 to 7 at tt, so the base current was restored |

The varactors' fine range at ss_hot (34 MHz in band 0) is about 2.6 times that at ff_cold
(13 MHz in band 27), so any size that closes the overlap at ff_cold puts the DAC step over its
target at ss_hot. The swing still follows the corner, as on the corner pass, because the tail
current is set by the bias current and not by the tank loss.

## 6. Rewritten tuning bench

The tuning bench of the branch that starts every band from its own kick and picks the trim code
by the tail's 2 f0 was merged and run outside signoff, one corner at a time on three runs side
by side. Its figures are given in the table below. tt was still running when this note was
written, and ff_cold was not rerun on the final core.

| Figure | ff_cold, commit 4c82790 | ss_hot, commit 3995150 (final core) |
|---|---|---|
| fmin_ghz | 1.9759 (margin 24.12 MHz) | 1.7496 |
| fmax_ghz | 2.3384 | 2.1159 (margin 15.88 MHz) |
| overlap_mhz | 1.71 (bands 27 and 28) | 13.80 (bands 7 and 8) |
| bands in quadrature, of 32 | 32 | 32 |
| trim code chosen | 0 in every band | 0 in every band |
| fine_to_step | 1.28 | 2.11 |
| khz_per_lsb, peak over average | 217.3, 1.70 (1-LSB staircase, band 18) | 365.9, 1.39 (1-LSB staircase, band 0) |
| swing_vppd, smallest to largest | 2.267 to 2.518 | 1.403 to 2.029 |
| vgs, vds, vgd largest (V) | 1.966, 1.520, 1.945 | 1.793, 1.504, 1.793 |
| cpu_s | 1837 | 1631 |

At ff_cold the core of 4c82790 had voff 0.17 V higher than the final core (note "QVCO core: open
switches near 1.95 V at ff_cold"), which is where its 1.966 V came from. A probe of band 28 at
ff_cold on the final core reads 1.872 V at most.
