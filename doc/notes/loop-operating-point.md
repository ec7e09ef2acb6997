# Loop bench: the whole transistor IP stops at its operating point

## What failed

With every block on transistors and the logic in d_cosim, the closed-loop run at tt (band 17,
code 74) spent 55 minutes of CPU in its transient operating point and then stopped with "Too
many analog/event-driven solution alternations" and "Transient solution failed". The adc_bridge
outputs of clk_logic, j0, j2 to j4, l2 and sense were reported as not converging. The swap stage
with the transistor div10 and quadrature flop failed the same way, while the stages up to the
transistor div2 ran through.

## Cause

clk_logic, the latched Johnson state, l2 and sense come from flops (the kit dfxtp_1 in the
reference buffer and div10, the CML flop of sq_quadflop) whose operating point is bistable. The
adc_bridge thresholds are both at vdd/2, so every Newton step that flips one of these nodes
re-evaluates the logic, and the dac_bridge outputs start at out_undef (vdd/2) until the logic
has run once, which moves the analog side again. XSPICE allows only a few such alternations at
the operating point.

## Fix

Not made yet, because a rerun of the whole loop takes about 90 minutes. The candidates, in
order: raise XSPICE's alternation limits (.options maxopalter and maxevtiter); give the input
bridges a hysteresis band (in_low 0.3 vdd, in_high 0.7 vdd) and the output bridges a defined
out_undef of 0; and, if the operating point still alternates, start the flops from set states
with .ic on their storage nodes.
