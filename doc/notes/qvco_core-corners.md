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
