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
and the decode. The loop bench's sweep runs then put the nulls on the stable zero at codes 33 and 36 at tt,
16 and 11 at ss_hot, and 63 and 61 at ff_cold (senses 1 and 0, clean-clone CI run at 60785b7), so at
ff_cold the range ends at the nulls.

### 7.6 Ladder on res_high_po

In the loop bench at tt the pulse run's operating point printed "out of range for ^" from the
voltage term of an res_xhigh_po ladder unit, and the sweep runs at ss_hot the same, so those runs
failed (clean-clone CI run at 9afd307, stopped before its end). That model raises a term of the
voltage across the unit to a power, which overflows while ngspice's first Newton iterations carry
huge node voltages. The ladder now uses res_high_po units of W = 0.35 um and L = 63.7 um, which
have no voltage term and the same 64.3 kohm as the old units at tt (DC probe of one unit of each),
and the pulse run of that deck then ran without the message. The table below gives the trim with
the new ladder (pulser bench at 60785b7). The pulse path is unchanged (width 77.43 ps, sink charge
0.23254 pC, centre 298.50 ps after refclk at tt).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| code 0, 32, 63, third period (ps) | 405.64, 447.07, 486.87 | 481.34, 530.23, 572.43 | 336.60, 375.85, 412.46 |
| range (ps) | 81.23 | 91.10 | 75.86 |
| smallest and largest step (ps) | 1.156, 1.326 | 1.235, 1.906 | 1.088, 1.250 |
| monotonic, extra sclk rises | yes, 0 | yes, 0 | yes, 0 |
| sclk high (ps) | 317.4 to 317.9 | 398.7 to 399.5 | 246.3 to 246.7 |
| trim current (mA) | 0.150 | 0.147 | 0.161 |

## 8. Third attempt, variant B

Variant B of the third attempt is on branch pulser-sd3b, in xschem/sq_pulser.sch at commit
7bb23eb (ae4d07a changes only two device comments). Its placement, monotonicity, sclk length and
vbp ripple meet their limits at all three corners. Its smallest steps, its largest step at ss_hot
and its effect on the pulse path and refclk do not, as section 8.4 lists. It was not landed, because it moves the pulse path.

### 8.1 Circuit

The ramp node rx falls from a start level vs, which rises with the code, through the threshold of
an lvt pfet M50 (W = 16 um, L = 0.35 um, nf = 4) with its source at vdd. M50 charges dt, which M40
precharges low from rb while refclk is low. dt drives M22 in the stack that pulls sb down, and sclk
follows through M25 and M26, whose sizes and load are unchanged. The ramp current is 300 uA from
six nfet units (M45) of a local mirror. The mirror's diode M48 takes one vbp unit (M47, L = 1 um,
W = 10 um) and is decoupled by a 10 by 10 um MIM. The ramp's load is a 4.4 by 4.4 um MIM.

M44, whose gate is refclk, connects rx to the mirror's drain md. md sits at vss between cycles, so
at the edge rx first drops by a share of vs that the capacitance of md sets. The drop is in
proportion to vs, so it scales the step and does not bend it. In the probe it brought code 0 about
60 ps earlier at tt than a switch at the mirror's source. M46, driven from dt through an inverter,
stops the current once dt trips. Two more inverters (M53 to M56) give se about 240 ps after dt at
tt. se ends sclk through M23 and M27 and turns on M42, which restores rx to vs until se rises again
after refclk falls. rx is released about 5 ns before the next edge, so before the current starts at
every code. A long pfet M43 defines rx at the operating point. M21 and M41 are dummies that keep
the old replica's gate area on rc and rb.

vs comes from an R-2R ladder of res_xhigh_po units (23 kohm), each leg driven by two inverters
from its bit, with RB (7.9 kohm) to vdd at the output. vs is about 0.75 vdd at code 0 and rises
7.1 mV a code at tt.

### 8.2 Trim figures

The pulser bench now runs every code from its own operating point for three reference cycles and
reads sclk's rise after refclk's rise in the first and third cycle. It counts codes with other than
one sclk rise a cycle, and prints the sclk high time, vbp's peak-to-peak and the pulser's supply
current in the third cycle. The table below gives the figures, from the pulser bench at 672ce31.
Signoff passes the tt and ss_hot runs. At ff_cold it marks the run as failed, because ngspice
reported four times that a power was out of range (a value near 1e154 to 1e216 raised to 2) during
the sweep, although every figure printed. The cause has not been traced. The same figures came from
7bb23eb at all three corners, where only the run length differs.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| code 0, first and steady cycle (ps) | 168.7, 167.5 | 214.1, 208.8 | 127.5, 127.3 |
| code 32, first and steady cycle (ps) | 201.6, 204.0 | 252.4, 251.8 | 155.4, 157.4 |
| code 63, first and steady cycle (ps) | 239.6, 244.5 | 295.1, 298.5 | 189.4, 193.1 |
| first less steady at codes 0, 32, 63 (ps) | 1.2, -2.3, -5.0 | 5.2, 0.6, -3.4 | 0.2, -2.0, -3.7 |
| code 0 limit, at most (ps) | 180 | 228 | 145 |
| code 63 limit, at least (ps) | 215 | 262 | 178 |
| range (ps) | 77.0 | 89.6 | 65.7 |
| smallest and largest step (ps) | 0.75, 1.44 | 0.71, 1.59 | 0.69, 1.30 |
| monotonic | yes | yes | yes |
| codes with an extra or missing sclk pulse | 0 | 0 | 0 |
| sclk high over the codes (ps) | 321 to 325 | 436 to 442 | 242 to 245 |
| vbp peak-to-peak (uV) | 70 | 169 | 72 |
| pulser supply, third cycle, code 0 (uA) | 233 | 244 | 255 |
| pulser supply, third cycle, code 63 (uA) | 178 | 187 | 186 |
| pulser supply, third cycle, largest over the codes (uA) | 257 | 263 | 284 |

The smallest steps fall where bits change (at tt 0.75 ps from code 31 to 32, 0.91 ps from 15 to
16, 1.05 ps from 47 to 48), so the higher bits weigh about 1.3 % less than binary against the
lower ones. Between those points the step grows with the code, from 1.07 ps at code 1 to 1.44 ps
at code 63 at tt. The pulser's supply current in the bench includes the pulse path. The trim's
own share was not separated, because main's pulser was not run with this bench.

### 8.3 Pulse path and reference path

The table below compares the pulser bench (third pulse) and the refbuf bench with main's netlist,
all run in this worktree (main at 8be1029, variant B at 7bb23eb).

| Figure | main, tt | variant B, tt | main, ss_hot | variant B, ss_hot | main, ff_cold | variant B, ff_cold |
|---|---|---|---|---|---|---|
| pulse width (ps) | 77.48 | 74.10 | 111.9 | 108.28 | 68.92 | 66.42 |
| sink charge (pC) | 0.2328 | 0.2186 | 0.3007 | 0.2857 | 0.2676 | 0.2537 |
| source over sink charge | 0.9907 | 0.9904 | 0.9931 | 0.9937 | 0.9858 | 0.9861 |
| source less sink centroid (ps) | 2.44 | 2.21 | 1.59 | 1.76 | 1.23 | 1.53 |
| refclk to pulse centre (ps) | 297.18 | 306.97 | 395.12 | 405.41 | 234.41 | 239.36 |
| sclk high, third pulse (ps) | 333.8 | 323.8 | 425.1 | 441.6 | 257.9 | 244.7 |

The refbuf bench at tt gave the following with variant B's pulser as its load, against main.

| Figure | main | variant B |
|---|---|---|
| delay at 1.71, 1.80, 1.89 V (ps) | 233.44, 226.05, 220.39 | 234.81, 227.36, 221.65 |
| supply slope (fs/mV) | -72.5 | -73.1 |
| supply current (mA) | 0.5649 | 0.5653 |

### 8.4 What is not met

The step leaves its 1.02 to 1.5 ps window at every corner. The bit transitions give 0.75 ps (tt),
0.71 ps (ss_hot) and 0.69 ps (ff_cold), the top codes reach 1.59 ps at ss_hot, and at ff_cold
most steps below code 23 lie under 1.02 ps. The transitions point to the ladder's leg
drivers and the R-2R ratio, and the growth with the code to the ramp's start region. Neither has
been traced.

The pulse moved. At tt the centre is 9.8 ps later, the width 3.4 ps shorter and the charge 6 %
lower. A probe with M44's gate tied to vss (main's pulser deck on the 7bb23eb netlist, not
committed) put the centre at 298.99 ps, the width at 73.77 ps and the charge at 0.2167 pC. The
3 um gate of M44 on refclk therefore gives about 8 ps of the centre's shift, because the bench
drives refclk from an inv_2. The width and charge follow the dummies M21 and M41, whose drains no
longer swing as the old replica's did while rc and rb switch. The same gate moves the refbuf
bench's delay by 1.3 ps. Moving the start from an inverter on rb to refclk was one of the changes
that brought code 0 from 352 to 165 ps at tt in the probe (section 8.5), so a start from rb or rc
is expected to put code 0 past its limit. That was not run on this circuit.

The trim's own current was not measured. vbp's ripple (170 uV at most) meets its limit. The
first-cycle and steady edges differ by up to 5.2 ps, so the start level keeps its place from
cycle to cycle.

### 8.5 How the probe reached this circuit

The first probe of this variant started the ramp from rb through an inverter and precharged dt
from a later stage. Code 0 landed at 352 ps at tt. The lvt pfet is weak near its threshold (a DC
probe of a W = 8 um, L = 0.35 um device at tt with 0.9 V across it gave 10.6 uA at a gate 0.4 V
below vdd, 58 uA at 0.6 V and 155 uA at 0.8 V), so dt reached mid-rail only about 0.45 V below
the code-0 start. Starting the ramp on refclk, precharging dt from rb, taking the three-high stack
down to two and placing the switch at the mirror's drain brought code 0 to 165 ps at tt (probe
decks under build/probe at 8be1029). A feedback nfet from dt onto rx, tried for a sharper trip,
lost sclk pulses and was dropped.
