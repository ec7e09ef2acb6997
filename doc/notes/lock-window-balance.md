# Lock window: locked asserted while the cores slipped

## What failed

In the probe settling run of the design note "Settling run: the transistor pulser's tail load
read as injection", the cores ran about 2.9 MHz from 20 fref and core I slipped about 14 ps
against the reference at every edge, yet the logic raised locked between 0.8 and 0.9 us and
held it to the end of the 1.2 us run, with lost at 0.

## Cause

The lock window in sq_lock passes when the DAC code stays within 3 LSB of its value at the
window start and the div20 count does not slip. A slip of 14 ps a reference cycle moves div20
by one core cycle in about 35 reference cycles, so the count needs about 700 reference cycles
before it is a whole div20 edge off, longer than the run. The tracking accumulator moves one
LSB every 16 updates when early is held, so over a warm-start window of 16 updates the code
stays inside the 3 LSB band. Nothing in the window looks at the early and late decisions.

## Fix

Not applied yet. The window must also count early against late and fail when their
difference over the window passes a set count, as the start-up and tracking plan asks, so that
a held early or late never reads locked. It is listed in signoff/pending (lock_window_balance)
and belongs with the logic bench, which needs a case where the cores slip.
