# QVCO core: tail section in proportion to the bank

## 1. What failed

On the corner pass the phase of TI-TQ against the cores' push-push drive walked from +157 to
-92 degrees over the bands at tt, from -150 to +4 at ss_hot and from +145 to -124 at ff_cold.
Bands 0 to 8 at ff_cold ran unlocked and bands 28 to 31 at ss_hot collapsed where that phase
neared 0 or 180 degrees, and a b3-AND-b4 gate with extra bit-4 units had been added to hold
the top bands at ss_hot.

## 2. Cause

The tail's bank units (3.45 um MIM) had another shape than the core's (5.3 um). With the kit's
perimeter capacitance at 0.03 to 0.35 fF/um against 1.78 to 2.23 fF/um^2 of area, the two unit
sizes move apart by about 4 % between ss_hot and ff_cold, and the tail's units were not in the
core's proportion in the first place. The lossy switches of the note "QVCO core: bank switches
biased from their own bit" added to it.

## 3. Fix

Because the tail coil is half the tank coil, the tail's capacitance must change by half the
core's in every band for its resonance to stay at 2 f0. Tail bit k (k = 1 to 4) is built from
2^(k-1) pairs of the core's own 5.1 um MIM unit, and tail bit 0 from a pair of half its area
(5.1 by 2.55 um), each with a switch of half the core's width a unit, so the tail tracks the bank
unit over the corners as well. The b3-AND-b4 gates, the extra tail unit and the two bit-4 core
units on g4 are removed, and bank bit 4 has sixteen units again.

The trim unit is a 3 um MIM pair with a 4 um switch, which pulls f0 by 1.0 to 3.1 MHz a code
(table below), against about 6 MHz a unit in band 31 at tt before.

## 4. Results

Each band was started from its own kick in the tuning deck (readers, radio load, code 0, 60 ns,
last 10 ns read) at trim codes 0 to 3, on the netlist of commit b9f419f. The TI-TQ amplitude at
2 f0 and the phase of TI-TQ against the 2 f0 part of I^2 - Q^2 are given in the table below. Note
that this phase reference differs from the review's, so only its spread can be compared.

| Corner, band | f0 at trim 0 (GHz) | TI-TQ at 2 f0, trim 0 to 3 (V) | Phase, trim 0 to 3 (degrees) | I-Q phase (degrees) |
|---|---|---|---|---|
| tt, 0 | 2.19364 | 0.461, 0.442, 0.422, 0.406 | -129.7, -132.2, -134.7, -136.7 | -90.1 to -90.4 |
| tt, 31 | 1.86045 | 0.618, 0.602 (trims 0, 1) | -93.4, -96.4 | -89.4, -89.5 |
| ss_hot, 0, code 127 | 2.11915 | 0.356, 0.342, 0.327, 0.314 | -113.7, -114.5, -115.4, -116.0 | -89.8 to -90.0 |
| ss_hot, 31 | 1.74941 | 0.437, 0.427, 0.415 (trims 0 to 2) | -87.5, -89.8, -92.1 | -89.5, -89.6 |
| ff_cold, 31 | 1.97591 | 0.694, 0.677, 0.659 (trims 0 to 2) | -103.9, -107.8, -111.8 | -89.7, -89.8 |
| ff_cold, 27 and 28 | 2.01038, 2.00049 | 0.665, 0.685 (trim 0) | -108.6, -108.7 | -89.8 |

Over the bands the phase now spans about 36 degrees at tt (-93 to -130), against about 250
degrees before, and every run held quadrature within 0.6 degree at every trim code. The tail
resonance sits below 2 f0 at every code, so the TI-TQ amplitude falls by 2 to 5 % a code and the
peak detector picks code 0 in every band run here. The trim moves the phase by only 1 to 4
degrees a code, so it cannot bracket the peak at any corner, and the lock window, not the trim,
covers the spread of the corners.

The rewritten tuning bench at ff_cold (commit 4c82790, every band from its own kick) chose trim
code 0 in all 32 bands, held all 32 in quadrature (-89.7 to -90.0 degrees) and read the phase of
TI-TQ against the drive, in its own frame, from -147.7 degrees in band 0 to -104.1 degrees in
band 31, a spread of 44 degrees over the bands against 269 degrees on the corner pass. At
ss_hot on the final core it chose code 0 in all 32 bands as well, held all 32 within 1.1 degrees
of quadrature and read -118.4 degrees in band 0 to -87.6 degrees in band 31 (31 degrees, against
154 on the corner pass).

## 5. Open

The lock points and their step a trim code were not measured, because the injection bench is
another bench's work. A fixed tail about a quarter smaller in area (CTF from 23 to 20 um on the first core
of this step) raised TI-TQ from 0.48 to 0.74 V at tt but lost quadrature at ss_hot in band 16
(-136 degrees), so the tail was left below 2 f0 with margin at ss_hot.
