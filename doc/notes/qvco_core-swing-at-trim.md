# QVCO core: tank swing at the chosen trim

## 1. What failed

The core bench reads both cores in bands 0, 8, 16, 24 and 31 at the DAC's code 0 and code 127
outputs, each at the trim code whose TI-TQ amplitude at 2 f0 is largest. On the final core of
commit 893f546 the largest swing is over the 1.8 Vppd goal at every corner, and every run at tt
and ff_cold is over it. The figures of the core bench at commit e416443 are given below.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| smallest swing (Vppd) | 1.870 | 1.444 | 2.376 |
| largest swing (Vppd) | 2.261 | 2.062 | 2.506 |
| runs within 10 degrees of quadrature (of 10) | 10 | 10 | 10 |
| trim code chosen | 0 in every run | 0 in every run | 0 in every run |
| largest device voltage (V) | 1.807 | 1.801 | 1.898 |
| CPU (s) | 165 | 157 | 188 |

On the core of commit fdf527f the same bench (commit 51d6937) read 1.910 to 2.287 Vppd at tt,
1.226 to 2.121 Vppd at ss_hot and 2.409 to 2.627 Vppd at ff_cold, also with code 0 in every run.

## 2. Cause

The tail current is set by the bias current and not by the tank loss, so the swing follows the
tank's parallel resistance over the bands and the corners (design notes "QVCO core: tail current
and tank swing" and "QVCO core: bank centred for band_low and band_high together", section 5).
Core I runs 0.05 to 0.17 Vppd above core Q in every run.

The tail's amplitude at 2 f0 falls from code 0 to code 3 in all 30 runs, so the trim never
brackets a peak and the peak detector would always keep code 0. Whether the tail's best tuning
lies beyond code 0 has not been traced.

## 3. Attempts

The tail current was scaled through the width of MNB, the diode that mirrors the bias into the
tail's shared source, and the core bench was run on each scaled core at the three corners (core
bench at 9923b7c, netlists of a scratch copy that was not committed). The first attempt is that
of the note "QVCO core: bank centred for band_low and band_high together", section 5, made on
the core of b41971e with the tuning deck. The results are given in the table below.

| Attempt | Tail current | tt (Vppd) | ss_hot (Vppd) | ff_cold (Vppd) |
|---|---|---|---|---|
| none, core of 893f546 | 1.0 times | 1.870 to 2.261 | 1.444 to 2.062 | 2.376 to 2.506 |
| 1 (MPB and its legs, b41971e) | 0.85 times | 0.82 on the smaller core in bands 0 to 7 | | 2.10 to 2.22 in band 31 |
| 2 (MNB from 16 to 17.4 um) | 0.92 times | 1.687 to 2.207 | 1.292 to 1.952 | 2.179 to 2.338 |
| 3 (MNB from 16 to 22.2 um) | 0.72 times | 0.352 to 2.381 | 0.789 to 1.904 | 0.899 to 2.548 |

Every run of the three attempts stayed within 10 degrees of quadrature. Scaling the tail
current moves both ends of the range together until the smaller core collapses, and below
about 0.85 times one core of a pair falls to under 1 Vppd while the other keeps its swing.
With a tail current set by the bias, the ratio of the largest swing at ff_cold to the smallest
at ss_hot is 1.74 on the core of 893f546, against the 1.5 that 1.8 over 1.2 Vppd allows, so no
single scale of the tail current meets both ends. Meeting the goal needs a tail current set by
the swing itself (an amplitude loop from the peak detector), which the plan does not carry.

## 4. Result

The core of 893f546 is kept at 1.0 times. The 1.8 Vppd goal stays open with the figures of
section 1, and the 1.2 Vppd goal and the 1.0 Vppd limit are met at every corner.
