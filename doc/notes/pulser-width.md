# Pulser width and drive

The first pulser formed its width from three inverters after refclk and fed refclk straight to
the gate. With the kit inverter driving refclk in the pulser bench, refclk rose in about 100 ps,
longer than the width delay, so the gate never saw both inputs high and no charge was drawn. A
two-inverter input buffer (M31 to M34) now gives the gate and the width delay a sharp edge.

SKY130 gates at these loads take 35 to 50 ps, so a three-inverter width delay gave a window
of about 120 ps and a 100 ps current pulse. The width now comes from one inverter with
L = 0.35 um (M5, M6). The width is steep in that length: 0.30 um gave 59 ps and 0.08 pC,
0.35 um gives 68 ps and 0.16 pC, 0.40 um gave 84 ps and 0.19 pC. The NAND pull-up that ends
the pulse (M11) is 8 um wide, because a weak one stretched the pulse by 80 ps.
