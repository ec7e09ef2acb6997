# Divide-by-2: balanced start in a noiseless run

## What failed

In the first transient of sq_div2, the divider stayed at its balanced operating point for the
whole run although the clock pair was fully switched.

## Cause

With both latches balanced, every node is symmetric under the exchange of the two outputs, so
the clock alone never breaks the tie. A real circuit leaves that point on noise and mismatch,
but an ngspice transient has neither.

## Fix

The div2 and div10 benches kick d2n once with a 300 uA, 200 ps current pulse at 0.1 ns. Any deck
that starts sq_div2 from its operating point (the whole IP included) needs the same kick or an
initial condition on d2p and d2n.
