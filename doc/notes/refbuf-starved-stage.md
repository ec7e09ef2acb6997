# Reference buffer with a current-starved compensating stage

A stage discharging its output from vdd through an NMOS switch and a fixed current sink (W = 5,
L = 1 units from bn) was placed between the converter and the refclk driver. Its ramp from vdd to
the driver's trip point should take longer at a higher supply.

It failed. With one unit (50 uA) the starved stage itself moved by +13 fs/mV as intended, but the
refclk driver, now fed a ramp of about 6 mV/ps, moved by -109 fs/mV, and the whole buffer read
-279 fs/mV in the refbuf bench at tt. Four units gave -291 fs/mV. The slow edge only moves the
supply dependence into the next CMOS stage, whose drive current still rises with vdd.

A compensating delay must therefore not hand a slow edge to a supply-powered inverter. It has to
sit in front of an edge restorer whose delay does not depend on vdd, which brings back the
regulated rail of the note "Reference buffer on a regulated converter rail".
