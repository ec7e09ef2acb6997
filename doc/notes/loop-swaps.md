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

## Reruns with the wide bias ladder

Stages 5 to 7 were run again at commit 771c62a, after the whole transistor loop's operating
point was fixed with `.options noopalter=1`, with the full form of the loop bench
(LOOP_FORM=full, LOOP_PRESET="16 64", LOOP_LOCK_POINT_PS=121.3 and LOOP_VIEWS naming the blocks
still behavioural). Stages 6 and 7 then passed the operating point and stopped at 240 and 250 ns
with a timestep too small on the branch current of the behavioural QVCO's output sources (qp
and qn), the failure of stage 5's first run. The view now drives its tanks through 10 ohm
(commit 6c9ba7a). Run again from that commit, stage 7 stopped at 250 ns with a timestep too small
on the behavioural pulser's sclk source, which drives the transistor detector's clock input
directly; the same 10 ohm at that output is the likely fix and has not been run.

| Stage | Block swapped in | Result of the rerun |
|---|---|---|
| 5 | sq_div10 | not ended when this note was written, after 82 minutes of CPU |
| 6 | sq_quadflop | not ended when this note was written, after 61 minutes of CPU |
| 7 | sq_bbd | stopped at 250 ns, timestep too small on the behavioural pulser's sclk source |

## Second chain, with the tail readers on unsensed taps

The chain was finished in another order once the behavioural QVCO gave the tail's readers
their own unsensed taps (tir, tqr) and took the transistor pulser's steady tail current out of
its injection (design note "Settling run: the transistor pulser's tail load read as
injection"). Stages 1 to 3 above stand. From stage 4 the QVCO and both dividers stay
behavioural until the settling run of the two-run form is reached, and the dividers and the
QVCO follow it. Each stage is the loop bench's settling form, 1.2 us with a +20 ps reference
step at 1.0 us, run as

    LOOP_FORM=settling LOOP_PRESET="17 82" LOOP_VIEWS="..." LOOP_CORE="..." \
      signoff sim signoff/soar_quad.toml loop --corner tt

in its own work tree, one thread each. LOOP_CORE holds the QVCO view's parameters fitted by the
two-run form at tt (band 17, code 82). The stages with the behavioural pulser take that
pulser's own charge (0.2 pC, kshape 1.23) and no steady tail current. The table gives the drift
over the last 20 cycles before the step, the flags at the end, the DAC code at the end (82 at
the start) and the share of the step followed at the seventh stepped edge. Every stage counted
20 core cycles in each reference cycle of the drift window.

| Stage | Block swapped in | Commit | Start error | Drift | Flags | DAC | Step | CPU |
|---|---|---|---|---|---|---|---|---|
| 4 | sq_quadflop | cb71d0a | 158.8 deg | 0.424 ps | locked 1, lost 0 | 83 | 0.517 | 14.5 min |
| 5 | sq_bbd | cb71d0a | 157.2 deg | 0.663 ps | locked 1, lost 0 | 81 | 0.558 | 22.0 min |
| 6 | sq_peakdet | cb71d0a | 157.2 deg | 0.663 ps | locked 1, lost 0 | 81 | 0.558 | 26.4 min |
| 7 | sq_outbuf | cb71d0a | 157.2 deg | 0.663 ps | locked 1, lost 0 | 81 | 0.558 | 24.7 min |
| 8 | sq_pulser (the settling run) | f04dd79 | 127.7 deg | 0.622 ps | locked 1, lost 0 | 83 | 0.456 | 20.0 min |
| 9 | sq_div2 | f04dd79 | 127.7 deg | 0.597 ps | locked 1, lost 0 | 83 | 0.457 | 21.0 min |
| 10 | sq_div10 | f04dd79 | 111.1 deg | 0.336 ps | locked 1, lost 0 | 83 | 0.441 | 32.5 min |

Stage 11, the QVCO on transistors, is the full form of the loop bench, which locked at bc968fd
(soar-quad, section 2). Stages 5 to 7 read the same figures to the last digit, because the
peak detector and the output buffer read the tail's unsensed taps and nothing that they drive
acts on the loop while it tracks. The settling runs of stages 8 to 10 settled 29 ps (stage 10
41 ps) from the lock point of the transistor ten-cycle runs, because the view's pulse was read
at 64 and 73 ns while the pulse's timing against the reference was still moving (signoff/pending,
loop_reference_settling). The bench now reads the pulse on the same edges as the lock point.
Stage 8 run again that way at commit c26cac8 started 151.3 degrees from its lock point and
locked with 0.741 ps of drift, locked 1, lost 0, DAC 82 to 83, 0.465 of the step, in 11.4
minutes on a quieter machine, settling 13 ps from the transistor lock point.

Stage 8 first ran in the bench's own two-run form at commit da5b099 with the view's steady-current fit taken through ddt,
whose lag at the 10 ps step left a fifth of the pulser's capacitive current in phase with the
tail. The view then ran about 1.4 MHz slow and the run did not lock (131 ps of drift, the cores
slipping 6.6 ps a reference cycle). Stage 9 at cb71d0a did the same (133 ps). The view now writes the tail's
slope out analytically.
