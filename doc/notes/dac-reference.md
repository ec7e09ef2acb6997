# sq_dac: full scale from a reference rail

## 1. What failed

The DAC's switch inverters ran from vdd, so its full scale was vdd and about a third of the codes
(above vtune 1.2 V) left every varactor slice in one state (review finding R13; tuning bench at
commit 8f98dd5, tt, 246 kHz per LSB at the peak against an average of 116 kHz).

## 2. Design

The pull-ups now run from a rail vref, regulated by a five-transistor amplifier and a pass pfet
against a current from vbp into a res_high_po resistor, so the full scale follows that resistor
and not the supply. The core's slice ladder is built the same way (a vbp current into res_high_po
resistors), so the slice voltages and the DAC span move together over the resistor corners. A
shunt resistor at the output divides the ladder by 0.78, which maps code 0 to 127 onto the span
where the slices change state (0 to 0.9 V at tt). The DAC gained the port vbp.

## 3. Failures met on the way

A rail of 0.97 V (first sizes) regulated, but its amplifier's tail sat at 0.02 V because the
reference was only 0.64 V at tt, so the rail followed the reference current poorly. Raising the
rail to 1.35 V left the pass device with 0.06 V at ss_hot, where the resistor corner lifts the
reference by about 25 %, and the DNL there rose to 0.92 LSB. The pull-up pfets cannot pass a rail
much under 1.0 V, because their gate drive is the rail itself. The rail is therefore 1.15 V at
tt, with the pull-ups widened to W = 100 um and the pass device to W = 80 um.

## 4. Result

The dac bench at commit 2d0ba82 gives the figures below.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| vref (V) | 1.157 | 1.473 | 0.978 |
| full scale at code 127 (V) | 0.876 | 1.131 | 0.728 |
| full scale change, 1.71 to 1.89 V (%) | 2.31 | 1.90 | 2.65 |
| DNL (LSB) | 0.048 | 0.103 | 0.389 |
| INL (LSB) | 0.053 | 0.128 | 0.580 |
| monotonic | 1 | 1 | 1 |
| settling of the mid-code step (ns) | 40.2 | 30.9 | 70.2 |

The supply sensitivity of the full scale is that of sq_bias's current (2.4 % over the same range,
note "sq_bias: supply sensitivity of the first cut"). The settling is slower than the 20 ns of the
plan, because the output shunt and the larger varactor load (21 fingers a slice side) were added
without shortening the filter; the tuning bench gives each code 40 ns.
