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

## 3. Fix

No fix is made in this step. The 1.8 Vppd goal is listed as open, and the 1.2 Vppd goal is met
at every corner.
