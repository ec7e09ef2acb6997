# Reference buffer delay against supply

The first-cut target for sq_refbuf is a delay that moves under 50 fs per mV of supply, measured
in the refbuf bench from the rising crossing of ref_p - ref_n (0.4 Vppd from 50 ohm, 200 ps
edges) to refclk at half supply, between 1.71 and 1.89 V. The target is not met.

## 1. Current design

The buffer is AC-coupled into one CML preamplifier (150 uA, 5 kohm loads) and a symmetric OTA
(200 uA tail, unit mirrors), both fed from a local constant-gm bias. The OTA output drives a
converter skewed towards its nfet (W = 4 against 0.6), which trips near the nfet threshold, and a
refclk driver skewed towards its pfet (W = 16 against 1), which is driven by a falling edge
referred to vdd. The two Johnson flops of the divide-by-four are clocked from refclk. The second
preamplifier and the separate flop clock inverter of the first cut were removed to bring the
supply current down. The refbuf bench gives the figures below.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Delay at 1.71 / 1.80 / 1.89 V (ps) | 233.4 / 226.0 / 220.4 | 261.6 / 253.0 / 246.9 | 202.6 / 195.5 / 190.0 |
| Delay against supply (fs/mV) | -72.5 | -81.9 | -70.3 |
| Delay change, 0.4 to 1.2 Vppd (ps) | -9.1 | -10.4 | -9.1 |
| clk_logic period, duty at 1.8 V | 39.02 ns, 49.9 % | 38.09 ns, 49.9 % | 40.00 ns, 49.9 % |
| Supply current at 1.8 V (mA) | 0.565 | 0.585 | 0.564 |

The skew took the first cut from -85 to -62 fs/mV with both preamplifiers, and dropping the
second one cost about 10 fs/mV. At tt the OTA output still crosses half supply at the same time
at both ends of the range (+3 fs/mV), the converter moves by -49 fs/mV and the driver by
-26 fs/mV. The OTA output ramp is about 13 % faster at 1.89 V than at 1.71 V, because the
L = 0.15 pfet mirror (M6) conducts more at a larger drain-source voltage, and the converter,
which trips at a fixed voltage, turns that into an earlier edge. Longer mirror devices
(L = 0.3 and 0.5 at equal W/L) need more gate-source voltage and made it worse (-175 and
-295 fs/mV), as in the first cut, and a bleed nfet gated from bp on the OTA output changed nothing.

## 2. First cut

The first cut (two CML preamplifiers, a 300 uA OTA, two balanced inverters) read -89 fs/mV at
0.98 mA. Sizing alone did not help there: stronger OTA currents, skewed trip points and a single
inverter all stayed between -87 and -105 fs/mV. A PMOS-input version with vss-referred outputs
and a constant-current ramp node was too slow (560 ps) with its 8 um PMOS pairs.

## 3. Remaining route

The failed attempts of the second round are described in the note "Reference buffer on a regulated converter rail",
the note "Reference buffer with a current-starved compensating stage" and the note "Reference buffer with the refclk driver gated from a CML stage". Every one of them runs into the
threshold of pfet_01v8 (about 0.9 V) at 1.71 V. The route left is a regulated rail with a loop
(the note "Reference buffer on a regulated converter rail"), carrying resistor-loaded stages and the converter, with only the refclk
driver on vdd. The driver's pfet stays off with its gate at a rail of 1.4 V or more.

## 4. Local bias

With RB1 at W = 1, L = 2 (about 650 ohm) the beta multiplier has no stable point below the PMOS
triode region and settles at 113 uA with MB1 fully on. At L = 6 (about 2 kohm) it sits at 50 uA.
The res_high_po here reads about 350 ohm per square.
