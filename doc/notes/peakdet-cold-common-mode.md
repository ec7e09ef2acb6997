# sq_peakdet: no decision at ss, -40 C, 1.71 V

## What failed

The peakdet bench at ss, -40 C, 1.71 V (ss_cold) gave no decision in the crossing runs of
5607708 and again at ed012c0 (clear_ok 0, resolve_pct 100). At ed012c0 sq_bias starts there, and
the peak moves 0.497 mV per per cent of swing, close to the 0.48 mV of tt, so the rectifier
works. The comparator does not. During the evaluation both o1 and o2 stayed at 1.699 V, and
bigger never changed.

## Cause

The cleared hold is vm, the source of the replica follower MB2, and the held peak sits about
0.1 V above it. A probe of the bench at ss_cold on ed012c0 read vm at 0.383 V, vg at 1.282 V and
the two samples at 0.486 and 0.481 V. The input pair of the StrongARM (nfet_01v8_lvt, W = 2,
L = 0.5) then has under 0.5 V of gate-source voltage at -40 C and carries almost nothing in the
20 ns evaluation. vm cannot simply be raised, because MB2 and the rectifier followers are
nfet_01v8, whose 0.9 V of gate-source voltage at ss_cold already puts vg within 0.43 V of vdd,
and the 25 uA pfet source MB1 needs part of that.

## Fix

MB2, MRI and MRQ are nfet_01v8_lvt and RM is 30 um instead of 20 um. At ss_cold vm is then
0.556 V and vg 1.378 V, so MB2 runs at 0.82 V of gate-source voltage with its source 0.17 V
higher than before, and MB1 keeps 0.33 V. The samples sit at 0.64 V and the bench resolves 1 %.
The followers stay matched to their replica, so the cleared level still sits below any peak.

## Attempts

Each attempt is listed below with the run that judged it. Only the sq_peakdet netlist changed
between them.

| Attempt | Result at ss_cold | Run |
|---|---|---|
| Input pair at L = 0.15 | o1 and o2 stay at 1.699 V, bigger stuck high, resolve_pct 100 | peakdet, ss_cold, ed012c0 with that change |
| Low-threshold followers and replica, RM 30 um (5747aea) | clear_ok 1, resolve_pct 1, 0.529 mV per % | peakdet, ss_cold, ed012c0 with that change |
| Both of the above | bigger stuck high, resolve_pct 100 | peakdet, ss_cold, ed012c0 with that change |

## Results

The figures of the peakdet bench at the sign-off corners are given below, before (netlists of
ed012c0) and after (5747aea).

| Corner | Before | After | vm and vg before | vm and vg after |
|---|---|---|---|---|
| tt | clear 1, 1 %, 0.481 mV per % | clear 1, 1 %, 0.490 mV per % | 0.501 and 1.353 V | not probed |
| ss_hot | clear 1, 1 %, 0.475 mV per % | clear 1, 1 %, 0.479 mV per % | 0.548 and 1.404 V | 0.713 and 1.470 V |
| ff_cold | clear 1, 1 %, 0.500 mV per % | clear 1, 1 %, 0.492 mV per % | 0.440 and 1.272 V | not probed |

The "after" figures are from `signoff sim` at 5747aea, and the "before" figures and the levels
from the bench behind the sign-off header, with a few extra reads, on the netlists of ed012c0
and 5747aea. At ss_hot MB1 keeps 0.24 V under vg at 1.71 V, the least of any condition probed,
and the bench still resolves 1 % there. The crossings are given in doc/crossings.md.
