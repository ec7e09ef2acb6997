# Loop bench: tank initial conditions gave no start

## What failed

The first transistor run of the loop bench set the tank nodes with `.ic` (core I at its
positive peak, core Q at its crossing) and searched the preset codes on 50 ns free-running
runs. Core I then swung 57 uV at 5 ns and grew to 2.0 Vppd only near 45 ns, and the frequency
moved from 2.019 to 2.051 GHz as the swing grew, so every preset measurement was taken on a
rising swing.

## Cause

Without `uic`, ngspice holds the `.ic` nodes only while it solves the operating point. The
centre-tapped coil is nearly a short at DC, so the tank differential collapses as soon as the
nodes are released, and the cores start from numerical noise.

## Fix

The bench kicks each tank with a short current pulse from a testbench source (12 mA for
80 ps), core Q a quarter of a period after core I, and measures the free-running frequency from
30 to 50 ns. After the kick the swing still settles over about 30 ns, so the window starts late.
