# Divide-by-2: latch loop gain and bias headroom

## What failed

The first sq_div2 at tt never divided. With a 0.6 V peak source on core I, both latches sat at
their balanced point (d2p and d2n within 30 mV of each other at 1.63 V) and a 300 uA kick on d2n
died out within 0.5 ns. Before that, the first bias stack had put vck at 1.73 V, which left the
50 uA pfet mirror of vbp with 70 mV across it. These runs were made outside signoff, without
the hsa compatibility mode that signoff sets for the kit, so their figures are a few per cent
off the bench's.

## Cause

The hold pair was W = 2 um at L = 0.15 um. With its source near 0.5 V the body effect raises
its threshold to 0.85 V, so at 170 uA it ran with a transconductance of 0.83 mS, a loop gain of
0.8 with the 1 kohm load. The first bias stack put a clock replica on top of a diode-connected
tail replica, two threshold drops of about 0.85 V each, which the 1.8 V supply cannot carry
under a pfet with a 1 V threshold.

## Fix

The sense pair is 5 um and the hold pair 8 um, which gives 2.6 mS at full tail current (loop
gain 2.6). The tail reference and the clock bias are two separate 50 uA branches, and the clock
bias is a replica clock device on a res_high_po of about 8 kohm, which puts vck near 1.28 V and
the tail nodes near 0.3 V.

Note that, in the same mode, nfet_01v8 at L = 0.15 um failed the model's parameter checks
(negative u0) at a total width of 6 um with nf 3 to 6 and at 7 um with nf 4 or 7, so those
geometries are avoided.
