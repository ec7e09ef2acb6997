# QVCO core: quadrature lost in the high bands at ss_hot

## 1. What failed

In the clean-clone CI run at 2e8966b the tuning bench at ss_hot stopped on its quadrature check,
with the runs of bands 16 to 23, 28 and 29 off quadrature, and the startup bench ended none of
the eight starts in band 31 in quadrature (16 of 24 in all). At ff_cold the lowest band reached
only 2.0045 GHz.

## 2. Cause

The low sweep of the tuning bench was repeated as a probe deck at ss_hot (the bench's deck,
code 0, core of 2e8966b). The phase of each band at the end of its window is given in the table
below in the order of the sweep. TI-TQ is the peak-to-peak tail swing over the same window.

| Bands (sweep order) | Phase (degrees) | Swing (Vppd) | TI-TQ (Vpp) |
|---|---|---|---|
| 0 to 8 | -88.5 to -91.7 | 1.20 to 1.72 | 0.79 to 0.98 |
| 24, 25, 27, 26, 30, 31, 29, 28 | -87.3, -85.4, -82.4, -78.1, -74.2, -70.8, -65.9, -57.8 | 0.63 to 0.81 | 0.06 to 0.25 |
| 20, 21, 23, 22, 18, 19, 17, 16 | 27.5, 28.8, 6.5, -10.0, 5.5, 27.6, 40.7, 62.3 | 0.77 to 1.16 | 0.16 to 0.76 |

The middle bands do not fail on their own. Quadrature is lost in bands 24 to 31, where the
tail oscillation dies away after the flip of b4, and the sweep carries that state through the
flip of b3 into bands 16 to 23, which are still turning towards the other sense when their
6 ns dwells end. Started alone from the kick (100 ns, code 0), band 31 at ss_hot ends at
-178.9 degrees with 1.01 Vppd and 0.21 Vpp on TI-TQ.

Band 31 started alone was then run with one change at a time. The results are given in the
table below (probes, ss_hot, code 0, 100 ns).

| Change | Phase (degrees) | Swing (Vppd) | Note |
|---|---|---|---|
| none | -178.9 | 1.01 | TI 0.765 V, ts 0.270 V |
| replica lift RRL from 30 to 45 um | 176.0 | 1.17 | ts 0.386 V, supply current unchanged |
| pair from 48 to 64 um | -174.8 | 0.98 | TI 0.823 V |
| leg on b4 from 3.6 to 7.2 um | -148.2 | 1.27 | |
| shared source doubled | -89.4 | 2.35 | supply 14.6 to 21.2 mA |
| tail trim code 0 | -173.7 | 1.12 | |
| tail trim code 2 | -88.8 | 1.16 | |
| tail trim code 3 | -88.9 | 1.18 | |

The stack has headroom enough, since a higher ts or a lower pair gate-source voltage does not
restore the mode. The tail resonance in band 31 sits above the cores' 2 f0 at ss_hot, where the
cores run at their lowest swing and the tail locks over the narrowest range. One or two more
trim units restore quadrature, and one fewer loses it. At tt the same band holds quadrature at
trim codes 1, 2 and 3 (-89.2, -89.8 and -90.2 degrees), and at ff_cold at code 2 (-90.0 degrees).

The tail also pulls the cores. Each trim unit lowers band 31 by about 6 MHz at tt (1.8885,
1.8822 and 1.8763 GHz at codes 1, 2 and 3), so any change of the tail's tuning in one band bit
moves the bands of that bit against the others.

## 3. Changes tried and taken back

The changes of commit 1823d98 (on top of 71a8c25) are given in the table below. Both commits
were reverted (70e5bd5, 487f62b), so the core on this branch is that of 2e8966b, because they
cost ff_cold the lock in bands 16 to 22, inside its range, and 6 of its 24 starts (section 5).

| Device | Before | After | Reason |
|---|---|---|---|
| CKA4, CKB4 (tail tracking bit 4) | MF = 16 | MF = 19 | tail about 1.7 trim units lower in bands 16 to 31 |
| MKS4, RKX4, RKY4 | 64 um, 3.75 um | 76 um, 3.16 um | scaled with the units |
| CIA4, CIB4, CQA4, CQB4 (core bank bit 4) | 5.3 um | 5.10 um | makes up for the tail's pull on bands 16 to 31 |
| CIA0..3, CIB0..3, CQA0..3, CQB0..3 | 5.3 um | 5.43 um | band 31 under 1.995 GHz at ff_cold |

The reset trim code stays at 1. Bit 3 of the tail bank was left alone, so that bands 0 to 15,
which hold the loop's presets at tt (band 14) and ss_hot (band 2), keep their tail tuning.

Two steps on the way did not work. The tail bit 4 change alone (commit 71a8c25) met every row
at ss_hot (worst run -76.0 degrees, band 28 at code 127), but at tt the tail pulled band 16 so
far down that bands 15 and 16 left a gap of 9.34 MHz (tuning bench, tt, commit 1bb519b). A
tracking unit enlarged by 12 % on every bit instead (uncommitted) left 12 of 64 runs off
quadrature at ss_hot, bands 16 to 23 after band 28 again. With the core's bit 4 at 5.14 um and
the lower bits at 5.38 um (uncommitted) the overlap of bands 15 and 16 at tt was 0.93 MHz.

## 4. Results

The tuning bench's figures at commit 1823d98 are given in the table below.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| fmin_ghz (band_low, at most 2.00) | 1.8868 | 1.7784 | 1.9925 |
| fmax_ghz (band_high, at least 2.10) | 2.2399 | 2.1395 | 2.4151 |
| overlap_mhz (band_overlap, at least 1) | 4.39 | 4.73 | -60.33 |
| off_quadrature_runs (of 64) | 0 | 0 | 0 |
| worst phase (degrees) | -98.4 (band 2, code 0) | -74.7 (band 28, code 127) | -109.6 (band 5, code 0) |
| swing_vppd, smallest to largest | 1.411 to 1.865 | 0.642 to 1.783 | 1.893 to 2.310 |
| vgs, vds, vgd largest (V) | 1.725, 1.556, 1.829 | 1.706, 1.431, 1.724 | 1.724, 1.582, 1.918 |
| DAC curve band, peak kHz per LSB | 16, 221.7 | 6, 210.0 | 31, 121.6 |
| cpu_s | 401 | 380 | 407 |

At ff_cold bands 16 to 22 and 1 to 6 read frequencies that jump by up to 79 MHz from one band to
the next and fine ranges of -52 to 62 MHz, although every run ends within 20 degrees of
quadrature, so the overlap there is not that of a working bank. At 2e8966b the same bench had
read an overlap of 1.84 MHz at ff_cold. Bands 23 to 31 at ff_cold step by
7.4 to 9.5 MHz with overlaps of 3.7 to 5.6 MHz. At tt bands 0 and 1 read out of order (band 1 at
code 0 at 2.2399 GHz, above code 127), outside the range. Bands 1 and 2 at tt had read
irregularly at commit 71a8c25 as well (fine ranges of 6.5 and -1.7 MHz).

At ss_hot the startup bench (commit 1823d98) ends 20 of 24 starts in quadrature, all eight in
bands 0 and 16 and four of eight in band 31, where the starts that put I and Q 45 degrees apart
(kicks 1, 3, 5 and 7) end at 4 or 175 degrees with 96 to 139 mVpp on TI-TQ. Before the change
none of the band 31 starts ended in quadrature. The core bench there reads core_swing
1.193 Vppd (qvco_core.toml, ss_hot, commit 1823d98).

The loop's presets move as given in the table below (probes of 100 ns from the kick with the
readers and the radio's load, core of 2e8966b and of commit 1823d98). At ff_cold 2.000 GHz now
lies higher in band 31 (code 127 reads 2.0051 GHz in the tuning bench).

| Corner, band, code | f0 before (GHz) | f0 after (GHz) |
|---|---|---|
| tt, 14, 33 | 2.05697 | 2.05202 |
| ss_hot, 2, 51 | 2.10346 | 2.10198 |
| ff_cold, 31, 89 | 2.00719 | 1.99500 |

At the tt preset the tank swing moves from 2.100 to 2.096 Vppd on core I and from 1.804 to
1.786 Vppd on core Q, and the 2 f0 common mode on each tank node from 0.304 to 0.300 V on core I
and from 0.290 to 0.288 V on core Q (amplitudes over the last 10 ns of the same probes).

## 5. Why they were taken back, and what is open

With the changes, bands 16 to 22 at ff_cold no longer lock. A probe of the sweep's second half at ff_cold (bands 8,
24 to 31, then 16 to 23, code 0, commit 1823d98) read bands 24 to 31 at -90.4 to -91.4 degrees
with 0.39 to 0.41 V of 2 f0 common mode on each tank node, but bands 16 to 22 at -92 to
-110 degrees, 2.08 to 2.19 GHz (up to 70 MHz from where the steps of bands 23 to 31 place
them) and only 0.14 to 0.27 V of 2 f0 common mode, with the frequency of a 3 ns window and that
of a 10 ns window apart by up to 45 MHz. The extra tail capacitance of bit 4 puts the tail resonance below the cores'
2 f0 there, so the cores run unlocked from the tail. Bands 24 to 31 need it at ss_hot, and
bands 16 to 23 held quadrature there in the probes once they no longer inherited the state of
band 28, so the extra units likely belong on a part of the tail bank switched by b3 and b4
together (bands 24 to 31 only), with the core's bank making up for the pull at the step from
band 23 to band 24. That was not tried. With bit 4 of the tail at 17 units instead of 19 (same
probe, uncommitted) bands 20 to 23 locked again (-90.3 to -91.0 degrees), but bands 16, 17 and
19 still read -94 to -99 degrees and band 17 sat above band 18, because the core's bit 4 at
5.10 um also lifts bands 16 to 31 against the tail.

The startup bench at ff_cold ended 18 of 24 starts in quadrature with the changes (6 of 8 in
band 0, 4 of 8 in band 16, 8 of 8 in band 31, commit 1823d98), where the same script on the core
of 2e8966b ends all 24 (run outside signoff with the ff_cold header, model check on). The failing
starts end at -96 to -107 degrees with their frequency differing from start to start (2.351 to
2.389 GHz in band 0), so the cores run unlocked from the tail there too. At tt every one of the
24 starts ends in quadrature with the changes, and the core bench reads core_swing 1.891 Vppd at
tt and 2.294 Vppd at ff_cold (commit 1823d98).

At ss_hot only bands 2 to 11 reach into 2.00-2.10 GHz, so the bands that lose quadrature there
(24 to 31) are never used at that corner, whereas bands 19 to 22 at ff_cold are. The tail
tuning needs to move down against the cores' 2 f0 in bands 24 to 31 at ss_hot and must not
move down in bands 16 to 22 (nor in band 0) at ff_cold, which one set of bank bits cannot give.

The pair's gate-source voltage in band 31 at ss_hot is still about 0.97 V (TI 0.744 V in the
sweep) against the 0.85 V budget, and bands 24 to 31 at ss_hot run at 0.6 to 0.8 Vppd in the
sweep, with their phase still drifting by about 1 degree a dwell. The cores' pull by the tail
(about 6 MHz a trim unit in band 31 at tt) means that a trim step of the logic also moves f0
by that much, more than the 1.5 MHz that the architecture assumes.

## 6. Third round: switching on b3 AND b4

The core of commit fdf527f adds one tail tracking unit that is switched in bands 24 to 31 only,
and moves two of bank bit 4's sixteen units in each core onto a switch that is open in bands 24
to 31. A NAND gate and an inverter of kit devices form a34 (b3 AND b4), and a second pair forms
g4 (b4 AND NOT b3) from b4 and the first NAND's output, so the core's ports are unchanged. The
devices are given in the table below.

| Device | Before | After | Reason |
|---|---|---|---|
| CKA5, CKB5, MKS5, RKX5, RKY5 | none | one tracking unit (4 um switch) on a34 | tail lower against 2 f0 in bands 24 to 31 |
| CIA4, CIB4, CQA4, CQB4 | MF = 16 | MF = 14 | two units moved onto g4 |
| MIS4, MQS4 | 480 um, nf = 96 | 420 um, nf = 84 | scaled with the units |
| CIA5, CIB5, CQA5, CQB5, MIS5, MQS5, RIX5, RIY5, RQX5, RQY5 | none | two bank units (60 um switch) on g4 | cores higher in bands 24 to 31, against the tail unit's pull |
| MGP1..6, MGN1..6 | none | two NAND gates and two inverters, 1 to 4 um | a34 and g4 from b3 and b4 |

Bands 0 to 23 keep the bank and tail bank of 2e8966b. In bands 24 to 31 the tail sits lower
and the cores higher, and both move the tail resonance down against the cores' 2 f0, which
ss_hot needs there. The cores follow the tail closely, so the tail unit on its own would lower
bands 24 to 31 at ff_cold by about 5 MHz, and the two core units lift them back.

### 6.1 Attempts

Each attempt was first run as a probe of the second half of the tuning sweep (band 8 from the
kick, then bands 24 to 31 and 16 to 23 in the bench's order and dwells) on the netlist of
d67ba95 with the change added, at ff_cold (code 0) and at ss_hot (code 127, where band 28 is
worst). The results are given in the table below. The step is band 23 less band 24 at ff_cold,
8.5 MHz on the unchanged core, where that pair overlaps by 3.6 MHz.

| Change | ff_cold band 24, 31 (GHz) | ff_cold step (MHz) | ff_cold phase, bands 24 to 31 (degrees) | ss_hot phase, bands 24 to 31 (degrees) | ss_hot phase, bands 16 to 23 (degrees) |
|---|---|---|---|---|---|
| none | 2.0650, 2.0034 | 8.5 | -89.9 to -90.1 | -57.8 to -87.3 (CI run at 7e17137, code 0) | 5.5 to 62.3 (same run) |
| three tail units on two series switches (b3, b4) | 2.0484, 1.9892 | 19.5 | -90.3 to -90.7 | -80.2 to -88.4 | -87.5 to -89.6 |
| three tail units on a34 | 2.0481, 1.9886 | 24.2 | -90.7 to -90.8 | not run | not run |
| three tail units on a34, four core units on NAND(b3, b4) | 2.0169, 2.0104 | 21.5 | -95.6 to -152.9 | -80.8 to -88.2 | -57.3 to 0.7 |
| as above, fixed tank CIF and CQF at 17.0 um | 2.0792, 1.9929 | -5.4 | -161.7 to 179.2 | not run | not run |
| three tail units on a34, four of bit 4's units on g4 | 2.0772, 2.0009 | -4.9 | -91.1 to -105.0 | -87.8 to -89.3 | -87.5 to -88.5 |
| two tail units on a34, three of bit 4's units on g4 | 2.0942, 2.0048 | -21.7 | -90.7 to -93.8 | -87.1 to -89.0 | -87.3 to -88.4 |
| one tail unit on a34, two of bit 4's units on g4 (fdf527f) | 2.0662, 2.0063 | 6.6 | -90.3 to -90.7 | -86.0 to -88.7 | -87.3 to -88.5 |

The series switches leave enough off-state capacitance on the tail to lower bands 16 to 23 at
ff_cold by 6 to 9 MHz, so the tail unit got a single switch driven by a gate. A core unit on
NAND(b3, b4) is closed in bands 0 to 23, and with its switch open it still keeps about half of
its pull (4.1 of 8.3 MHz a unit at ff_cold, 4.1 of 9.5 MHz at tt, probes of bands 16, 23 and 24
from the kick), so it lowers every band and cost ss_hot bands 16 to 23 their quadrature.
Shrinking the fixed tank to make up for it lifted the low bands at ff_cold until band 8 no
longer started in quadrature (-149.1 degrees at CIF 17.0 um). Taking units out of bit 4 in
bands 24 to 31 leaves bands 0 to 23 alone. The detuning that bands 24 to 31 can take differs
in sense between the corners: ss_hot needs the tail lower against the cores there, and ff_cold
loses the tail lock in bands 24 to 27 (frequencies out of order, phases to -105 degrees) with two
tail units and three core units or more. The smallest pair that holds ss_hot was kept.


### 6.2 Results

The tuning bench's figures at commit fdf527f are given in the table below, beside those of the
clean-clone CI run at 7e17137 (core of 2e8966b).

| Figure | tt, 7e17137 | tt, fdf527f | ss_hot, 7e17137 | ss_hot, fdf527f | ff_cold, 7e17137 | ff_cold, fdf527f |
|---|---|---|---|---|---|---|
| fmin_ghz (band_low, at most 2.00) | 1.8931 | 1.9009 | no value | 1.7905 | 2.0045 | 2.0077 |
| fmax_ghz (band_high, at least 2.10) | 2.2365 | 2.2356 | no value | 2.1380 | 2.3833 | 2.3848 |
| overlap_mhz (band_overlap, at least 1) | 2.40 | 3.04 | no value | 5.61 | 1.84 | 2.56 |
| off_quadrature_runs (of 64) | 0 | 0 | 20 | 0 | 0 | 0 |
| worst phase (degrees) | -99.9 | -102.2 (band 3, code 0) | | -74.5 (band 28, code 0) | | -105.9 (band 8, code 0) |
| swing_vppd, smallest to largest | | 1.419 to 1.854 | | 0.716 to 1.789 | | 1.835 to 2.341 |
| vgs, vds, vgd largest (V) | | 1.851, 1.847, 1.847 | | 1.762, 1.753, 1.760 | | 1.932, 1.941, 1.932 |
| bands_out_of_order | | 0 | | 1 | | 2 |
| cpu_s | | 454 | | 450 | | 471 |

The largest device voltages now belong to the new gates, whose inputs and outputs swing from
rail to rail, so at ff_cold (1.89 V) they reach 1.94 V with the ringing of the bit edges. The
band out of order at ss_hot is band 24, 5.5 MHz above band 23, outside the range at that
corner. At ff_cold bands 1 to 8 still read out of order, as they did before.

The startup bench (commit fdf527f) ends 24 of 24 starts in quadrature at tt, 20 of 24 at
ss_hot (all eight in bands 0 and 16, four of eight in band 31, none before) and 22 of 24 at
ff_cold (six of eight in band 0). The same script outside signoff with the ff_cold header ends
band 0's kicks 3 and 7 at -100.7 and -104.9 degrees (2.354 and 2.358 GHz), where the core of
d67ba95 ends all 24 starts within 0.4 degrees of quadrature and band 0's at 2.357 to 2.364 GHz.
Band 0 has only the open switches of the new units, so its tail lock at ff_cold was already
that close to its edge. The startup bench took 175, 161 and 194 s of CPU at tt, ss_hot and
ff_cold.

The loop's presets move as given in the table below (probes of 100 ns from the kick with the
readers and the radio's load).

| Corner, band, code | f0 at d67ba95 (GHz) | f0 at fdf527f (GHz) |
|---|---|---|
| tt, 14, 32 | 2.05682 | 2.05562 |
| ss_hot, 2, 51 | 2.10346 | 2.10195 |
| ff_cold, 31, 68 | 2.00597 | 2.00889 |

### 6.3 Band 31 at ff_cold

With fdf527f the lowest band at ff_cold reads 2.0077 GHz. Every bank unit was then scaled from
5.3 to 5.43 um and every tracking unit from 3.45 to 3.53 um (5 % in area, uncommitted), which
keeps band 0 and lowers band 31. A probe at 4 % (5.40 and 3.52 um) read band 31 at 1.9950 GHz at
ff_cold (code 0), 11.3 MHz below fdf527f in the same probe, and bands 24 to 31 at ss_hot at -84.4
to -88.9 degrees (code 0, fdf527f -85.8 to -89.0). The tuning bench at ss_hot then ended 16 of 64
runs off quadrature, bands 16 to 23 at both codes (-59.6 to 20.7 degrees) after band 28 at -70.8
degrees, so the change was taken back. The half-sweep probe does not carry the state of the
bench's first half, and it misses by about 10 degrees at band 28 (-85.8 in the probe, -74.5 in
the bench at fdf527f).

A uniform shift was tried next: the fixed tanks CIF1, CIF2, CQF1 and CQF2 from 17.6 to 17.95 um
and the fixed tail CTF1 and CTF2 from 23 to 23.5 um (uncommitted). A probe with 17.8 and 23.3 um
read band 31 at ff_cold 8.1 MHz below fdf527f (1.9937 against 2.0019 GHz, bands 30 and 31 from
the kick, code 0). At 17.95 and 23.5 um the tuning bench at ss_hot ended 16 of 64 runs off
quadrature, again bands 16 to 23 at both codes (-63.8 to 30.9 degrees) after band 28 at -72.1
degrees, with band 0 at code 127 reading 2.1118 GHz. That change was taken back as well.

### 6.4 Open

band_low at ff_cold stays missed (2.0077 GHz at fdf527f) after the unit scaling of 1823d98 and
the two attempts of section 6.3. Each way of lowering band 31 at ff_cold tried so far also
lowers bands 16 to 23 against the tail at ss_hot, whose state after band 28 decides whether
they hold quadrature in the sweep. At fdf527f band 28 at ss_hot still ends at -74.5 degrees,
4.5 degrees inside the bench's tolerance, so the ss_hot rows are met with little margin. Band 0
at ff_cold loses two of its eight starts, and band 31 at ss_hot four of eight, so the startup
bench's goal of every kick in quadrature at every corner is not met either.

With tests/faults/fault_bank_bit.patch applied to fdf527f, the tuning bench at ss_hot ends 41
of 64 runs off quadrature (bands 3, 8 to 11, 14 and 16 to 31), so band_overlap still has no
value at ss_hot under that fault. The doubled bit 3 moves the cores by eight units against a
tail bank that stays as it was, and the tail lock goes with it.
