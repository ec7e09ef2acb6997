# Tuning bench: the DAC gain read high after the ladder was widened

## What failed

After the core's bias ladder was widened, the tuning bench at tt read a peak DAC gain of
252.4 kHz per LSB, over the 250 kHz that the detuning budget allows. With the narrow ladder it
had read 230.8 kHz.

## Cause

The gain run steps vtune through codes 0 to 127 in steps of 16 and takes each code's frequency
over the last half of its dwell, which was 6 ns. Each vtune step moves the varactor bias taps of
the ladder through the varactors, and the taps then settle back. The narrow ladder settled in
about 0.5 us, so it barely moved within a dwell. The wide ladder settles in tens of ns, so a
6 ns dwell read the frequency part of the way through that recovery.

## Fix

The dwell is 30 ns. The same bench with a 30 ns dwell at tt (commit f907e8b with only the dwell
changed) reads 246.0 kHz per LSB, with every other figure unchanged and 45 s more CPU.
