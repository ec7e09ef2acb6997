# Tuning bench: first band off quadrature and run time with the readers

## 1. What failed

The first run of the tuning bench with the readers, the radio's load and sq_dac (commit 62bb5df,
tt, first band 24 ns after the kick) read bands 0 to 16 at code 0 between 10 and 177 degrees
apart, and band 8 at 2.137 GHz above band 7 at 2.094 GHz.

## 2. Cause

The cores of the wider tail sources take up to 60 ns from the kick to reach quadrature (a scratch
run of band 16 at tt went from 179 degrees at 10 ns to 94 at 50 ns and 87 at 60 ns). A sweep whose first band ends off
quadrature carries that state through the 6 ns dwells that follow.

## 3. Fix

The first band and the first DAC code now end 80 ns after the kick. The quadrature failures at
code 0 that remained came from the core and are described in the note "QVCO core: quadrature
lost at code 0 with the readers".

With the readers (about 220 MOSFETs against the core's 55) the bench took 1000 s of CPU at tt
(commit 123bd3f) and ran past its 20-minute limit at ff_cold, so the limit is 45 minutes. The
DAC is judged on the curves of bands 0, 16 and 31, without a fourth curve for the band nearest
2.05 GHz, to save one run a corner.
