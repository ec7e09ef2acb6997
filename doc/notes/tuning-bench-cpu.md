# Tuning bench: CPU time a corner

## 1. What failed

The tuning bench took 25 to 27 minutes a corner in the clean-clone CI run at 2e8966b, against
the 10 minutes that the architecture budgets, and at ss_hot it printed no DAC figure where none
of its curve bands reached into 2.00-2.10 GHz.

## 2. Cause

A corner ran two band sweeps of 302 ns each (code 0 and code 127) and three DAC curves of
400 ns each (bands 0, 16 and 31), 1804 ns in all at the fixed 10 ps step. Only the curves of
bands that reach into the range enter the DAC figures, and at each corner at most one or two of
bands 0, 16 and 31 do (band 16 at tt, band 31 at ff_cold, none at ss_hot, where the range lies
between bands 2 and 11). The other curves were run and then discarded.

## 3. Fix

The curves are now chosen after the sweeps. A curve is run only for those of bands 0, 16 and 31
that reach into the range, and where none does, for the band nearest the middle of the range
(band 6 at ss_hot). That takes a corner from 1804 to 1004 ns of simulated time when one band
reaches the range.

The decks of the sweeps and of the curves that are still run are the same text as before,
because the deck, the windows and every measurement are unchanged, so the band figures
(fmin_ghz, fmax_ghz, overlap_mhz, swings, device voltages) and, at tt and ff_cold, the DAC figures
cannot move. Only the bands listed in the "band N" lines of the bench's print are fewer. No run of
the old and the new bench on the same core was made to show it.
The bench's own CPU figures with the cut are given in the table below (bench of this branch on
the core of commit 1823d98, since taken back, machine shared with other runs). The CI run at 2e8966b had taken 25 to 27 minutes a corner with three
curves.

| Corner | Curves run | cpu_s |
|---|---|---|
| tt | band 16 | 401 |
| ss_hot | band 6 | 380 |
| ff_cold | band 31 | 407 |
