# Reference buffer delay against supply

The first-cut target for sq_refbuf is a delay that moves under 50 fs per mV of supply. The
drawn buffer (two CML preamplifiers and a symmetric OTA on a local constant-gm bias, then two
inverters) reads -89 fs/mV in the refbuf bench at tt (280.5 ps at 1.71 V, 264.5 ps at 1.89 V),
so the target is not met.

The bias, preamplifiers and OTA together move by about +3 fs/mV. Almost all of the sensitivity
sits in the two CMOS inverters after the OTA, about -45 fs/mV each, because the OTA output slews
at only about 8 mV/ps and each inverter switches slowly from it. Sizing alone did not help:
stronger OTA currents, skewed trip points and a single inverter all stayed between -87 and
-105 fs/mV. Longer mirror devices (L = 0.3 and 0.5 um) lost headroom at 1.71 V, because the
PMOS diodes need over 1 V of gate-source voltage, and made it worse. A PMOS-input version with
vss-referred outputs and a constant-current ramp node was too slow (560 ps) with its 8 um PMOS
pairs.

Two fixes remain to be tried. The converter and first inverter can run from a local rail
regulated against the constant-gm reference, leaving one supply-powered inverter of about
20 fs/mV. Or a starved stage with a fixed current and a trip point at a fixed share of vdd can
be added to cancel the inverters' speed-up.

The local bias also needed care: with RB1 at W = 1, L = 2 (about 650 ohm) the beta multiplier
has no stable point below the PMOS triode region and settles at 113 uA with MB1 fully on. At
L = 6 (about 2 kohm) it sits at 50 uA. The res_high_po here reads about 350 ohm per square.
