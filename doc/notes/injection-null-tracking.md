# Detector null placed on the stable zero at every corner

## 1. Design

The detector's null is the pulse time at which the selected pair (I+Q when Q lags I, I-Q when
Q leads) crosses zero at the samplers' effective sample instant. That instant lies one aperture
after the rising edge of sclk, and the aperture of sq_bbd moves strongly with the corner, because
the comparators' integration and regeneration follow their devices and the tanks' swing. On the
new core the aperture is 94.0 ps at tt, 146.6 ps at ss_hot and 58.5 ps at ff_cold (injection
bench, pulser at d67ba95), a ratio of 1.56 and 0.62 against tt. The lead of sclk over the pulse
centre was set by gates of the same kind in both paths, and it moved only 1.27 and 0.76 times.
No single trim of M22 and M23 could serve all three corners (section 3).

The change of commit d7f7417 delayed the pulser's two paths by elements that scale differently
with the corner. The
pulse path takes rc through a long-channel inverter (M50, L = 0.8 um, with a short pull-up M51)
and a driver (M52, M53) into rcp, which feeds the pulse gate (M7, M10) and the width inverter
(M5, M6). The sample path takes rc through a res_high_po of 5.7 um (R1) into rcs, which feeds
the replica gate (M21, M24). At tt the two added delays are close to equal. At ss_hot the
long-channel stage slows by more than the gates and the resistor by less, so sclk leads the
pulse by more, and at ff_cold the opposite holds. The width inverter's length went from 0.37 to
0.38 um to keep the pulse width behind the sharper rcp edge, and the sd chain (M40 to M45) from
0.3 to 0.35 um to keep sclk high for at least 0.2 ns after its later start.

The pulser's ports are unchanged. Its timing against refclk, from the pulser bench, is listed
below for the blocks before (d67ba95) and after (d7f7417) the change.

| Figure (pulser bench) | tt | ss_hot | ff_cold |
|---|---|---|---|
| refclk 50 % to pulse centre, before (ps) | 302.2 | 392.5 | 231.3 |
| refclk 50 % to pulse centre, after (ps) | 413.8 | 539.6 | 309.0 |
| refclk 50 % to sclk rising, before (ps) | 191.5 | 245.5 | 145.2 |
| refclk 50 % to sclk rising, after (ps) | 306.9 | 383.4 | 238.2 |
| sclk 50 % to pulse centre, after (ps) | -106.9 | -156.2 | -70.7 |
| sclk high, after (ps) | 270.7 | 359.2 | 201.7 |
| pulse width at half height, after (ps) | 78.8 | 114.8 | 69.0 |
| sink charge, after (pC) | 0.242 | 0.311 | 0.263 |
| source over sink charge, after | 0.988 | 0.993 | 0.988 |
| source less sink centroid, after (ps) | 1.31 | 1.78 | 2.55 |

## 2. Results

Every injection run below holds the loop's preset band and DAC code at its corner (tt band 14
code 32, ss_hot band 2 code 51, ff_cold band 31 code 68) with vtune from a source at the voltage
that sq_dac gives at that code (0.22368, 0.45444 and 0.39702 V, operating point of sq_bias and
sq_dac in a scratch deck with the dac bench's corner header). sq_dac is not among the injection
bench's cells. The null offset is the null less the stable zero, both as core I's rising
crossing after the reference edge, so it is positive when the null holds the cores slow, and the
held detuning is beta times the offset times f0 fref, with the same sign.

| Figure (injection bench) | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| f0 free, clocked (GHz) | 2.06281, 2.06260 | 2.06281, 2.06261 | 2.11219, 2.11163 | 2.11219, 2.11165 | 2.00977, 2.00973 | 2.00977, 2.00974 |
| fref of the bench (MHz) | 103.1301 | 103.1304 | 105.5814 | 105.5824 | 100.4866 | 100.4870 |
| quadrature (degrees), Q leads I | 89.4, 0 | 89.4, 0 | 89.9, 0 | 89.9, 0 | 269.9, 1 | 269.9, 1 |
| charge (pC) | 0.227 | 0.230 | 0.298 | 0.312 | 0.247 | 0.247 |
| refclk edge to pulse centre (ps) | 379.3 | 482.2 | 468.7 | 620.0 | 302.6 | 387.3 |
| beta | 0.1032 | 0.1052 | 0.1080 | 0.1130 | 0.0793 | 0.0928 |
| lock range, beta fref / (4 pi) (MHz) | 0.847 | 0.863 | 0.907 | 0.949 | 0.634 | 0.742 |
| lock range, phase-transfer peak (MHz) | 1.115 | 1.158 | 1.004 | 0.985 | 0.908 | 0.909 |
| stable zero less TI-TQ peak (ps) | -11.88 | -15.59 | -26.50 | -22.95 | -13.80 | -13.17 |
| stable zero less TI-TQ peak (degrees of 2 f0) | -17.7 | -23.1 | -40.3 | -34.9 | -20.0 | -19.1 |
| sample aperture (ps) | 94.0 | 92.0 | 146.6 | 143.6 | 58.5 | 58.1 |
| sclk to pulse centre (ps) | -112.1 | -99.7 | -142.4 | -156.0 | -84.7 | -76.8 |
| null offset (ps) | -1.13 | 3.72 | 12.25 | 0.81 | -16.74 | -6.92 |
| held detuning (kHz) | -24.7 | 83.3 | 295.0 | 20.5 | -268.0 | -129.6 |
| early polarity, flip resolution (ps) | 1, 0.32 | 1, 0.32 | 1, 0.31 | 1, 0.31 | 1, 0.32 | 1, 0.32 |
| single-pulse disturbance (dBc) | -40.1 | -40.6 | -32.6 | -33.1 | -43.3 | -43.3 |
| zero lock: spur, phase, amplitude (dBc) | -50.1, -53.0, -60.1 | -49.0, -51.6, -60.2 | -37.3, -40.9, -46.0 | -37.7, -41.5, -45.9 | -54.9, -56.2, -67.6 | -56.4, -57.6, -67.5 |
| zero lock: pulse less TI-TQ peak (ps) | -10.79 | -16.39 | -26.02 | -21.06 | -14.21 | -12.92 |
| held lock: spur, phase, amplitude (dBc) | -48.9, -51.5, -60.2 | -52.9, -54.9, -59.7 | -37.5, -39.4, -44.8 | -37.8, -41.6, -45.8 | -41.2, -41.5, -70.1 | -47.4, -48.2, -68.5 |
| held lock: lower, upper sideband (dBc) | -48.9, -54.8 | -52.9, -54.7 | -37.5, -39.3 | -37.8, -46.0 | -41.2, -41.8 | -47.4, -49.0 |
| held lock: pulse less TI-TQ peak (ps, degrees) | -9.75, -14.5 | -19.79, -29.4 | -37.87, -57.6 | -21.84, -33.2 | 1.57, 2.3 | -6.12, -8.9 |
| held lock: null less held crossing (ps), drift (ps a period) | 0.88, -0.14 | -0.88, -0.24 | 0.95, 0.14 | 2.14, 0.19 | -1.90, -0.47 | -0.15, -0.34 |
| held lock: frequency error (kHz) | -34.5 | -86.6 | 39.4 | 72.0 | -161.1 | -100.3 |
| tail amplitude step, output step (%) | 13.77, 1.69 | 14.02, 1.64 | 25.66, 7.42 | 27.16, 7.55 | 8.59, 0.84 | 8.98, 0.77 |
| out_vppd (mV) | 693 | 693 | 818 | 818 | 589 | 589 |
| CPU (s) | 387.0 | 392.4 | 377.8 | 353.9 | 434.1 | 456.0 |

The runs were the injection bench through signoff sim at a305c92 (blocks of d67ba95) for
"before" and at d7f7417 for "after", each at one corner with one ngspice thread.

The tracking brought the spread of the null over the three corners from 29.0 to 10.6 ps. The
null offset is now +3.72 ps at tt (83.3 kHz, cores held slow) and +0.81 ps at ss_hot
(20.5 kHz), inside the 4 ps and 100 kHz of the detuning budget, but -6.92 ps at ff_cold
(-129.6 kHz, cores held fast), which misses both. A common shift of sclk cannot close the gap, because the spread
is more than twice the 4 ps allowed; the best common shift (1.1 ps later) gives about 108 kHz at
both tt and ff_cold. The pulse path's new delay moved the pulse by more at ff_cold in the
injection bench than the pulser bench had predicted, so the pulser bench's sclk-to-centre is only
a guide to within about 5 ps at that corner.

The held lock's spur at ss_hot is -37.8 dBc, with the pulse 21.8 ps before the TI-TQ peak and a
tail amplitude step of 27 %, which the output buffer passes as 7.6 %. With the null on the
stable zero the spur there is set by the stable zero's own distance from the peak (-23 ps), not
by the placement. At tt and ff_cold the held spur is -52.9 and -47.4 dBc.

## 3. Attempts

Attempt 1 kept the placement of d67ba95 (M22 and M23 at 4.7 um). It gave null offsets of
-1.13 ps at tt (-24.7 kHz, cores held fast), +12.25 ps at ss_hot (295.0 kHz, held slow) and
-16.74 ps at ff_cold (-268.0 kHz, held fast). The needed sclk lead was 111.0, 154.7 and
68.0 ps (tt, ss_hot, ff_cold) against 112.1, 142.4 and 84.7 ps, so a fixed trim would leave at
least 14.5 ps at ss_hot and ff_cold together.

Attempt 2 (scratch decks, not committed) compared stage types by their delay at ss_hot and
ff_cold against tt, each driving an inverter of 4/8 um. Short gates gave 1.31 and 0.77, a 5 um
res_high_po with 30 fF 1.23 and 0.80, an inverter with L = 1 um 1.50 and 0.70, a three-high
stack 1.54 and 0.67, and an inverter with a diode-connected device in its source 1.44 and 0.52.
The diode-connected stage left its output at about one threshold above ground at ss_hot, so the
next stage never turned off and the pulse collapsed to 0.07 pC, and it was dropped. A first
pulser with M50 at L = 1 um (pulser bench, uncommitted) gave sclk-to-centre figures that
predicted null offsets of -11.8, -21.0 and -14.9 ps (tt, ss_hot, ff_cold): the long channel's
junction and gate capacitance overshot ss_hot. L = 0.8 um and R1 at 5.7 um predicted 2.8, 3.1
and -1.4 ps from the pulser bench, with the null assumed to follow sclk one for one.

Attempt 3 is the committed pulser of d7f7417, with the injection figures of section 2: 3.72,
0.81 and -6.92 ps. ff_cold stays open. Narrowing M22 and M23 from 4.7 to 4.0 um (pulser bench,
scratch) delays sclk by 6.1, 8.5 and 6.2 ps (tt, ss_hot, ff_cold), so that trim cannot move
ff_cold alone. Closing it needs an element whose delay falls further at ff_cold without rising
further at ss_hot, such as a threshold-dependent stage that keeps full swing, or a replica of the
comparator's clock buffer and input pair in the pulse path, which would follow the aperture
itself.

## 4. What failed on the way

The pulser bench integrated the pulse over 0.7 ns from 0.1 ns before the refclk edge. With the
pulse centre 540 ps after refclk at ss_hot the window cut off the end of the pulse, and the
bench read 0.08 pC instead of 0.31 pC in a scratch run. The window is now 1.0 ns.

## 5. For the loop

The pulse centre now comes 112, 147 and 78 ps later after refclk (tt, ss_hot, ff_cold), and
sclk 115, 138 and 93 ps later. Any loop view or preset that holds the pulser's timing against
refclk (the refclk edge placement of the kick, pulse and settling runs, the fitted lock point)
must be taken again from the transistor pulser. The placement was made in the injection bench,
whose refclk comes from a kit inv_2 and whose detector outputs drive kit buffers. The loop bench
drives the pulser from sq_refbuf and the detector into the logic. Its ten-cycle runs at tt put
the null between 174 and 194 ps after the reference edge and the lock point at 194 to 205 ps,
a null offset of 0 to -31 ps that holds the cores fast (clean-clone CI run at 2e8966b, note
"Loop bench: the behavioural tanks without their 2 f0 common mode"), where this bench gave a null
offset of -1.13 ps with the same pulser.
That difference lies outside the pulser and must be found in the loop's decks.
The aperture belongs to sq_bbd, so any change to its input stage, clock buffer or chopping moves
the null, and the placement must be checked again with this bench at every corner.

## 6. Model check

The pulser bench's deck with the pulser of d7f7417 was run once at each corner with ngspice's
model check on (a scratch .spiceinit without ng_nomodcheck). Every run finished. The new
devices M50, M52 and R1 gave no message, and M51 and M53 gave only the A2 and Eta0 warnings at
ff_cold that every L = 0.15 um device of the kit gives there.

## 7. Taken back in the loop

The loop bench at ss_hot on corners-wip with this pulser (schematic of d7f7417, everything else
as at d67ba95) did not confirm the placement. The kick runs put the lock point at 9.9 and 7.6 ps
after the reference edge, but the plain ten-cycle run in sense 0 moved from 13.1 to 18.4 ps over
its ten measured cycles, still rising 0.4 to 0.5 ps a cycle, so it failed its 5 ps bound at
5.364 ps pk-pk. The detector read late on every edge of the stepped runs before the step, as it
had with the old pulser. The settling run of the same bench, started 4 codes above the tracked
code 51, held the code at 55 and 56 and slipped a core cycle about every 700 ns, with 118.8 ps of
drift over its last 20 cycles, where the old pulser had given 55 to 56 and 16.4 ps. The
schematic of sq_pulser was therefore returned to that of d67ba95. The injection bench keeps
its presets, and now drives vtune from the transistor sq_dac and loads the tanks with div2, the
quadrature flop and the peak detector, as sq_top does.
