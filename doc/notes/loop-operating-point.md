# Loop bench: the whole transistor IP stops at its operating point

## What failed

With every block on transistors and the logic in d_cosim, the closed-loop run at tt (band 17,
code 74) spent 55 minutes of CPU in its transient operating point and then stopped with "Too
many analog/event-driven solution alternations" and "Transient solution failed". The adc_bridge
outputs of clk_logic, j0, j2 to j4, l2 and sense were reported as not converging. The swap stage
with the transistor div10 and quadrature flop failed the same way, while the stages up to the
transistor div2 ran through.

## Cause

Each alternation between the event-driven side and the analog side solves the analog operating
point again from the start, and the whole IP's analog operating point itself needs gmin
stepping, source stepping and a pseudo-transient (about 2.5 minutes each time). XSPICE's
alternations at the operating point are therefore what took 55 minutes, until their limit was
reached. The alternations come from flops (the kit dfxtp_1 in the reference buffer and div10,
the CML flop of sq_quadflop) whose operating point is bistable, read by adc bridges whose two
thresholds are both at vdd/2, while the dac_bridge outputs start at out_undef (vdd/2).

## Fix

The closed-loop deck of the loop bench sets `.options noopalter=1`, so the operating point is
solved without alternations between the event-driven and the analog side. In a trial deck it
passed its operating point and ran 4 ns in about 2 minutes, with the bridges as they are and
also with a hysteresis band (in_low 0.3 vdd, in_high 0.7 vdd) and out_undef of 0. Raising the
limits instead (maxopalter=100, maxevtiter=200) only repeated the slow operating point. The
flops start from whatever state the operating point left. The dividers' phase is arbitrary in
any case, and the logic is held in reset for the first 2 ns.
