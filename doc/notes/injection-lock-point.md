# Injection lock point against the detector nulls

The injection bench sweeps one charge pulse from sq_pulser over a core period of the free-running
QVCO and reads the delay of core I one reference period later against a run without the pulse.
The stable zero is where that delay crosses zero upwards against pulse time. All runs below are
at tt with a 10 ps trap step, band code 20, vtune 1.2 V and trim code 1. The QVCO core changed
between the runs, so each line names its own core frequency.

The offsets below are from the pulse centre at the stable zero to the nearest zero crossing of
each signal (negative when the crossing comes first).

| Run | Sense | Charge | f0 | I | Q | I-Q | I+Q | TI-TQ |
|---|---|---|---|---|---|---|---|---|
| bench, first pulser | Q leads I | 0.15 pC | 2.0358 GHz | -44.0 ps | +78.8 ps | +18.1 ps | -104.8 ps | -40.6 ps |
| bench, drawn pulser | Q lags I | 0.23 pC | 2.0351 GHz | -64.3 ps | +60.7 ps | +117.8 ps | +2.3 ps | +55.7 ps |
| scratch, drawn pulser | Q lags I | 0.23 pC | 2.0274 GHz | -77.6 ps | +36.9 ps | +85.7 ps | -6.4 ps | +31.9 ps |
| scratch, kick mirrored | Q leads I | 0.23 pC | 2.0273 GHz | -77.6 ps | +36.9 ps | -6.3 ps | +85.6 ps | +31.9 ps |

The zero crossings of TI-TQ fall within 5 ps of the zero crossings of I and Q, so the peaks of
TI-TQ fall on the I-Q and I+Q crossings. The pulse locks near a peak of TI-TQ, as charge on a
resonant node predicts, and therefore 2 to 18 ps from the I-Q null (Q leading) or the I+Q null
(Q lagging), and 44 to 78 ps from the nearest I or Q crossing. The case that the I-Q and I+Q
nulls lie about 61 ps from the lock point does not hold for this core: the premise that I or Q
crosses zero at the peak of TI-TQ is the part that fails. The two mirrored starts give the same
curve, so the null moves from I-Q to I+Q with the sense and stays at the same time.

The logic forms early from e_imq when Q leads I (sense 1) and from e_ipq when Q lags I
(sense 0). At the null, I sits at 70 to 80 % of its peak, so e_i tells the two lock points of a core
period apart: early is asserted (the core ahead of the pulse) when the selected output equals e_i,
in both senses. The sample clock is now placed from the detector's measured aperture (see
the note "Pulser sample clock" and the note "Detector null against the injection lock point"). Across the runs above the null moved by
24 ps with the core and the charge, so the placement must be checked again with the final core,
at every corner.

The direct disturbance is large. The pulse moves the phase of TI-TQ by about 9 ps for about 1 ns
before the cores pull it back, and repeated every reference period that alone reads -25 to
-38 dBc at 2 f0 plus or minus fref, against the -55 dBc that the spur budget assumes.
