# QVCO core: varactor gate voltage and DAC range

## 1. What failed

With slice gates biased at 1.0 to 1.55 V, the gates of the upper slices reached 2.15 V in the top
bands (tuning bench, tt), above the 1.95 V limit, and the frequency stopped moving above a
vtune of about 1.1 V. The next set, four slices at 0.8, 1.0, 1.15 and 1.25 V, kept the gates at
1.91 V but packed the tuning between vtune 0.2 and 1.1 V, so the peak DAC gain was 334 kHz per
LSB in band 16 and the staircase read a fall of 1.5 MHz above code 80.

## 2. Cause

The varactor sources and drains sit at vtune and the body at vss, so the body effect raises the
threshold as vtune rises, and a slice turns off at about its gate bias less 0.3 V once the gate
swing is counted. No gate bias below 1.95 V less the gate swing (0.65 V at 2.6 Vppd) can invert a
slice in the upper part of the DAC span. The apparent fall was the core still settling during the
6 ns steps of the staircase, not the varactors.

## 3. Fix

With the swing held at 1.4 to 1.7 Vppd (the note "QVCO core: running current set by the tail oscillation") the gate swing is about 0.3 V,
so the top slice can sit at 1.36 V. Five slices are biased at 0.48, 0.72, 0.96, 1.17 and 1.36 V
from the ladder, with 3, 2, 2, 3 and 4 fingers of 3 um (L = 0.5 um), each behind a coupling
capacitor of 14.8 um^2 a finger. The two middle slices are smaller because their transitions
overlap the most. Tuning then spreads from code 0 to about code 85 and is flat above, which is
still monotonic. The DAC gain staircase now drives vtune through 50 ohm, because through the
bench's 5 kohm the vtune capacitance of the twenty slices (0.91 pF at vtune 0 and 0.24 pF at
0.9 V, AC analysis at tt with the cores at rest) gives a time constant near 5 ns, close to a
6 ns step.
