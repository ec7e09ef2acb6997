===========================================
soar-quad design review of the architecture
===========================================

1. Findings
===========

The plan was reviewed before any design work by reviewers who worked concrete cases through
it. The fifteen findings below were fixed in the plan before the blocks were designed. Each row
names the test or run that covers it, or the later run that will. A run named here is a bench
of signoff/soar_quad.toml, run with ``signoff sim signoff/soar_quad.toml BENCH --corner CORNER``.

.. list-table:: Findings of the plan review
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - The sign of sign(I) sign(Q) flips with the quadrature sense while TI-TQ does not, so an
       XOR detector gives positive feedback in one sense and the DAC runs to a rail.
     - serious
     - The detector samples the cores (I-Q, I+Q, I) and the logic forms early from the pair
       that the synchronised sense selects.
     - Bench bbd at tt in both quadrature senses: every sign right 40 ps either side of all 12 crossings, nulls within 0.85 ps. The behavioural loop (benches/loop_behavioural.py, run with plain ngspice) locked in both senses with the logic in d_cosim. The logic bench in both senses comes with the model.
   * - 2
     - Band steps larger than the varactor's fine range leave gaps between bands.
     - serious
     - Bank of 1.90 to 2.21 GHz in 10 to 12 MHz steps, varactor slices at staggered bias,
       fine range of at least 1.25 band steps.
     - Bench tuning at every corner (band_overlap). At tt: overlap 5.06 MHz, peak gain 230.8 kHz per LSB, but the fine range reaches only 1.18 band steps against 1.25 (listed as open). ss_hot and ff_cold fail (soar-quad, section 2).
   * - 3
     - The band search can end a whole band off, outside the DAC's reach and the lock range.
     - serious
     - Fractional count from the latched div10 and div2 states, nearer-neighbour check and a
       DAC search with injection off; two failed attempts set cal_fail.
     - Later: the model's cold_start row and a logic bench case at ss_hot and 105 MHz.
   * - 4
     - A shorting pulse near half a 2 f0 period loses its pull and dips the amplitude.
     - serious
     - Charge-pulse injection, 40 to 80 ps wide.
     - Bench injection at tt: amplitude dip 0 % at the stable zero and 6.7 % at the worst pulse time (first-cut core); the pulse is 70.6 ps wide. ss_hot and ff_cold are not run yet.
   * - 5
     - The detuning budget was written at a beta of 0.5 and a 1.5 ps detector.
     - serious
     - Budget at the largest beta (0.2): 44 kHz per ps, 2 ps for offset and skew together.
     - Later: the detuning row at every corner, with the detector null from the injection
       bench.
   * - 6
     - The sawtooth spur and the direct disturbance add in amplitude, failing -40 dBc.
     - moderate
     - Mean detuning under 200 kHz and direct disturbance under -55 dBc.
     - Later: the ref_spur row at every corner and a model case with 400 kHz forced.
   * - 7
     - The trim's fail rule rejects a part whose first code is its best.
     - serious
     - The hold starts at zero, so the first code must assert bigger; the best code is kept.
     - Later: logic bench cases with the peak at the first code, between codes and a stuck
       comparator.
   * - 8
     - A varactor gate on the tank sees 2.39 V at ff_cold.
     - serious
     - Varactor gates AC-coupled and biased from a ladder.
     - Bench tuning prints the largest gate-source, gate-drain and drain-source voltage: 1.825 V at tt, but 1.99 V gate-source and 2.04 V drain-source at ff_cold (listed as open).
   * - 9
     - Tail nodes near 0.5 V leave a core that cannot start at ss_hot.
     - serious
     - Tail nodes at 0.8 to 1.1 V; readers AC-coupled into NMOS inputs.
     - Bench startup at tt: 24 of 24 kicks end in quadrature in bands 0, 16 and 31 with the readers as loads; at ss_hot the tuning bench shows the cores leaving quadrature in every band (listed as open).
   * - 10
     - The loop run was shorter than the lock window.
     - moderate
     - A warm-start lock window of 16 updates and runs past it (1.6 us in the full form, 1.2 us in the settling run) that print locked and lost.
     - Bench loop at tt in its full form (make loop-full at bc968fd), every block on transistors: started 110.2 degrees of 2 f0 from lock, locked rose at about 0.81 us and read 1 at the end, lost 0, drift 0.416 ps; the closed-loop run took 102.6 minutes of CPU (87.3 at 09458ed), over the 30 minutes a corner, so CI runs the two-run form. Its settling run, with the QVCO and the dividers behavioural and the QVCO fitted to the bench's own transistor runs, reads locked 1, lost 0, drift 0.741 ps after a start 151.3 degrees from its lock point, in 13.9 minutes, and the ten-cycle transistor runs took 4.5 and 4.8 minutes; the whole bench took 36.0 CPU minutes (loop/tt in the clean-clone CI run at 32a368e; soar-quad, section 2.1). The lock window passes while the cores slip (design note "Lock window: locked asserted while the cores slipped"), which the logic bench must cover.
   * - 11
     - The tail is a weak injection point, so beta is small.
     - serious
     - Charge pulse of 0.1 to 0.3 pC, beta 0.05 to 0.2, tracking loop holds the frequency.
     - Bench injection at tt: beta 0.085 and a lock range of 0.678 MHz from the phase-transfer peak (1.08 MHz as beta times 12 MHz), under the 1 MHz target (listed as open).
   * - 12
     - The cores can settle in phase or in antiphase.
     - serious
     - Differential 2 f0 loop gain well above one, common-mode 2 f0 damped, mode check.
     - Bench startup at tt, 8 kick phases in each of three bands, all in quadrature. Corners and the logic bench case with a collapsed mode come later.
   * - 13
     - A trim step past the swing peak collapses quadrature.
     - serious
     - The trim keeps only codes that keep the mode and runs before the DAC search.
     - Later: the trim sequence on transistors at every corner and a logic bench case.
   * - 14
     - The integration step shifts f0 by more than the lock range.
     - serious
     - One fixed trap step for every oscillator bench and the loop.
     - Both benches at 10 ps: the loop bench's free-running run reads 2.0580 GHz at band 16, code 64, where bench tuning reads 2.0667 GHz (loop/tt, 2.057962 GHz again in the run that locked; with the wide bias ladder at d00f656, 2.0577 GHz against 2.0672 GHz). The 8.8 to 9.5 MHz comes from the loads (bench tuning has ideal tank loads and no tail readers), so the loop takes its presets from its own runs. Bench trapstep at tt, band 16, code 64: 2.0672 GHz at 10 ps against 2.0715 GHz at 2 ps, a shift of -4.36 MHz where -(2 pi f0 h)^2/12 predicts -2.81 MHz; every oscillator bench and the loop therefore run at 10 ps.
   * - 15
     - The sample edge is not the injection's null.
     - moderate
     - The sample instant is placed from the measured phase-transfer curve.
     - Bench injection at tt measures the detector null as a detuning: -1.5 ps (-36 kHz) with the first-cut core, but -25.2 ps (-439 kHz) with the second-round core. With the held devices of the pulser's sample path narrowed (design note "Pulser sample clock") it reads 0.55 ps (9.7 kHz) at tt. The other corners come with the detuning row.

2. Cases from the second review
===============================

A second review of the plan, also made by reading only, raised the cases below. Each was run
on the first-cut transistors at tt where a built part bears on it, and the parts not built yet
carry the rule in their pending descriptions.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Case
     - Result
     - Finding
     - Run
   * - 1
     - The charge pulse was expected to lock near a peak of TI-TQ, where I or Q crosses zero,
       so that the I-Q and I+Q nulls would lie an eighth of a core period (61 ps) from the
       lock point and a 25 % corner change of the sample delay would move the null by 15 ps.
     - does not hold
     - TI-TQ crosses zero within 5 ps of the I and Q crossings in this core, so its peaks fall
       on the I-Q and I+Q crossings. The stable zero of the phase-transfer curve lies 2 to 18 ps
       from the I-Q crossing when Q leads and from the I+Q crossing when Q lags, and 44 to 78 ps
       from the nearest I or Q crossing. The logic therefore forms early from I-Q or I+Q by the
       synchronised sense, with I telling the two lock points of a core period apart. The skew
       between the sample path and the pulse path over corners still counts against the 2 ps
       detector budget and is measured by the injection bench at each corner with the
       detuning row.
     - Bench injection at tt, phase-transfer curve against the crossings of I, Q, I-Q, I+Q and TI-TQ, in both senses.
   * - 2
     - The div20 Gray count is captured on clk_logic about 1 ns after the reference edge that
       latches the div10 and div2 state, so a wrap of div20 in between reads 20 core cycles
       wrong, 16 MHz at a 128-cycle window.
     - holds, not built yet
     - The frequency count belongs to the cold-start sequencer, which is not built. The COUNT
       register shows both parts read apart. The sequencer must capture the Gray count twice,
       half a div20 period apart, and take the capture that the latched state puts away from
       the wrap. Its logic bench must carry the capture delay.
     - Later: the logic bench with the model (sequencer on the pending list).
   * - 3
     - The fine range left on one side after calibration is smaller than the supply and
       temperature drift, so the DAC rails and lock is lost for a recalibration.
     - holds, still open
     - At band 16, code 64 the cores move 25.4 MHz/V (4.57 MHz from 1.71 to 1.89 V) and
       16.4 MHz from -40 to 125 C, while the DAC reaches only 1.56 MHz above code 64 of a
       14.76 MHz range, because the varactor flattens above about code 85. The band step is
       9.25 MHz. The fine range must cover half a band step plus the drift on each side, and
       the DAC's mid-curve must sit in the middle of the frequency range, not of the codes.
     - Tuning bench's deck for single points at tt, run at 1.71, 1.80 and 1.89 V and at
       -40 and 125 C. Later: a model case that drifts between the extremes after lock.
   * - 4
     - The register port is timed by clk_logic, which the radio cannot see, so a write from
       the radio's own clock can be missed or taken twice.
     - fixed in the ports, constraint not built yet
     - clk_logic is an output of the IP and the register port is timed at that pin
       (soar-quad, section 3). The flow must constrain the port's input and output delays to
       it, and the logic bench must drive the port from that pin.
     - Later: the flow's setup and hold rows and the logic bench.
   * - 5
     - The radio's load on the I and Q tanks is neither specified nor simulated, and it lowers
       f0 and, when unequal, adds quadrature error.
     - holds, still open
     - A 75 fF load a side, equal to the injection-stage input, lowers f0 by 17.9 MHz
       (0.80 %) at band 0, code 127, and 10 fF more on Q than on I adds 1.26 degrees of
       quadrature error and a 14 % swing difference. The load is now stated as the ports'
       maximum (soar-quad, section 3), but the oscillator and loop benches do not carry it
       yet.
     - Tuning bench's deck for band 0, code 127 at tt, run to 150 ns with no added load,
       75 fF a side, and 75 fF on I with 85 fF on Q.
