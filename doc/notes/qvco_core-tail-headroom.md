# QVCO core: tail stack headroom at ss_hot

## 1. What failed

At commit 8f98dd5 the tuning bench at ss_hot ended 64 of 64 band runs off quadrature, and the
core bench read 0.047 Vppd in band 31 (both at ss_hot). The shared tail source node ts sat at
0.19 V.

## 2. Cause

The tail gates were biased from a tap of a ladder across vdd (1.045 V at 1.71 V), while the pair
needed about 1.0 V of gate-source voltage at 125 C, so TI sat near 0.70 V and the tail sources
had almost nothing left. The shared source MTS (W = 512 um, L = 0.5 um) needed 0.34 V of
overdrive at ss_hot and was in triode at 0.28 V, so raising its mirror current did not raise the
core current (6.95 mA in band 31 with the band legs 40 % larger, scratch runs at ss_hot).

## 3. Fix

The tail gate voltage vgt now comes from a replica: MRT, one hundredth of a tail source at its
current density (W = 3 um, L = 0.3 um, about 30 uA from MPR on vbp), sits on RRL, which lifts its
source by about 0.3 V. The shared node then follows the replica, not the supply. The tail sources
were widened to W = 300 um, which keeps the 2 f0 loop gain with ts at 0.3 V, the pair to
W = 48 um, and MTS to W = 1024 um. In scratch runs of the core of commit c07d333 with the radio's
load (vtune 0.45 V, 100 ns) ts read 0.28 V at ss_hot in band 31, and 0.31 V at tt and 0.30 V at
ff_cold in band 0, and the core current in band 31 at ss_hot rose from 6.95 to 7.99 mA.

The remaining figures of the stack budget are given in the note "QVCO core: band coverage and
swing at ss_hot and ff_cold", section 4.
