# Behavioural views: detector sample instant and pulse weight

## What failed

In the first open-loop injection run on the behavioural views (band 16, DAC 64, zero detuning,
reference at 102.5 MHz, trap at 10 ps), the detector's sample clock sat 30 ps after refclk, at
the nominal centre of the 60 ps pulse. Once the injection had locked the cores, the held I-Q at
each sample read 86 mV, so the sample came 5.9 ps before I-Q crossed zero at the injection's
stable zero. That is a null offset of -5.9 ps (core I's crossing after the reference edge, null
less lock point), which in closed loop would hold the cores about 120 kHz fast (beta dt f0 fref). The same run
gave a small-signal realignment of 0.095 a pulse against the intended beta of 0.1.

## Cause

The pulse is refclk less a copy of itself delayed by its width, so its edges carry the
exponential tail of the 30 ps refclk edge. Its charge centroid therefore falls 34 ps after
refclk crosses half supply, not 30 ps. The master track-and-hold of sq_bbd_bhv lags its input
by its 3 ps time constant. The pulse's 60 ps width also averages the phase sensitivity over a
quarter of a 2 f0 cycle, which weakens one pulse by about 15 % at 4.1 GHz.

## Fix

sample_delay of sq_pulser_bhv is 36 ps and kshape of the QVCO view is 1.23. The same run
repeated reads a held I-Q of 1.0 to 1.5 mV at lock (0.1 ps from the stable zero) and a
small-signal ratio of 0.902 a pulse (beta 0.098). Both values hold for the behavioural pulser
only: when a transistor pulser or detector is swapped in, sample_delay and kshape must be
taken from the injection bench instead.
