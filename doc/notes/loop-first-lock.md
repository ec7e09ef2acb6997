# Loop bench: first lock of the whole transistor IP

## 1. Result

With `.options noopalter=1` the closed-loop deck passed its operating point, and the whole
transistor IP locked at tt from a warm start at band 17, code 75 (loop/tt, `signoff sim` at
commit 09458ed). Drift over the last 20 cycles before the step was 4.013 ps, locked rose at
0.83 us, lost stayed 0, the DAC dithered between codes 74 and 75, and the supply power was
23.57 mW. The closed-loop run took 87.3 minutes of CPU and the bench 95 minutes in all.

## 2. Preset search

The first form of the side-by-side search took the DAC gain from codes 64 and 96 of the guessed
band (53.9 kHz a code) and asked for code 83, 0.3 MHz above the target. The varactor flattens
above about code 85, so a gain across the whole range is about half the gain near code 74
(about 100 kHz a code). The search now takes the gain from the two runs that bracket the
target, or the two nearest, and runs code 80 instead of 96 in its first round. It ends when
the nearest run is within one code's gain of the target or the neighbour code on the far side
has run. At tt it ran seven points in three rounds.

## 3. Starting error

The reference delay placed the first edge 135 degrees of 2 f0 from a lock point of zero. The
lock point itself came out where the block benches put it: 484.2 ps after the reference edge,
which is -3.6 ps modulo a 2 f0 period, against -3.8 ps from the reference buffer delay
(226.0 ps, refbuf/tt), the refclk to pulse-centre delay (303.3 ps, pulser/tt) and the stable
zero (45.3 ps, injection/tt). The kicked core, however, does not cross zero at the kick. Its
first crossing after the first edge came 438.7 ps after it, so the run started only
67.2 degrees from the lock point. The delay must be set from the kicked core's measured
crossing as well as the lock point. A trial with the edges 137 ps earlier (LOOP_LOCK_POINT_PS=-137, preset band 17, code 75
given, loop bench at tt) started 130.3 degrees from the lock point and locked, with a drift of
4.841 ps, locked 1, lost 0 and 23.578 mW. The larger start leaves more of the slow settling in
the last 20 cycles, so the bias ladder of the core must settle faster before the start is moved
(design note "Loop bench: slow settling traced to the core bias ladder").

## 4. Slow settling

The phase first moved 33 ps away from the lock point over 200 ns, then approached it with a
time constant of about 300 ns, where one pulse's beta of 0.085 would give about 120 ns. Over the
same time the supply current fell from 13.31 to 13.10 mA and the swing grew from 1.67 to
1.71 Vppd, so a node with a time constant near a microsecond moves the free-running frequency
and the locked phase follows it. The settling is still under way in the last 20 cycles before
the step, which is why the drift reads 4.013 ps and the step response reads above 1 of the
step. A probe of the free-running IP found the node in the core's bias ladder
(design note "Loop bench: slow settling traced to the core bias ladder").
