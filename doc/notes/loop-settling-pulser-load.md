# Settling run: the transistor pulser's tail load read as injection

## What failed

The first settling run with the QVCO and the dividers behavioural and every other block on
transistors did not lock at tt. Core I moved about 14 ps later at every reference edge over the
whole 1.2 us, which is the cores running about 2.9 MHz away from 20 fref, far outside the
lock range, while the DAC stayed at codes 81 and 82. The run was a probe deck built from the
loop bench's own functions (band 17, code 82, the QVCO view with the first-cut injection
values, 19.4 minutes of CPU), and it is not committed.

## Cause

The behavioural QVCO takes every current into ti and tq as injection and turns it into a phase
step through sin(2 phi - theta_lock). The transistor pulser hangs its switch devices on both
tail nodes, so it also draws a steady current from the swinging tail. A short run of the
transistor pulser into the view (the bench's pulse run) fitted that current, between pulses,
as 16.1 fF and 2.7 uS against ti - tq. A reactive current at 2 f0 multiplied by the view's
sine leaves a constant term, and at the view's first-cut lock phase that term is a frequency
shift of about 3 MHz, the drift seen.

## Fix

The view now subtracts a fitted steady current (iidle + gidle v + cidle dv/dt of ti - tq) from
its injection current, and the loop bench fits those three values in its pulse run at each
corner. The output buffer and the peak detector read the tail through the view's unsensed taps
(tir, tqr), so their input capacitance never counts. The charge, shape and timing of the
pulse itself come from the same pulse run, as its 2 f0 content after the steady current has
been taken out.

The first form of the fix took the slope with ngspice's ddt on the view's tail sources. At the
10 ps step ddt lags, so a pulse run with the fit applied still read 142 uS in phase with the
tail (about a fifth of the 16 fF current), and the settling run at da5b099 ran about 1.4 MHz
slow and did not lock (131 ps of drift). The view now writes the slope of ti - tq out from its
own phase, and the same pulse run then left 0.6 uS and -0.17 fF.
