# Loop: the warm start's acquire ran past the lock range

## What failed

In the settling run at tt (clean-clone CI run at 2e8966b) the warm start's acquire stepped the
DAC one LSB on every clk_logic cycle (fref/4, 39 ns). After the detector's decision turned, the
code went on four more codes in the old direction before the turned decision reached the
sequencer, and the acquire, which ends at the first reversal, handed over to tracking at 1/16
LSB an update ten codes (about 1.7 MHz) from the tracked code, outside the lock range of about
0.9 MHz. The core slipped and tracking could not bring it back within the run. A probe of the
behavioural view with its tank common mode, started at the lock point with code 33, ran the
code to 40 before it turned, where the lock needed one or two codes.

## Cause

A code step moves the locked phase over about 1/beta reference cycles (beta 0.11 to 0.13, so 8
to 9 cycles, two clk_logic cycles), and the decision then takes two clk_logic cycles through the
synchroniser. With an update on every cycle the sequencer is four updates behind the phase.

## Fix

The sequencer dwells three clk_logic cycles after each acquire update, so an update comes every
fourth cycle (156 ns), and ends the acquire without a step once any decision since the last
update went against the acquire direction, so that a decision that dithers in step with the
dwell cannot read as one direction. The tracking test checks four acquire updates in sixteen
cycles and the hand-over to tracking after a reversal.

## First update and run length

At ss_hot the settling run starts 4 codes below the tracked code, and the injection pulls the
phase past the detector's null within the first 100 ns. With the first update at the fourth
clk_logic edge, that update read a decision from before the pull-in and stepped the wrong way,
and the next decision ended the acquire one code further from the target (loop bench at ss_hot
on corners-wip at 6acdca7, probe of its settling deck with the detector's outputs written out).
The first acquire update now waits four more cycles, to the eighth edge. In the run that
followed (451d687) the code rose one code an update from 47 to 55 and the core crossing moved
from 390 ps to 307 ps, because the loop settles where the detector's null is, at a null
offset of about -24 ps from the view's lock point (core I's crossing after the edge), which
holds the cores fast, three codes above the tracked 51. The acquire was still
stepping at the 1.4 us reference step. A settling run of 2.0 us from the same start (the
view of that run, LOOP_FORM=settling) went from 47 to 56 and drifted 10.09 ps over the last 20
cycles before its step at 1.8 us, and one started 4 codes below at ff_cold went from 64 to 73
against a tracked 68 with 4.14 ps of drift, so a start below ends past the tracked code by
more than it started, while the loop's null stays off the lock point (pending row
loop_null_offset). One started 4 codes above at ss_hot stopped at 1.976 us with a timestep too
small on the B source that holds the trim pin t1 until the logic drives it. The settling run
stays at 1.6 us, starts above at tt and ss_hot and below at ff_cold, and the check of its
direction fails at ff_cold.

