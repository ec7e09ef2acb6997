# QVCO core: bank switches biased from their own bit

## 1. What failed

On the corner pass every bank switch had its drain and source on vs1, a ladder tap at 0.73 V
at ss_hot, so a closed switch saw only about 1 V of gate-source voltage. The 30 um core switch
conducted with 167 ohm and the 4 um tail switch with 1279 ohm at ss_hot, the tail bank's units
had a Q of 2 to 3, and each 29.7 fF bank unit kept 7.9 fF when open (capacitance ratio 1.38
against 1.46 planned).

## 2. Cause

A shared bias node cannot serve both states. A closed switch wants its channel near ground, and
an open one wants it high, so that its junctions stay reverse-biased over the whole tank swing.

## 3. Fix

Each bit drives a small inverter inside the core, and the drain and source of every switch of
that bit (both banks, the tail section and the tail trim) are tied to the inverter's output
(cb0 to cb4, ct0 and ct1) through the res_high_po resistors that held them before. The port list
of sq_qvco_core is unchanged. The inverters run between two rails of their own, which are given
in the table below from the operating point of the core in band 28 (model check on, no bin
rejected, final core).

| Rail | Made by | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| voff, bit off | 2 um nfet follower from vdd, 25 uA bleed from nbias | 0.90 V | 0.80 V | 1.01 V |
| von, bit on | divider of res_high_po, 0.5 kohm to vss | 0.20 V | 0.19 V | 0.21 V |

Neither rail is at a supply, because of the device voltage. An open channel swings up to 0.8 V
above voff with the tank while its gate sits at 0 V, so voff at vdd would put about 2.6 V across
the gate at ff_cold (note "QVCO core: open switches near 1.95 V at ff_cold"). A closed channel carries the tanks' 2 f0 common mode, 0.18 V peak at ff_cold,
and with von at ground the closed bit-4 switch saw 2.07 V from gate to channel (probe of the
tuning deck, ff_cold, band 16, first core of this step). Lifting von to about 0.2 V keeps every
device under 1.95 V and costs 0.2 V of the 1.7 to 1.9 V of drive. The note "QVCO core: von held
high after a band change" gives why von comes from a divider.

With the full drive the switches were cut to 16 um a bank unit, 8 um a tail unit and 4 um a trim
unit, all in 4 um fingers. The on-resistance from the operating point in band 31 (every bit set, commit 9ffc5d4, same
switches) is given in the table below. The tuning bench reads 1.7 to 108.0 ohm at ff_cold.

| Switch | tt | ss_hot | ff_cold |
|---|---|---|---|
| XMIS0, 16 um, one bank unit | 47 ohm | 74 ohm | 27 ohm |
| XMIS4, 256 um, sixteen units | 2.9 ohm | 4.6 ohm | 1.7 ohm |
| XMKS0, 8 um, tail bit 0 | 94 ohm | 149 ohm | 54 ohm |
| XMTT0, 4 um, trim bit 0 | 187 ohm | 298 ohm | 108 ohm |

The bank switch at ss_hot conducts with 74 ohm at about half the width that gave 167 ohm before.
