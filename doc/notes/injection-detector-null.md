# Detector null against the injection lock point

## 1. Method

The injection bench carries the transistor sq_bbd on the core tanks, clocked by the pulser's
sclk, with a kit buf_2 on each output. It sweeps one pulse over one 2 f0 period (12 pulse times,
half a core period, over which the phase-transfer curve repeats) and finds the stable zero as
before. Each pulsed run also gives the detector's decisions on its one sampling edge. Between
the two neighbouring pulse times where the selected output (e_imq when Q leads I, e_ipq when Q
lags) changes, the refclk edge is bisected six times, to 0.3 ps. The detector null is the pulse
time of that change. null_offset_ps is the null less the stable zero, both stated as core I's
rising crossing after the reference edge, so it is positive when the null holds the cores slow
(below 20 fref). The held detuning is beta * offset * f0 * fref, with the same sign.

The same bisection gives the effective sample instant as the crossing of the selected pair
against sclk at the change (sample_aperture_ps). A final run locks the core with a pulse every
20 core periods from the stable zero (lock_tau_ps, lock_drift_ps, lock_offset_ps), and
early_polarity_ok is 1 when early, formed as the selected output equal to e_i, is low on the
late side of the null and high on the early side.

## 2. What failed

The first version compared every pulsed run with the free run, to save the reference runs, and
found no stable zero. The core delay after one reference period was 3 to 14 ps for every pulse
time. The cause is the detector's load on the tanks. While sclk is high the core runs 2.2 MHz
lower than with sclk low (tt, sclk_high_pull_khz), which adds about 9 ps over the shift window.
Each pulsed run is again compared with a run that has the same refclk edge and inj_en low, so
that both carry the same detector state.

For the same reason the reference frequency of the bench is taken from a run with sclk running
and inj_en low (f0_clocked_ghz), 1.9 MHz below the unclocked free run at tt. Part of that
difference is the core's own drift (section 3), because the clocked run is measured 10 to 30 ns
later. In the loop, sclk is high for half of every reference period, so the detector
frequency-modulates the core at fref. A square modulation of 2.2 MHz moves the core by about
2.7 ps peak to peak each reference period, which alone could give a reference spur near -37 dBc
at 2 f0 before the injection corrects it. This needs a spur figure from the loop bench and a fix in sq_bbd's input stage.

## 3. Limits

The core has not settled 30 ns after its start: with sclk running, its frequency still falls by
about 0.4 MHz every reference period (tt, band 20). The locked run therefore sees a changing
detuning, and lock_tau_ps drifts by about 2 ps per period. null_offset_ps is taken from the
phase-transfer curve, which is measured from single pulses at the same time in every run.

## 4. Results at tt

The figures below are from the injection bench at tt (signoff sim, schematic, band 20, vtune
1.2 V), with Q lagging I, so the selected pair is I+Q. The first column is the first-round
core, the second the second-round core now in the tree, with the same pulser.

| Figure | First-round core | Second-round core |
|---|---|---|
| f0_ghz, f0_clocked_ghz | 2.03061, 2.02875 | 2.0366, 2.0353 |
| stable zero after I rising | 67.2 ps | 45.4 ps |
| beta | 0.1165 | 0.0841 |
| lockrange_mhz | 0.961 | 0.683 |
| amp_dip_pct | 0.00 | 0.00 |
| disturb_dbc | -30.6 | -36.3 |
| sample_aperture_ps | 127.7 | 121.2 |
| null_offset_ps | -1.5 | -25.15 |
| null_detuning_khz | -36 | -438.6 |
| lock_offset_ps, null_offset_aperture_ps | -2.0, 2.5 | -23.67, -22.77 |
| early_polarity_ok | 1 | 1 |
| cpu_s | 739 | 747 |

The second-round core moved the stable zero, so the sample clock was placed again. With the
held devices M22 and M23 of the pulser narrowed to 4 um, the same bench reads null_offset_ps
0.55 and null_detuning_khz 9.7 at tt (design note "Pulser sample clock").

## 5. Short sample clock

sclk is now a pulse of about 0.3 ns on every reference edge (note "Pulser charge balance and
sample clock length"), so the detector loads the tanks for about 3 % of each reference period
instead of half of it. The comparators' latches hold the decisions after sclk falls, and the
bench reads them 1 ns after sclk rises, as before. sclk_high_pull_khz is still the core's
frequency after each pulse against the free run, but with the short clock it no longer measures
a load held for half the period, and at tt it mostly shows the core's own drift. The clocked run
still sets fref.
