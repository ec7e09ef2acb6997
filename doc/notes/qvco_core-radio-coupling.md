# QVCO core: unequal core swings from the radio's I-Q coupling

## 1. What failed

With the wider tail sources of the note "QVCO core: tail stack headroom at ss_hot", the two cores
settled in quadrature but at unequal swings. In band 0 at tt (scratch run of the core with the
radio's load, 75 fF a side and 10 fF from ip to qp, 150 ns) core I read 2.33 Vppd and core Q
1.16 Vppd, and the gap grew with the run. The first core bench of the new core (commit c07d333,
tt) read 0.785 Vppd on core Q in band 0, still falling at the end of the run.

## 2. Cause

The same run without the 10 fF between ip and qp (its 75 fF moved to ground) read 1.656 and
1.654 Vppd. The coupling capacitor carries current in quadrature with each tank, which adds to
one core's drive and takes from the other's. The tail pair modulates each core's current at
2 f0 nearly fully, so the phase of that modulation against each core sets how much fundamental
current the core gets, and the small phase shift from the coupling moves it apart for the two
cores. The effect was largest where the core current was lowest (band 0, 4.6 mA) and at the
trim codes that put the tail resonance below 2 f0; trim code 0 (resonance highest) gave
1.96 and 1.75 Vppd in band 0 at tt.

## 3. Fix and what is open

The base current of the shared source was raised (MPB from W = 15.4 um to 20 um) and the band
legs reduced, so band 0 runs at about 5.9 mA and band 31 at the same 7.7 mA as before. In
scratch runs (band 0, 100 ns) the swings became 2.26 and 1.82 Vppd at tt and 2.41 and 2.15 Vppd
at ff_cold. The core bench at commit 2d0ba82 then read its smallest swing at 1.874 Vppd (tt),
1.352 Vppd (ss_hot) and 2.324 Vppd (ff_cold).

The imbalance is reduced, not removed. Two other cures were tried in scratch runs and dropped:
an amplitude loop that sensed the tank peaks and lowered the shared current (the weaker core
collapsed to 0.4 to 0.6 Vppd at ff_cold once the current fell below 4.5 mA), and a smaller fixed
tail capacitance with a larger tracking bank (band 0 improved, band 31 at ss_hot fell into
antiphase). A core whose amplitude does not depend on the phase of the tail modulation, or a
tail trim chosen per band for the peak 2 f0 swing as the logic does, is the next step.
