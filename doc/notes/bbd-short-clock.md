# sq_bbd: the short sample clock

## 1. Design

sq_bbd is unchanged in this round. The pulser now ends sclk after 0.26 to 0.43 ns (note "Pulser
charge balance and sample clock length"), so the comparators evaluate, and load the tanks, for
about 3 % of each reference period instead of half of it. Their SR latches hold the decision
after sclk falls. In the injection bench at tt and ff_cold (blocks at 6d14289) the decisions
read 1 ns after sclk rose gave a clean flip at every bisection step (flip_resolution_ps 0.32
and 0.30) and early_polarity_ok 1.

The pull of about 2.1 MHz while the comparators evaluate now lasts about 0.33 ns at tt, which
moves the cores by about 0.35 ps each reference period, 15 times less than with sclk high for
half the period. The clocked load change itself is unchanged (section 3).

## 2. What failed

The bbd bench's clocks were cut from 5 ns to 0.3 ns high, as the pulser gives them (commit
6d14289). At tt the bench stopped with "a measure failed in run 7 group 6" (ipq_lag_rise, the
seventh of ten bisection runs). The cause was not traced in this round, and the bench went back
to 5 ns clocks (commit 9d5c287). One candidate is a decision near the null that does not resolve
within 0.3 ns, so that the latch keeps the previous sample's decision.

## 3. Open

The detector's offset and skew (5.1 ps at 3 sigma from seven samples in the earlier round,
against 1.4 ps) and the clocked load change on the tanks (about 10 fF, 20.7 fF in reset against
about 31 fF evaluating, against 5 fF) were not worked on in this round. The script
benches/blocks/bbd_mismatch.py runs the bbd bench's own deck over seeded mismatch samples (seeds
1 to 7, one after another) and pools the pair nulls, but it was not run here.
