# QVCO core: open switches near 1.95 V at ff_cold

## 1. What failed

The rewritten tuning bench (every band from its own kick) at ff_cold on commit 4c82790 read
vgs_max_v = 1.966 V and vgd_max_v = 1.945 V against the 1.95 V limit. A probe of band 28 at
ff_cold (trim code 0, code 0, 40 ns) named XMIS1 at 1.964 V from gate to source.

## 2. Cause

In band 28 bit 1 is open, so its gate sits at 0 V and its channel at voff, which was 1.18 V at
ff_cold. With the base tail current restored the tanks swing 2.4 to 2.5 Vppd at ff_cold, and the
open channel followed the tank to 0.78 V above voff.

## 3. Fix

The voff follower was narrowed from 8 to 2 um and its bleed widened from 1 to 4 um (about
25 uA), which lowers voff to 1.01 V at ff_cold, 0.90 V at tt and 0.80 V at ss_hot. The same probe
then reads 1.872 V at most (XMIS4, closed). Band 0 at code 127 at ss_hot, where every switch is
open, moved from 2.11915 to 2.11592 GHz with the smaller reverse bias, and the step from band 8
to band 24 at ss_hot dips to 1.21 Vppd and is back at 1.58 Vppd 16 ns later (probes, trim code 0).
