# sq_dac: differential nonlinearity from the switch resistance

The first ladder used 8 kohm units with switches of about 170 ohm (1 % of 2R). The dac bench at
tt gave a DNL of 0.44 LSB at the mid-code step, with the MSB step short by that amount.

Every 2R leg carries its switch in series, so the legs were 2R plus Ron against series resistors
of exactly R. The ladder then no longer divides by two at each node.

The switches were doubled (about 90 ohm) and each series resistor was lengthened by 0.27 um,
which adds Ron/2, so every node again sees equal resistance on both sides. The bench now gives a
DNL of 0.0015 LSB at tt. The remaining error follows the ratio of switch to poly resistance over
corners, about 0.07 LSB for a 30 % change in Ron.
