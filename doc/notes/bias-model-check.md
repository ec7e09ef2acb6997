# sq_bias: start-up device on a rejected model bin

## 1. What failed

The sign-off's .spiceinit sets ng_nomodcheck, so ngspice does not check the BSIM parameters of
each bin. The bias bench (benches/blocks/bias.sp) was run outside signoff with the same header
and a .spiceinit without that line. At ss_hot it stopped with "Fatal: Pclm = -0.00102272 is not
positive" on xbias.xms1 (pshort_model.41), the start-up pull-up MS1 at W = 0.42 um, L = 20 um.
The core bench deck at ss_hot stopped on the same device. tt and ff_cold ran.

## 2. Fix

Every candidate of W = 0.42 to 0.84 um and L = 5 to 20 um that was tried passed the check at
ss_hot. Two of them, W = 0.5 um with L = 20 um and W = 0.42 um with L = 10 um, lost the bias
bench's supply sweep at ff_cold (93 % and 84 % change of the mirrored current, against 2.6 %),
where the sweep found a second operating point. MS1 is W = 0.5 um, L = 15 um, with under 1 uA
of pull-up as before. L above 20 um has no pfet model.

## 3. Check

With MS1 at W = 0.5 um, L = 15 um (commit c93cbf5), the decks below ran to the end with the
model check on and printed no fatal error.

| Deck | Corner | Result |
|---|---|---|
| bias bench | ss_hot, tt, ff_cold | clean; supply change 2.34, 2.42 and 2.62 % |
| core bench, band 31 (5 ns) | ss_hot | clean |
| dac bench (20 ns transient) | ss_hot | clean |

The bias bench through signoff at the same commit gives the same currents as before the change
(52.3, 49.4 and 49.8 uA on the vbp mirror at ss_hot, tt and ff_cold).
