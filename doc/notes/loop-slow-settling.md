# Loop bench: slow settling traced to the core bias ladder

## 1. Result

The slow node of the closed-loop run at tt (band 17, code 75) is the bias ladder of
sq_qvco_core (XRL0 to XRL7 with CL0 to CL6), above all vbank, which feeds every bank switch
node. The ladder is 180 kohm from vdd to ground and carries about 8 pF of bank capacitors on
vbank, so its slowest mode lies at 0.5 to 0.6 us. The start of the cores lifts the ladder by
50 to 120 mV, and f0 follows vbank at about 26 MHz/V as the ladder recovers. Free running,
f0 fell 1.04 MHz between 100 ns and 585 ns and had 0.68 MHz still to go. The ladder has since
been widened (section 7).

## 2. Runs

Both runs are free-running decks of the whole transistor IP built from benches/loop.py
(common_deck and initial_conditions) with the header and cells of the loop bench folder at
tt, fref 102.5 MHz, band 17, code 75 and trim 1. Injection is off, the reference runs with the
loop's delay, the step is the bench's 10 ps trap step, and ngspice runs with one thread. The
codes are driven as the closed loop drives them, so the start matches the loop: 0 at the
operating point, band 16 and code 64 from 0.35 ns, band 17 and code 75 from 2.5 ns. Each block
takes its supply through its own 0 V source. Means, swing and f0 are taken over successive
windows of 20 core I cycles (9.76 ns).

The two runs are listed below. The decks are scratch/run1/probe.sp and scratch/run2/probe.sp
in the settle-probe work tree and are not committed.

| Run | Length | Ladder                               | CPU      |
|-----|--------|--------------------------------------|----------|
| 1   | 600 ns | as drawn                             | 33.5 min |
| 2   | 400 ns | each ladder resistor ten in parallel | 22.1 min |

## 3. Node drifts

The table gives the window means of run 1 at 100 ns and 585 ns, the time constant of a single
exponential fitted from 200 ns on, and the value at the end of run 2, where the ladder has
settled. Nodes not listed moved by less than 0.2 mV after 100 ns, apart from the inner nodes
of sq_refbuf, which follow its input coupling, and the sample nodes of sq_peakdet, which float
with pd_clear and pd_load low.

| Node or figure        | Operating point | 100 ns   | 585 ns   | Fitted tau | Settled (run 2) |
|-----------------------|-----------------|----------|----------|------------|-----------------|
| f0 of core I (MHz)    |                 | 2051.177 | 2050.142 | 524 ns     | 2049.458        |
| Swing of core I (Vppd)|                 | 1.661    | 1.689    | 281 ns     | 1.697           |
| vs4 (mV)              | 1360.0          | 1404.2   | 1374.4   | 372 ns     | 1360.0          |
| vgt, tail gate (mV)   | 1099.9          | 1166.1   | 1122.2   | 391 ns     | 1100.1          |
| vbank (mV)            | 699.9           | 767.1    | 727.1    | 580 ns     | 700.0           |
| xi1, off bank (mV)    | 699.9           | 767.6    | 727.4    | 580 ns     | 700.0           |
| vs0 (mV)              | 480.0           | 526.6    | 498.9    | 587 ns     | 480.0           |
| ti, tail node (mV)    | 829.7           | 899.8    | 907.6    | 401 ns     | 911.6           |
| ts, tail source (mV)  | 241.6           | 288.6    | 254.7    | 382 ns     | 237.7           |
| Core supply (mA)      | 4.61            | 6.322    | 6.210    | 486 ns     | 6.227 (a)       |
| vdd supply (mA)       | 11.37           | 13.199   | 13.089   | 480 ns     | 13.106 (a)      |
| vtune (mV)            | 0.0             | 1054.59  | 1054.74  |            | 1054.78         |
| Peak detector pkf (mV)| 592.6           | 660.7    | 662.6    | 174 ns     | 662.2           |
| sq_bbd vcm (mV)       | 1251.1          | 1254.9   | 1251.1   | 41 ns      | 1251.1          |
| sq_refbuf gp (mV)     | 1213.0          | 1246.3   | 1212.9   | 56 ns      | 1213.0          |

(a) Run 2 includes 90 uA more ladder current.

The reader inputs of sq_div2, sq_div10 and sq_quadflop moved by less than 0.2 mV, and sq_bias
by less than 0.01 mV. The reference buffer's input coupling (gp, gn, 53 ns) moved the refclk
delay from 185 ps at 50 ns to 225.9 ps, settled by 300 ns. It shifts the lock point early in
the run but plays no part after 300 ns.

## 4. Cause

The ladder nodes are set by resistors alone and return to their operating-point values, so no
DC current loads them. The start displaces them through capacitors. When the cores start, the
tail nodes ti and tq rise by 70 to 100 mV, which reaches vgt through CIC and CQC (1.2 pF each)
and vbank through the caps of the tail tracking bank and the trim bits. In the loop's start the
DAC also steps vtune from 0 V to 1.05 V in the first 20 ns, which lifts vs0 to vs4 through the
varactors (vs4 rose 118 mV by 10 ns). The recovery is slow because vbank sees about 43 kohm
of ladder and carries all the bank capacitors through the bank resistors. An RC model of the
ladder with its loads gives modes of 507 ns and 94 ns, with the slow one spread over the
whole ladder in the shape of the late drift of run 1. The model puts vs4, vgt and vs0 at 0.54,
0.83 and 0.70 of vbank, and run 1 moved them by 0.56, 0.86 and 0.70 of vbank from 300 ns on.

f0 tracks vbank. A fit of f0 against vbank after 100 ns gives 26 MHz/V with 2.8 kHz rms, and
run 2 gives the same slope. The likely path is the bank switches. A lower vbank reverse-biases
the off switches less and lowers the on resistance of the others, and both lower f0. The
varactor gate bias (vs0 to vs4) falls too, which alone would raise f0. The lower tail gate
drive cuts the core current by 0.11 mA, which is the fall in supply current seen in the closed
loop, while the swing grows by 2 %.

## 5. Check against the closed loop

A small-signal lock model with beta 0.085 per reference edge, fed with the free-running f0 of
run 1, the refclk delay of run 1 and the DAC codes of the closed loop, follows the closed-loop
phase after 300 ns within 3.9 ps rms (with a constant 0.31 MHz offset). With f0 held at its
settled value it misses by 19 ps rms. After the 20 ps reference step at 1.2 us the locked phase
recovers with a time constant of 107 ns, as beta predicts. The injection is therefore not weak,
and the 300 ns settling is the locked phase following f0 as the ladder recovers.

## 6. Proposed fix

The ladder impedance should be made ten times lower. Ten copies of each ladder resistor in
parallel keep the divider exact. Drawn at W = 3.5 um with the same lengths the ladder is
17.0 kohm, and the heads move vbank by -3.3 mV (about 0.09 MHz), so the lengths would need a
small retune. The ladder current rises from 10 uA to about 100 uA, which is 0.16 mW against the
36 mW limit. In run 2 f0 settled with a time constant of
57 ns to 2049.458 MHz, within 26 kHz by 250 ns, and the ladder was back at its divider values.
Twenty times lower gives about 29 ns by the RC model. A separate low-impedance source for vbank
would do the same at less current.

Two further points bear on the loop bench. The operating point of the loop deck comes from
ngspice's transient operating point, and it has vtune at 0 V although the deck sets
`.ic v(xip.vtune)=1.0547`, so the DAC starts from code 0. The preset search reads f0 over 30 to
50 ns, while the ladder is still lifted. At code 75 it read 2.050051 GHz, 0.59 MHz (about six
DAC codes) above the settled 2.049458 GHz.

## 7. Fix

The ladder resistors are drawn at W = 5.73 um instead of 0.35 um, each 0.32 um shorter, so the
ladder is about 10 kohm (17 times lower) and carries about 0.18 mA. The length offset follows
from the kit model at tt, where a resistor reads 72.5 ohm plus 55.3 ohm per um at 5.73 um and
959 ohm plus 972 ohm per um at 0.35 um, so the taps keep their divider ratios. The tuning bench
at tt (commit d00f656) gives the same band edges within 2.7 MHz and the same largest device
voltage within 2 mV.

In the loop bench's plain ten-cycle run at tt (commit d00f656) core I now settles in the ten
cycles, moving 0.3 ps in the last one, where before it moved 67 ps in ten cycles and was still
moving 4 ps a cycle. The lock point moved from 484.2 ps to about 468.9 ps after the edge, and
the search's free-running f0 fell by 0.24 MHz at band 17, code 64 and by 0.42 MHz at code 80,
as its 30 to 50 ns window no longer sees a lifted ladder. The search therefore ends at code 82,
in the flat part of the varactor's range, instead of code 75.

The full form at tt with the wide ladder (`make loop-full` at commit bc968fd, LOOP_PRESET="17 82")
started 110.2 degrees of 2 f0 from its lock point and locked with 0.416 ps of drift over the last
20 cycles before the step, against 4.013 ps with the narrow ladder. Its step response reads
0.489 of the step at the seventh stepped edge, with no drift under it.
