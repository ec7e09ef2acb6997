# QVCO core: tail current and tank swing

## 1. What failed

With the tail mirrored at 3 mA DC, the cores settled in quadrature with 4.3 to 4.5 mA a core and
2.5 to 2.9 Vppd. Lowering the DC current to 1.4 mA did not give 3 mA: below about 1.6 mA DC the
tail oscillation died away and both cores fell to antiphase with 0.5 to 0.7 Vppd.

## 2. Cause

The tail gates carry about 0.3 V of 2 f0 from the other tail, several times the overdrive, so
the tail devices conduct in pulses and their mean current rises 1.4 to 1.8 times over the DC
bias once the tail oscillates. The mode is bistable in the tail current. The tank parallel
resistance also falls from 513 ohm in band 0 to 316 ohm in band 31, so one current cannot hold
the swing inside 1.2 to 2.0 Vppd over the whole bank.

## 3. Fix and what is open

The tail DC bias is 75 uA into a diode of one 22.5th of a tail (1.7 mA DC, about 3 mA a core
running), and b3 and b4 each add 10 uA for the lower bands. At tt the tuning bench still reads
2.6 to 2.9 Vppd in the top bands and 0.7 Vppd in band 31 at vtune 0. The swing target is open.
