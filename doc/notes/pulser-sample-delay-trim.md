# Pulser sample-delay trim: first attempt, not landed

The transistor sq_pulser in the tree carries the trim's pins (sd[5:0] and vbp) but not the trim:
its sample clock still comes from the replica of the pulse path, and the code does not move it.
The first attempt at the trim, described below, is on branch pulser-sd at commit 94971b2 and
was not landed, because it fails the sample clock's own limits and pulls the cores at the codes
that the nulls need. A second attempt is recorded in the section that follows this note's last
when it has run.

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
