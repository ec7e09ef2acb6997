# QVCO frequency shift of the trap step

## 1. What failed

The frequency error of trap on a lossless LC tank, -(2 pi f0 h)^2/12 of f0, predicts -2.81 MHz
between a 10 ps and a 2 ps step at 2.07 GHz. The trapstep bench at tt (band 16, vtune at code
64, trim code 1, 57 fF on each tank node, 70 ns runs) measured -4.36 MHz, so the formula
understates the shift of this QVCO by about a third. The cores stayed in quadrature (-90.2 deg)
at every step.

## 2. Measurements

The table below lists f0 over the last 15 ns of each run. The 10 ps and 2 ps rows come from the
trapstep bench at tt. The 5 ps and 1 ps rows come from copies of its deck run in ngspice outside
signoff, with the same compatibility mode (hsa). The 10 ps copy read the same f0 as the bench,
to within 1 kHz.

| Step | f0 | Shift from 1 ps | LC formula | Ratio | Swing |
|---|---|---|---|---|---|
| 10 ps | 2.067186 GHz | -4.487 MHz | -2.896 MHz | 1.55 | 1.656 Vppd |
| 5 ps | 2.070618 GHz | -1.055 MHz | -0.702 MHz | 1.50 | 1.620 Vppd |
| 2 ps | 2.071542 GHz | -0.131 MHz | -0.088 MHz | 1.49 | 1.610 Vppd |
| 1 ps | 2.071673 GHz | 0 | 0 | | 1.608 Vppd |

The shift follows h^2 with a coefficient 1.5 times that of the LC formula.

## 3. Cause

The cause has not been isolated. The formula holds for one linear resonator at f0. This core has
a tail resonator at 2 f0, whose relative error is four times that of the tanks, and it has
varactors whose mean capacitance depends on the swing. The swing also grows with the step (3 %
from 1 ps to 10 ps). Either effect can add to the tank's own error.

## 4. Fix

The datasheet gives the measured shift of the trapstep bench rather than the formula. At 10 ps
the core reads about 4.5 MHz below its converged frequency, well over the 1 MHz lock range, so
codes and model parameters must come from benches at the 10 ps step, and a run at another step
starts off lock.
