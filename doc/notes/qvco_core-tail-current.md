# QVCO core: running current set by the tail oscillation

## 1. What failed

Each core had its own tail device, its gate biased from the diode and driven at 2 f0 from the
other tail. With the bias legs set per band (b2, b3 and b4 switching 8, 15 and 28 uA into the
diode), the tuning bench at tt still read 2.0 to 2.7 Vppd in bands 0 to 15. A scratch run of band
0 moved from 1.6 to 2.0 Vppd for an 8 % step of the diode current, and about 20 % below the
operating current the cores fell into a weak state near 0.5 Vppd with little 2 f0 on the tail.
The swing also depended on the start: the tuning bench, which opens with one core kicked hard,
settled on the high branch.

## 2. Cause

The tail gates carry 0.3 to 0.5 V of 2 f0, several times the tail overdrive, so the tails conduct
in pulses and their mean current follows the tail oscillation, which is limited only by the tail
nodes running into triode. The diode current sets the threshold of that oscillation, not the
current above it. Two other cures were tried in scratch runs. A coupling capacitor of half the
area (15 by 15 um) dropped the cores into antiphase at every bias. A 180 ohm source resistor with
a 3 pF bypass on each tail left the cores in the weak state.

## 3. Fix

The two tail devices now share one source node (ts) fed by one current source, MTS (W = 512,
L = 0.5, 64 times the diode), so the tail pair is a differential pair at 2 f0 and its total
current is set by the bias alone. The tail gates are biased from a ladder tap (vgt, 1.10 V at tt), which
puts ts near 0.22 V at tt. That is too little at ss_hot (the note "QVCO core: band coverage and swing at ss_hot and ff_cold"). The diode current is 77 uA in band 0 and rises through the legs on b2, b3 and
b4 (6.5, 13 and 26.5 uA) to 123 uA in band 31, following the fall of the tank parallel
resistance. The supply current of the core and sq_bias together is 4.89, 6.33 and 7.28 mA in
bands 0, 16 and 31 (scratch runs at tt, vtune 0.9 V), about 2.3, 3.0 and 3.5 mA a core. In
scratch runs at tt the swing scaled nearly in proportion to the diode current (1.11 to 1.78 Vppd
in band 16 for 0.8 to 1.2 times the nominal current), with no second branch.
