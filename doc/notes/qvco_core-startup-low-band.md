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

## 3. Open

More tail bias in the low bands (the b3 and b4 legs) or a larger tail coupling capacitor would
raise the gain, but both raise the swing and the frequency pulling in the upper bands. The
startup bench should also run band 31 once this is fixed.
