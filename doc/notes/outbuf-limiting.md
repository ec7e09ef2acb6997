# sq_outbuf: limiting on the tail's swing

## 1. Design

sq_outbuf has two CML stages from one mirror. The first stage (M1, M2, 20 um, 400 ohm loads,
1.6 mA) is AC-coupled from TI and TQ as before and gives about 1 Vppd at a_p, a_n. The second
stage (M7, M8, 40 um, 110 ohm loads, 2.6 mA) is driven directly from a_p, a_n at about 1.48 V
and steers its whole tail current, so its output is the tail current times the load and hardly
moves with the input. The outbuf bench drives the buffer with 0.265 V a side (the tail's swing
at tt) and 1.2 times that at 4.0 GHz and prints the share of the 20 % step that reaches the
output (am_gain_pct, 0 for a perfect limiter).

The figures below are from the outbuf bench at commit 8deff22.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| swing at 0.15 V a side, 4.0 GHz (mVppd) | 574 | 672 | 480 |
| swing at 0.15 V a side, 4.2 GHz (mVppd) | 572 | 665 | 480 |
| swing at 0.265 V a side, 4.0 GHz (mVppd) | 613 | 772 | 495 |
| AM gain of a 20 % step | 2.1 % | 8.9 % | 0.9 % |
| supply current (mA) | 4.13 | 4.01 | 4.16 |

## 2. What failed

The first injection bench with sq_outbuf on TI-TQ (bench injection at af7d060, blocks at
8f98dd5, tt) read a tail amplitude step of 22.9 % at each pulse in steady lock and 21.0 % at
out_p - out_n. The amplitude part of the spur (-41.9 dBc) was 12 dB above the phase part
(-53.7 dBc). The tail swings about 1.06 Vppd across TI-TQ at tt, about 0.27 V a side, while
the outbuf bench drove only 0.15 V a side, where the buffer is linear. At the tail's swing the
single 20 um pair with 257 ohm loads still ran near its linear range, and a 20 % input step gave
16 % at the output (AM gain 80.5 %, outbuf bench at 78fb0af's parent).

A single stage with a 60 um pair on 110 ohm loads (commit 78fb0af) brought the AM gain to
30.9 % at tt, 46.2 % at ss_hot and 20.7 % at ff_cold in the outbuf bench. In the injection bench
at tt (blocks at 78fb0af) the output's amplitude step was still 14.7 % against 23.2 % on the
tail, and the amplitude part of the spur -42.0 dBc in the lock held on the detector null. One
pair cannot both load the tail lightly and switch fully on its swing, so a gain stage was put
ahead of the limiter.
