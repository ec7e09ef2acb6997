# sq_bbd: first-cut failures

## Slow sampling edge

The first cut drove the four clocked tails and the reset devices straight from sclk. A kit
inv_2 then gave a 10-90 % rise of about 200 ps, and the comparators resolved over a third of a
2.05 GHz period, so the decisions followed the input instead of sampling it. A two-stage
clock buffer (3/6 um, then 10/20 um) now presents about 9 um of gate to sclk. The edge at the
tails is about 60 ps, and the aperture delay from sclk to the effective sampling instant is
about 155 ps at tt, most of it in the kit inverter's slow output edge and the buffer.

## Dummy inputs on the I comparator

The I comparator first carried its two Q dummies as extra input devices on its own tail, with
their drains at vdd. At the I-Q crossings Q is near its peak, so the dummies took most of the
tail current, the I decision was late by more than a quarter period, and e_i was wrong. The Q
load is now a fourth comparator on qp and qn, a copy of the I comparator whose output is not
used.

## Input gates at a low common mode

With the input gates at 1.0 V, the 0.44 V swing per side at the gates turned the winning side's
input device off during regeneration, and the outputs stalled near 1 V. The gates now sit at
1.25 V.

## Kickback through the bench source

With a bare 300 ohm source, the comparators' kickback reached the shared ports and moved the
I-Q falling null by 0.7 ps. The bbd bench now puts a tank half (1.5 nH to vdd, 4 pF to ground,
resonant at 2.05 GHz) on every port, as the core's tank capacitance would.

## res_high_po value

The template's note of about 60 kohm for res_high_po W=0.35 L=10 is wrong for this kit. An
operating point run gives 10.9 kohm (3.9 kohm at L=3, 17.9 kohm at L=17), so about 1 kohm per
um plus 0.9 kohm of heads. The gate bias resistors were sized again to L=50 (51 kohm).

## Clock breakpoints in the bench

A run of the bbd bench at a 5 ps step limit stopped with "timestep too small" on the clock
source of the leading detector. The lagging and leading I comparators are equal without
mismatch, so their bisections placed the two clocks' edges a rounding error apart. The leading
detector's edges now come two input periods later, which keeps the sampling phase and
separates the breakpoints by about 1 ns.

## Sweep replaced by bisection

A uniform sweep with one edge per reference cycle took about 8 minutes for 16 steps of 1 ps per
crossing, and the I comparator's flip (about 15 ps later than the I-Q and I+Q flips) fell outside
a window that was centred on the others. The bench now places one edge per crossing in each
run, checks the signs at 40 ps before and after every crossing, and bisects each bracket eight
times, so every flip is found to 0.4 ps in ten runs of 75 ns.
