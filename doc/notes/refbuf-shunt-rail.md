# Reference buffer on a regulated converter rail

The converter and the first inverter were moved to a local rail, held by a shunt of
diode-connected devices fed with 50 uA from the constant-gm bias and decoupled with a 1.8 pF
cap_mim_m3_1. The idea was to leave only the refclk driver on vdd.

It failed for lack of headroom. Two stacked nfet_01v8 diodes of W = 10, L = 0.5 need 1.64 V at
50 uA (the upper one carries the body effect), so the rail sat against vdd. A single pfet_01v8
diode needs 1.23 V, but pfet_01v8 needs about 0.9 V of gate-source voltage before it conducts
usefully, so neither the symmetric OTA (diode loads of 1.2 to 1.3 V) nor a CML stage with a PMOS
converter fits under a rail of 1.3 to 1.4 V. With the OTA left on vdd and only the inverter on the
rail, the 50 uA feed ran at 0.4 V of drain-source voltage at 1.71 V and the rail moved 18 mV over
the supply range. An NMOS follower cannot make the rail either, since its gate would have to sit
above vdd.

A rail that works needs a loop: a wide PMOS pass device from vdd whose gate is pulled down by a
bias current and raised by a PMOS sense device with its source on the rail and its gate at about
0.35 V from the bias (a flipped follower). Whatever runs on that rail must then be built from
resistor-loaded stages and NMOS switches, because a PMOS diode does not fit under it.
