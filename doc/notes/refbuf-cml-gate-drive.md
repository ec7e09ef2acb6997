# Reference buffer with the refclk driver gated from a CML stage

The refclk pull-up was driven straight from a resistor-loaded CML stage, so that its
gate-source voltage would be the CML swing and independent of vdd. The same idea was tried with
a PMOS common-source stage after the preamplifier and a fixed 100 uA sink as the ramp node.

Both failed. The CML pair leaves saturation at 1.71 V once its swing exceeds about 1 V, and with
0.4 Vppd at the input it switches only 0.75 V, while pfet_01v8 needs more than 1 V of gate-source
voltage to deliver a few hundred microamperes. The pull-up then worked near its threshold, where
a few tens of millivolts of common-mode shift change its current several times. The refbuf bench
at tt read -361 fs/mV for the direct drive and -474 fs/mV for the common-source version, with
delays of 390 to 500 ps.

The approach needs a PMOS with a lower threshold or a larger swing than the stage can give at
1.71 V, and it is not pursued further.
