# QVCO core: in-phase starts in the lowest band

## 1. What failed

The startup bench holds all eight starts in quadrature in band 16 at tt. The same script run
with band 31 (b0..b4 all set, trim code 1, DAC code 64, tt) ended four of eight starts in phase
or in antiphase after 100 ns, with 41 mVpp across TI-TQ against 500 mVpp in the quadrature
starts. The four failing starts are those whose tank offsets put I and Q at 45 degrees to each
other (equal or opposite offsets on both cores).

## 2. Cause

In band 31 the tank parallel resistance is lowest (about 320 ohm, AC analysis at tt) and the cores run at 0.9 to
1.1 Vppd, so the tail gets little second-harmonic drive and the cross-coupled tail pair, with
2.1 mA of DC bias, does not lift the differential 2 f0 loop gain far enough above one to leave
the symmetric modes within the run.

## 3. Fix

The tail pair now shares one current source (the note "QVCO core: running current set by the tail oscillation"), so its 2 f0 gain no
longer depends on how hard the tails are pumped, and the current rises with the band through the
legs on b2, b3 and b4. The startup bench runs bands 0, 16 and 31. At tt every one of the 24
starts ends in quadrature after 100 ns (phase within 0.3 degree of 90, both senses occur), with
1.65 to 1.69 Vppd on both cores and 813 to 885 mVpp across TI-TQ. Band 31 at ss_hot still fails
(the note "QVCO core: band coverage and swing at ss_hot and ff_cold").
