# QVCO core: slow settling after a start

## 1. What failed

After the start-up kick, f0 drifted by 4 to 5 MHz over 60 ns and the swing by 20 %, so a 25 ns
tuning run read a frequency several MHz away from the settled value.

## 2. Cause

The AC-coupled nodes recover their DC level through their bias resistors. The tail gate feed
(43 kohm into 1.7 pF, 75 ns) moved the tail current while the tail DC level changed with the
swing. The off-state bank nodes of bit 4 (105 kohm into 0.7 pF) were pumped below vbank by the
tank swing.

## 3. Fix

The tail gate feed is about 2 kohm, which still costs nothing at 2 f0 beside the 1.2 pF coupling
capacitor. The bank node resistors are halved for each bit (300 um long for bit 0), and vbank is
raised to 0.7 V so the off-state nodes stay above ground. The tuning bench runs 22 ns at code 0
and 15 ns more at code 127, and measures over the last 5 ns of each. A residual drift of about
2 MHz over the next 30 ns remains in band 0.
