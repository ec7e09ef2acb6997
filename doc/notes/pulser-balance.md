# Pulser charge balance and sample clock length

## 1. Design

The sink on TI (M19) and the source on TQ (M20) are now the two ends of one loop through a
0.8 pF MIM store (CP1, 20 by 20 um). Between pulses M29 charges the top plate to vdd and M28
empties the bottom plate. During the pulse M20 connects the top plate to TQ and M19 connects TI
to the bottom plate, so one current flows out of TI, through the store and into TQ. Source and
sink charge and their centroids then differ only by the switches' own capacitance and the short
overlap of the refill switches at the edges. The refill switches are 2 um, which brings the
third pulse of a run within 4 % of the first at every corner. With 0.5 um the store did not
refill in one reference period, and the third pulse was 11 to 26 % short of the first.

sclk is ended inside the block. A chain of four inverters from rb (M40 to M47, the first three
at L = 0.3 um) gives sd, a copy of rb delayed by about 0.3 ns. sd gates M22, which was held on,
and a new pull-up M27 on sb, so the replica gate becomes a NAND of rc and sd. The rising edge of
sclk still passes the same gates as before, because sd is high when rc rises.

The figures below are from the pulser bench (third pulse of the run, signoff sim, schematic)
at commit 6d14289.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| sink charge (pC) | 0.235 | 0.298 | 0.267 |
| source over sink charge | 0.989 | 0.997 | 0.986 |
| source less sink centroid (ps) | 1.63 | 2.58 | 1.69 |
| pulse width, half height (ps) | 77.5 | 111.9 | 68.9 |
| sclk high (ps) | 334 | 425 | 258 |
| sclk 50 % to pulse centre (ps) | -110.8 | -147.0 | -86.1 |
| refclk 50 % to pulse centre (ps) | 302.2 | 392.5 | 231.3 |

The pulse is 112 ps wide at ss_hot, beyond the 80 ps of the block's target, as it was before
(103 ps).

## 2. What failed

With the separate switches of commit 8f98dd5 (and the sclk chain added), source over sink
charge was 1.002 at tt, but the source's centroid came 16.8 ps after the sink's (pulser bench).
Narrowing the pass gate M17, M18 from 8/16 to 3.5/7 um, the width inverter to L = 0.37 um and
M20 to 27 um gave 1.005 and 1.6 ps at tt, but 0.883 at ss_hot and 0.833 at ff_cold (pulser
bench, uncommitted working state on af7d060). The nfet sink and the pfet source are two
currents that depend on their own gate edges, mobilities and drain voltages, so they track over
neither process nor temperature, and the charge moved by up to 30 % with a 0.01 um change of
the width inverter's length. The series store was adopted instead. The pass gate was kept at 3.5/7 um and the width inverter M5, M6 at L = 0.37 um.

The first sclk chain used L = 1 um and kept sclk high for 1.57 ns at tt. L = 0.3 um gives
0.32 ns at tt and 0.41 ns at ss_hot.

## 3. For the loop

sclk now falls 0.26 to 0.43 ns after it rises, on every pulse, and no longer follows refclk's
falling edge. Its rising edge comes 110.8 ps before the pulse centre at tt, against 110.2 ps
with the separate switches of commit 8f98dd5 (pulser bench, first pulse). M22 and M23, the trim
of the sample instant, were widened from 4 to 4.7 um, which moves sclk 6.6 ps earlier and the
null offset 6.6 ps lower (towards holding the cores fast). The pulse centre is 302.2 ps after refclk at tt.
The placement of the null is given in the note "Injection spur".

## 4. Later change

The pulse path and the sample path now carry delays that scale differently with the corner, so
that the sample follows the detector's aperture (note "Detector null placed on the stable zero
at every corner"). The pulser bench at d7f7417 reads source over sink charge 0.988, 0.993 and
0.988, centroid gaps of 1.31, 1.78 and 2.55 ps and sclk high for 271, 359 and 202 ps (tt,
ss_hot, ff_cold). The pulse is 115 ps wide at ss_hot, still beyond the 80 ps of the target.
