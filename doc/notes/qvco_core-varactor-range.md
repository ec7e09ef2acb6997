# QVCO core: varactor gate voltage and DAC range

## 1. What failed

With slice gates biased at 1.0 to 1.55 V, the gates of the upper slices reached 2.15 V in the top
bands (tuning bench, tt), above the 1.95 V limit, and the frequency stopped moving above a
vtune of about 1.1 V.

## 2. Cause

The varactor sources and drains sit at vtune and the body at vss, so at vtune 1.5 V a slice needs
about 2.4 V on its gate to invert. No gate bias below 1.95 V less the gate swing (0.65 V at
2.6 Vppd) can invert a slice in the upper part of the DAC span.

## 3. Fix and what is open

The ladder now biases the four slices at 0.8, 1.0, 1.15 and 1.25 V. The largest gate-source
voltage in the tuning bench is 1.91 V at tt. Tuning is concentrated between vtune 0.2 and 1.1 V,
so the peak DAC gain is about 330 kHz per LSB in band 16 (above the 250 kHz of the budget) and
the frequency falls by about 1.5 MHz between codes 80 and 127.
