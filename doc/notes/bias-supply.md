# sq_bias: supply sensitivity of the first cut

The first cut took the vbp unit (pfet W=10 L=1 nf=2) and the vbn unit (nfet W=5 L=1) as the
beta-multiplier devices themselves. The bias bench at tt gave 3.5 % change of the mirrored
current over 1.71 to 1.89 V, and a core that dropped out near 1.65 V.

The cause is headroom. The pfet needs about 1.45 V of gate drive for 50 uA, so vbp sits near
0.35 V and the K = 4 device below it works with about 0.2 V across it. Its drain-induced
threshold shift moves the 70 mV across the resistor, and with it the current.

The core now runs at 25 uA a branch on its own long devices (pfet L=2, nfet L=4), with a cascode
on the K = 4 device held from vbn. The vbp and vbn units are diodes in separate output branches.
The bench gives 2.4 % at tt, most of it from the nfet that feeds the vbp diode, which has no room
for a cascode under vbp.
