# Behavioural loop: start-up transient before the warm start

## What failed

The first closed-loop run with the real logic through d_cosim was aimed at a 2 f0 phase error
of 120 degrees at the first pulse, and reached the first pulse with 166 degrees, close to the
injection's unstable point. The run still locked (locked at 0.82 us), but the initial error was
not the one set.

## Cause

At the operating point the dac_bridge outputs of the logic are low, so the DAC view's output
filter starts discharged and the band bits read zero. For the first 20 ns the core ran up to
8 MHz away from 20 fref while the filter charged through its 5 ns time constant, which moved
the phase by about 45 degrees of 2 f0 before injection started. The analog stand-in logic has
no such transient, because its codes are defined at the operating point.

## Fix

The loop deck sets an initial condition on vtune at the warm-start code (vdd dac/128), and the
bench prints the 2 f0 error measured at the first reference edge with inj_en high rather than
the intended one.
