# QVCO core: band coverage and swing at ss_hot and ff_cold

## 1. What failed

The core of the second round meets its targets at tt, but the tuning bench fails at both
extremes. The figures are given in the table below.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| fmin_ghz (band_low, at most 2.00) | 1.9288 | 1.7861 | 2.0692 |
| fmax_ghz (band_high, at least 2.10) | 2.2419 | 2.0865 | 2.3773 |
| overlap_mhz (band_overlap, at least 1) | 4.97 | 0.79 | 3.23 |
| swing_vppd, smallest to largest | 1.39 to 1.70 | 0.09 to 0.82 | 1.97 to 2.49 |
| vgs_max_v | 1.83 | 1.54 | 1.99 |
| vds_max_v | 1.48 | 1.24 | 1.98 |
| off_quadrature_runs (of 64) | 0 | 64 | 0 |

At ss_hot the cores fall into a weak state in every band (below 0.9 Vppd, tail 2 f0 under
50 mV, I and Q near antiphase), so the frequencies there are not those of the quadrature mode.
At ff_cold the swing reaches 2.49 Vppd and the top varactor slice sees 1.99 V.

## 2. Cause

At ss_hot (1.71 V, 125 C) the pair needs about 1.0 V of gate-source voltage, so TI sits near
0.70 V. The tail gate bias comes from the ladder (1.045 V at 1.71 V), so the shared source node
falls to 0.19 V, below the saturation voltage of MTS (0.24 V), and the tail pair is left with
too little gain to sustain the 2 f0 oscillation. At ff_cold the current from sq_bias is higher
and the coil Q is 12, so the swing rises by about 45 % over tt. The frequency moves by about
-6 % at ss_hot (2.090 GHz in band 0 at vtune 0.9 V, in quadrature, in a scratch run with the
fix below) and +7 % at ff_cold against tt, more than the 4 % that the band plan allows, so the
32 bands of about 10 MHz cannot hold 2.00 and 2.10 GHz at both extremes.

## 3. Open

A tail replica biasing the tail gates (a 1.5 um diode-connected copy of the tail at its current
density on a 12 kohm lift, fed 25 uA from vbp) with the tail pair at W = 300 um kept the source
node at 0.35 V at ss_hot and restored quadrature in band 0 there (1.38 Vppd), but band 31 still
fell to 0.9 Vppd near 130 degrees. With the pair widened to W = 45 um as well (fixed tank
capacitor 18.5 um square), scratch runs at vtune 0.9 V held quadrature in bands 0, 16 and 31 at
ss_hot (1.37 to 1.80 Vppd), tt (1.91 to 2.12 Vppd) and ff_cold (2.33 to 2.67 Vppd, bands 0 and
31). That variant is not in the tree, because its swing still follows the corner and it was not
run through the benches. A swing set against a reference rather than by the bias current is the
next step. The band plan itself needs
either a wider bank (about 1.87 to 2.26 GHz at tt) with a larger varactor range, or the trim
of the fixed capacitance per corner that the architecture does not yet have.

## 4. Outcome of the third round

The core, the bias and the DAC were reworked (the notes "QVCO core: tail stack headroom at
ss_hot", "QVCO core: unequal core swings from the radio's I-Q coupling", "QVCO core: quadrature
lost at code 0 with the readers" and "sq_dac: full scale from a reference rail"). The tuning bench
now loads the tanks and the tail with the real readers and the radio's load, and takes vtune from
sq_dac. The figures of commit 123bd3f are given in the table below. The DAC step is judged on the
curves of bands 0, 16 and 31 that reach into 2.00-2.10 GHz at each corner (band 16 at tt,
band 0 at ss_hot).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band runs off quadrature (of 64) | 0 | 19 (bands 16 to 23, 28, 29) | at least 1 (band 1 at code 0, 119 degrees) |
| fmin_ghz (band_low, at most 2.00) | 1.8927 | 1.7726 | 2.0036 (band 31, code 0) |
| fmax_ghz (band_high, at least 2.10) | 2.2586 | 2.1394 | 2.3990 |
| overlap_mhz (band_overlap, at least 1) | 2.51 | 5.38 | not read |
| peak DAC step (kHz per LSB) | 153.2 | 253.7 | not read |
| peak over average DAC step | 1.35 | 1.36 | not read |
| swing (Vppd), smallest to largest | 1.394 to 1.867 | 0.618 to 1.789 | 1.73 to 2.34 |
| vgs, vds, vgd largest (V) | 1.77, 1.52, 1.83 | not read | 1.51, 1.61, not read (code 127 run) |
| CPU (s) | 1000 | about 1200 | over 1200, stopped |

The tt column is the bench's own print. At ss_hot the bench stopped on its quadrature check and
printed no figure, so that column is read from its tuning.csv with the bench's own functions. At
ff_cold the bench ran past its 20-minute limit (now 45) during the band 16 curve, so that column
is read from its two band sweeps. The core bench (commit 123bd3f) reads core_swing 1.886 Vppd at
tt, 1.189 Vppd at ss_hot and 2.315 Vppd at ff_cold.

The stack budget at ss_hot was read in scratch runs of the same core with the readers (100 ns,
band 0 at vtune 1.13 V and band 31 at vtune 0). TI sat at 0.891 and 0.773 V, so the pair's
gate-source voltage was 0.82 and 0.94 V, within the 0.85 V budget in band 0 but not in band 31.
The 2 f0 swing on TI was 0.15 to 0.16 V peak, the tail sources kept 0.34 to 0.40 V at TI's
minimum, and ts sat at 0.28 to 0.33 V. At ff_cold the pair's largest drain-source voltage in
those runs was 1.92 V in band 31.

What is still open:

- The swing follows the corner. The core bench reads 1.189 Vppd at ss_hot and 2.315 Vppd at
  ff_cold, against 1.886 Vppd at tt (commit 123bd3f), because the tail current is set by a
  flat bias current while the tank loss changes with the corner. An amplitude loop on the
  shared current was tried and dropped (note "QVCO core: unequal core swings from the radio's
  I-Q coupling").
- Band 31 at ss_hot has no stable quadrature without the readers. The startup bench (commit
  123bd3f, radio load, vtune 0.45 V) ends all 24 starts in quadrature at tt and at ff_cold,
  and 16 of 24 at ss_hot, where every start in band 31 ends in phase or in antiphase with 5 to
  21 mVpp across TI-TQ. The core bench there ends band 31 at 177.5 degrees with 96 mVpp.
- At ss_hot the upper bands run at 0.6 to 1.1 Vppd with the readers and leave quadrature
  (band 31's DAC curve ends in antiphase), and at ff_cold band 31 at code 0 sits 3.6 MHz above
  2.00 GHz while the swing reaches 2.34 Vppd. Both follow from the current that does not
  follow the corner.
- In band 0 at tt the DAC curve moves by at most 5.2 MHz and not monotonically (peak step 6.0
  times the average), and the band sweep read band 0 at code 0 above code 127. The tail
  resonator is likely pulling the cores in that band.
- The tuning bench takes 1000 s of CPU at tt, against about 100 s before the readers were
  added, because the readers hold about 220 MOSFETs against the core's 55.

## 5. Outcome of the fourth round

The middle bands at ss_hot had lost quadrature only because the band sweep carried the state of
bands 24 to 31 into them, and bands 24 to 31 lost it because the tail resonance sat above the
cores' 2 f0 there (note "QVCO core: quadrature lost in the high bands at ss_hot"). A larger tail
bit 4 with the core's bit 4 trimmed for the tail's pull, and a bank unit 5 % larger, met
band_low, band_high and band_overlap at tt and ss_hot and band_low at ff_cold (commit 1823d98),
but bands 16 to 22 and some starts in bands 0 and 16 at ff_cold then ran unlocked from the tail,
so those changes were taken back and the core is still that of 2e8966b.
