# Loop bench: KLU stalled on the whole IP

## What failed

The loop bench was switched to ngspice's KLU solver after a 15 ns free-running run of the whole
IP at tt ran its transient in 40 s with KLU against 50 s with the default solver. In the next
bench run the free-running run at band 17, code 69 had not finished after 14 minutes of CPU,
where the default solver took about 4 minutes, and the runs at ss_hot and ff_cold had used
more than 20 minutes each.

## Cause

Not found. The 15 ns trial covered only the kick and the first swing, and the stall came later
in the 50 ns run. The default solver shows no such stall on the same deck.

## Fix

The loop bench uses the default solver. A speed-up must be tried on a whole 50 ns run, not on
its opening. BSIM4 bypass (`.options bypass=1`) was also tried: it ran 30 % faster but moved f0
by 50 MHz, so it is not used either.
