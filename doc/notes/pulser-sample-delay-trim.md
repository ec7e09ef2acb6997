# Pulser sample-delay trim

The trim in the tree is the third attempt's rising-ramp variant (section 7, merged from branch
pulser-sd3a). It misses its placement, its step at ss_hot and the pulse path's centre, and it is
used by sampling half a core period later than the earlier attempts aimed for (section 7.5). The
first attempt (sections 1 to 5, branch pulser-sd at 94971b2) and the second (section 6, probe
decks only) were not landed. The third attempt's falling-ramp variant is in section 8.

## 1. Design

The sample clock is now made from a ramp rather than from a replica of the pulse path. Two vbp
units (MI, 100 uA) charge the ramp node rx through MSW once rb falls, and a 3.25 by 3.25 um MIM
(CR) is the ramp's load. While rb is high, MRS holds rx at a start level vs, which an R-2R
ladder of 100 kohm res_xhigh_po units sets from the inverted code as a share of vdd (6.9 mV a
code at 1.8 V, 0.44 V at code 0 and 0 V at code 63). A higher code starts the ramp lower, so
the low-threshold NAND of rx and sd (MNX, an nfet_01v8_lvt) trips later and the old sclk inverter
M25, M26 rises later. The step is therefore the ladder's share of vdd times the MIM over the
bias current. sd now comes from rc through the old replica devices M21 and M24 and four
inverters, and ends sclk.

MSW and MRS have the gate area on rb that M40 and M41 had, and M21 and M24 keep their gates on
rc, so that the pulse path sees the same gate load as before.

## 2. Trim figures

The figures below are from the pulser bench at commit 94971b2 (signoff sim, schematic), which
runs each code once from its own operating point and reads the first sclk edge after refclk.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| sclk after refclk, code 0 (ps) | 210.0 | 280.9 | 152.7 |
| sclk after refclk, code 32 (ps) | 250.6 | 332.4 | 185.1 |
| sclk after refclk, code 63 (ps) | 295.5 | 385.2 | 219.9 |
| range (ps) | 85.5 | 104.4 | 67.2 |
| smallest and largest step (ps) | 1.215, 1.623 | 1.527, 1.871 | 0.924, 1.337 |
| monotonic | yes | yes | yes |
| sclk high over the codes (ps) | 265 to 430 | 306 to 524 | 245 to 358 |
| code-32 edge, first pulse less third pulse (ps) | 10.1 | 14.5 | 6.2 |

The sclk edge of the replica path that this replaces came 191.5, 245.5 and 145.2 ps after
refclk at tt, ss_hot and ff_cold (pulser bench at ee9f6b3, third pulse; ss_hot and ff_cold run
on that commit's netlist with this bench's corner headers).

## 3. Pulse path and reference path

The table below compares the pulser and refbuf benches at tt before (ee9f6b3) and after
(94971b2).

| Figure | before | after |
|---|---|---|
| pulse width (ps) | 77.48 | 75.08 |
| sink charge (pC) | 0.2328 | 0.2225 |
| source over sink charge | 0.9907 | 0.9907 |
| source less sink centroid (ps) | 2.44 | 2.41 |
| refclk to pulse centre (ps) | 297.18 | 300.97 |
| sclk high, third pulse (ps) | 333.8 | 388.1 |
| refbuf delay at 1.71, 1.80, 1.89 V (ps) | 233.44, 226.05, 220.39 | 233.44, 226.05, 220.39 |
| refbuf supply slope (fs/mV) | -72.5 | -72.5 |
| refbuf supply current (mA) | 0.5649 | 0.5649 |

## 4. What failed

The step leaves its 1.02 to 1.5 ps window at every corner (pulser bench at 94971b2: up to 1.62 ps
at tt, 1.53 to 1.87 ps at ss_hot, down to 0.92 ps at ff_cold). MRS releases rx when rb falls to
the start level plus a threshold, so a lower start also releases later, and that part of the
step follows rb's edge rate instead of the bias current and the MIM. It also bends the curve,
because rb's edge slows near the bottom. The fix is to release rx before MSW starts the ramp at
every code, for example with MSW's turn-on held below the lowest release level. It has not been
done.

Code 32 lands 59.1 ps (tt), 86.9 ps (ss_hot) and 39.9 ps (ff_cold) after the replica path's
edge instead of about 8 ps, and code 0 already lands 18.5, 35.4 and 7.5 ps after it, so nulls
that sat 1 to 18 ps after that edge fall below the trim's range at tt and ss_hot. The ramp, its
threshold and the sclk driver need about 160 ps after rb at code 0, and the linear part of the
ramp starts about 0.3 V below the NAND's threshold.

The pulse path moved although the gate area on rb is unchanged (width 77.48 to 75.08 ps, charge
0.2328 to 0.2225 pC, centre 297.18 to 300.97 ps after refclk at tt; 111.9 to 109.1 ps and 395.1
to 399.3 ps at ss_hot). The new devices on rb and rc load them differently from the old replica
(a wider MSW channel and its moving source and drain, and M21, M24 now one inverter). This has
not been mended.

sclk stays high for 524 ps at code 0 at ss_hot, over the 0.5 ns limit. With M42 to M45 at
L = 0.15 um it fell to 484 ps, but the last codes then stepped by up to 3.5 ps, because sd fell
during their sclk (pulser bench on an uncommitted change of 94971b2), so L = 0.2 um was kept.

## 5. Why it was not landed

The loop bench at tt on branch loop-null at 65e0f16 swept the whole transistor IP through the
detector's null at code 8: core I's crossing ran from 231.7 to 270.3 ps after the edge, about
2 ps a cycle, instead of settling near the kick runs' lock point at 213.3 ps, and every call was
early. The same sweep at code 32 (566ebcd) settled at 222 ps. A deck of the bias, the
reference path, the pulser and the detector's clock load at tt (the loop bench's sample-delay
deck with the code changed) showed why: at code 8 sclk is high for 1.85 ns of each reference
period, at code 48 for 0.36 ns, so at low codes the detector's comparators load the tanks for a
fifth of the period and pull the cores. The ramp's start level at low codes lies close to the
NAND's threshold while sd is high. The same deck showed 8 mV pk-pk of ripple on the shared vbp,
which the cores' tail mirrors also take. The nulls at tt need codes 0 to 4 of this circuit and
those at ss_hot lie below code 0, so the trim could not serve the loop at either corner.

## 6. Second attempt

The second attempt (branch pulser-sd2, design note there, section 5) ran only in probe decks
beside the unchanged pulse path and reached no design for the schematic. Its ramp fell from
refclk itself, with a local mirror off vbp and the start level released before the current was
steered into the ramp node at every code. The range then spread 58.9 to 69.9 ps over the corners
(mean step 0.93 to 1.11 ps, codes 0, 32 and 63 only, first three cycles) against 67.2 to 104.4 ps
before, and vbp moved at most 37 uV. It failed on placement: code 0 landed 56 ps after the
replica edge at tt, because the inverter that reads the ramp reaches mid-rail only at 0.56 V and
slews slowly. sclk also fired a second time after refclk fell at codes 0 and 32, the start level
sagged 33 to 46 mV in steady state (which also explains the first attempt's 10 ps between its
first and third edges), and sclk stayed high 508 ps at ss_hot. The trim needs a detector that
trips within about 0.1 V of the code-0 level and switches in a few tens of ps, a NAND held off
while refclk is low, and a start level that does not sag.

## 7. Third attempt, variant A

### 7.1 Design

The third attempt with a rising ramp is on branch pulser-sd3a. The ramp node rx is held at the
code's start level vs by MRS while rb is high, and MRS lets go as rb falls. The ramp current is
switched at the source of the current mirror MPR by MTS1, whose gate d1b falls two gates after
rb (M40, M41 and MD1), so that rx is always released before the current starts and the start
does not depend on vs. MPR is four times a local diode MPD, which takes one vbp unit through MU
and the nfet pair MND, MNM, so vbp carries only the DC load of MU. The ramp load is a 2.5 by
2.5 um MIM beside the gate of MNX and the drain of MPR. The start level comes from the first
attempt's R-2R ladder of res_xhigh_po with 50 kohm legs, divided by RC to 2/7 of vdd, about 8 mV a
code, with the code inverted so that a higher code starts lower and trips later.

The trip is read by a precharged node. sb is precharged by MPC and discharged by the wide
low-threshold MNX, whose gate is rx, through the footer MNF. The evaluate window ev is the NOR of
d1b and qd, so sb is precharged while refclk is low. The latch q is set by MQS as sb falls and
cleared while refclk is low. qq (the NAND of sb and q inverted) turns MTS2 off as soon as sb falls and
keeps it off for the rest of the cycle, so the ramp stops just after the trip. qd follows q and
closes the window, so that MPC ends sclk, and ev stays low until the next rising edge, so sclk
rises once a cycle. The sclk driver M25, M26 and its load are as before.

The old replica NAND (M21 to M24, M27) stays on rc with its gates held as sd held them at the
rising edge, and its output carries a copy of the sclk driver (MDL1, MDL2). Without them the
pulse was 2.34 ps shorter and its charge 4.3 % lower at tt (pulser bench at e9abdf7). M40 and M41
at L = 0.15 um together with MRS take about the gate area that M40 and M41 took on rb before.

### 7.2 Trim figures

The table below gives the trim at the three corners from the pulser bench at 92eba28 (signoff
sim, schematic). The bench sweeps all 64 codes in one run, three reference periods a code, and
reads each code in its third period (steady state) and in its first, with a 5 ps step limit.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| code 0, first and third period (ps) | 407.49, 405.78 | 489.71, 482.65 | 338.87, 336.62 |
| code 32, first and third period (ps) | 447.16, 447.21 | 530.80, 530.89 | 375.83, 375.89 |
| code 63, first and third period (ps) | 487.13, 487.17 | 572.89, 572.96 | 412.81, 412.83 |
| first less third period at codes 0, 32, 63 (ps) | 1.70, -0.05, -0.04 | 7.06, -0.09, -0.06 | 2.25, -0.06, -0.03 |
| range, code 0 to 63 (ps) | 81.39 | 90.31 | 76.22 |
| smallest and largest step (ps) | 1.174, 1.329 | 1.239, 1.867 | 1.114, 1.242 |
| monotonic | yes | yes | yes |
| sclk high over the codes (ps) | 317.4 to 317.8 | 398.7 to 399.5 | 246.3 to 246.7 |
| sclk rises beyond one a period | 0 | 0 | 0 |
| vbp peak to peak (mV) | 0.0002 | 0.0003 | 0.0002 |
| trim current (mA) | 0.150 | 0.147 | 0.161 |
| limit on code 0, on code 63 (ps) | 180, 215 | 228, 262 | 145, 178 |

Delays are from the refclk rise to the sclk rise. Code 0 follows code 32 in the sweep, so its
first period includes the ladder's settling from code 32. The trim current is the average over
the sweep of the vbp unit, the local diode's leg, the ramp and the ladder's bit drivers, and it
leaves out the switching current of the trim's logic.

### 7.3 Pulse path and reference path

The pulse figures at tt are compared below with main's netlist run in this worktree (pulser bench
at 8be1029).

| Figure | main, 8be1029 | 92eba28 |
|---|---|---|
| pulse width (ps) | 77.48 | 77.44 |
| sink charge (pC) | 0.23278 | 0.23254 |
| source over sink charge | 0.99068 | 0.99068 |
| source less sink centroid (ps) | 2.44 | 2.43 |
| refclk to pulse centre (ps) | 297.18 | 298.50 |

At ss_hot the pulse centre moved from 395.12 to 396.66 ps and at ff_cold from 234.41 to 235.49
ps, with the width within 0.02 ps at both (pulser bench at 8be1029 and 92eba28).

The refbuf bench at tt, whose deck carries the pulser, gave delays of 233.44, 226.05 and 220.39 ps
at 1.71, 1.80 and 1.89 V, a supply slope of -72.5 fs/mV and 0.5649 mA (refbuf bench at e9abdf7),
the same as before the trim.

### 7.4 What is not met

The placement is not met at any corner. Code 0 lands 405.8, 482.7 and 336.6 ps after refclk at
tt, ss_hot and ff_cold against limits of 180, 228 and 145 ps, so every null lies below the trim's
range. A node probe of the committed netlist at tt and code 32 (at 92eba28, with main's bench
header) shows where the time goes, counted from the refclk rise: rb falls at 48.5 ps, d1 rises at
99.7 ps, d1b falls at 144.4 ps, ev rises at 230.3 ps, sb falls at 403.4 ps and sclk rises at
447.5 ps. The start is slow because M40 and M41 must stay within the old gate area on rb, and the
ramp then climbs from the start level (0.26 V at code 32) to a trip near 1 V. MNX needs that much
gate drive to pull sb, which carries the sclk driver's gates, within a few tens of ps, and the
start level at code 0 (0.51 V at tt) already sits near the threshold of MNX, so it cannot simply
be raised.
A design that meets the placement needs the current started within about 50 ps of refclk and a
detector that trips within about 0.1 V of the code-0 level.

The largest step at ss_hot is 1.867 ps, above the 1.5 ps limit, while the mean step there is
1.43 ps. An earlier sizing with about 0.75 mA through MPR at L = 0.25 um spread the mean step
from 0.76 ps (ff_cold) to 1.97 ps (ss_hot) (probes of uncommitted sizes, codes 0, 32 and 63),
which points to MPR leaving saturation near the trip at ss_hot; this was not checked directly. At
about 0.2 mA through MPR at L = 0.5 um the mean step spreads from 1.21 to 1.43 ps (table above).
The codes that carry the large steps at ss_hot have not been looked at.

The pulse centre moved 1.32 ps at tt, against 0.5 ps allowed. Width, charge, charge ratio and
centroid difference are within the limits. A probe at tt with M40 and M41 restored to their old
sizes (L = 0.3 um, with the old load on d1) and MRS taken off rb put the centre at 297.11 ps, so
the shift comes from the new gate load on rb. MRS needs a gate that falls before d1b, and none was
found in the time that loads rb as before. Without the old NAND on rc the width had fallen to
75.14 ps and the charge to 0.2228 pC (pulser bench at e9abdf7), the same loss as the first
attempt's.

What was not run: the loop bench, the injection bench and the model check with this pulser, and
the refbuf bench at ss_hot and ff_cold. The trim sweep runs with a 5 ps step limit, and its
code-32 edge agreed with a 1 ps run to 0.12 ps (probe at tt on 794e7c2).

### 7.5 Sampling half a core period later

The logic's early decode is the inverse of e_i XOR the pair comparator (I-Q or I+Q), then XOR the
polarity. Half a core period after the crossing that the earlier attempts aimed for, I, I-Q and
I+Q have all changed sign, so the decode gives the same call for the same phase error, and the
detector aligns the same crossing. The 2 f0 common mode on the tank nodes does not change sign
there, so the null's offset from the sample instant differs, which the null trim takes up. With
the nulls measured near 198 to 205 ps after refclk at tt by the loop bench on the replica edge, and
half a core period of 244 ps at 2.05 GHz, the nulls fall about 442 to 449 ps after refclk, near
code 30 of this trim at tt. At ss_hot (nulls near 247 ps) and ff_cold (near 163 ps) the same sum
gives codes near 6 and 58, and half a core period moves by about 6 ps over the 2.00 to 2.10 GHz
range, so the nulls may sit near the trim's ends there. This is worked out from the figures above
and the decode; the loop bench's sweeps measure it.
