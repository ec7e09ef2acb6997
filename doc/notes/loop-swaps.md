# Loop closure: behavioural views swapped for transistors

## What was run

The loop was closed first on the behavioural views of every block with the logic in d_cosim
(benches/loop_behavioural.py and the loop bench with every block in LOOP_VIEWS): drift 1.68 ps,
locked 1, lost 0 at tt. The blocks were then swapped for their transistors cumulatively, in the
order below, with the QVCO, pulser, output buffer and peak detector kept behavioural. Those four
go last together because the behavioural QVCO counts every current into TI and TQ as injection,
so a transistor reader on the tail would read as a frequency shift. Each stage is the loop bench
(benches/loop.py) at tt with LOOP_VIEWS naming the blocks still behavioural, run in parallel
from the same netlists, one thread each. The whole transistor IP is the bench loop itself
(soar-quad, section 2).

| Stage | Block swapped in | Result at 1.6 us | CPU of the closed-loop run |
|---|---|---|---|
| 1 | sq_bias | 1.690 ps, locked 1, lost 0, DAC 64 to 63 | 12.4 min |
| 2 | sq_dac | 2.336 ps, locked 1, lost 0, DAC 64 to 63 | 16.4 min |
| 3 | sq_refbuf | 2.472 ps, locked 1, lost 0, DAC 64 to 63 | 29.0 min |
| 4 | sq_div2 | 2.469 ps, locked 1, lost 0, DAC 64 to 63 | 35.0 min |
| 5 | sq_div10 | ngspice stopped: timestep too small in the behavioural QVCO's output source |  |
| 6 | sq_quadflop | ngspice stopped at the operating point: too many analog and event-driven alternations |  |
| 7 | sq_bbd | not finished within the session |  |

## What failed

Stage 5 (the transistor div10 added) stopped at 182 ns with a timestep too small on the output
source of the behavioural QVCO (node qn). The cause was not found: the div10 does not load the
cores, and the stages before it ran through. The transistor loop does not use that view, so it
is not blocking, but the stage must be rerun with a smoother output source in the view.
Stage 6 (the transistor quadrature flop added, with the div10) stopped at its operating point
with too many analog and event-driven alternations, as the whole transistor loop did
(design note "Loop bench: the whole transistor IP stops at its operating point"). Stages still running when the session ended have no result
here and must be rerun.

Stage 7 pairs the transistor detector (141 ps aperture) with the behavioural pulser's 36 ps
sample delay, so it is expected to settle off the null. That is the reason the pulser and the
detector were placed together on transistors.

The starting error was not held at 90 degrees or more: stages 1 and 2 started 58 and 62 degrees
of 2 f0 from their lock points and stages 3 and 4 about 121 degrees, because the reference delay
is set for a lock point of zero. The bench prints the error it started with.
