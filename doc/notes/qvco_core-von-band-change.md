# QVCO core: von held high after a band change

## 1. What failed

The first rail for the closed channels (von) was a diode-connected nfet (W = 8 um) fed 5 uA from
vbp, with 35 um of res_high_po beside it to set about 0.2 V. The tuning bench run outside signoff
on that core (commit b41971e, ss_hot) stopped on its smallest swing, 0.195 Vppd. Bands 24 to 31
of its low sweep read 0.2 to 0.86 Vppd, while the startup bench on the same core ended every start
of band 31 at ss_hot in quadrature at 1.24 to 1.31 Vppd.

## 2. Cause

A probe of the step from band 8 to band 24 at ss_hot (tuning deck, trim code 1, step at 50 ns)
showed the tank swing falling from 1.65 to 0.37 Vppd over 16 ns and the tail's 2 f0 from 0.69 to
0.05 V. When b4 sets, the channels of sixteen units a core and eight tail units, about 6 pF in
all, discharge from voff into von. The diode clamped von at 0.63 V, and below its threshold only
the resistor was left to pull the channels down, so von was still at 0.63 V 30 ns later and the
closed switches had only about 1.1 V of gate drive, as on the corner pass.

## 3. Fix

von now comes from a divider of res_high_po with 0.5 kohm to vss (about 0.35 mA from vdd), and
the complements of b3 and b4 have wider inverters. The same probe then dips to 0.68 Vppd at
ss_hot and is back at 1.37 Vppd 20 ns after the step, with von at 0.31 V at most (4 ns means). At tt it dips
to 1.34 Vppd and recovers in about 8 ns. The divider adds about 0.6 mW.
