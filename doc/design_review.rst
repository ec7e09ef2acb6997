==========================================
soar-quad design review of the architecture
==========================================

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
     - RESULT_1
   * - 2
     - Band steps larger than the varactor's fine range leave gaps between bands.
     - serious
     - Bank of 1.90 to 2.21 GHz in 10 to 12 MHz steps, varactor slices at staggered bias,
       fine range of at least 1.25 band steps.
     - Bench tuning at every corner (band_overlap); RESULT_2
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
     - RESULT_4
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
     - RESULT_8
   * - 9
     - Tail nodes near 0.5 V leave a core that cannot start at ss_hot.
     - serious
     - Tail nodes at 0.8 to 1.1 V; readers AC-coupled into NMOS inputs.
     - RESULT_9
   * - 10
     - The loop run was shorter than the lock window.
     - moderate
     - A warm-start lock window of 16 updates and a 1.6 us run that prints locked and lost.
     - RESULT_10
   * - 11
     - The tail is a weak injection point, so beta is small.
     - serious
     - Charge pulse of 0.1 to 0.3 pC, beta 0.05 to 0.2, tracking loop holds the frequency.
     - RESULT_11
   * - 12
     - The cores can settle in phase or in antiphase.
     - serious
     - Differential 2 f0 loop gain well above one, common-mode 2 f0 damped, mode check.
     - RESULT_12
   * - 13
     - A trim step past the swing peak collapses quadrature.
     - serious
     - The trim keeps only codes that keep the mode and runs before the DAC search.
     - Later: the trim sequence on transistors at every corner and a logic bench case.
   * - 14
     - The integration step shifts f0 by more than the lock range.
     - serious
     - One fixed trap step for every oscillator bench and the loop.
     - RESULT_14
   * - 15
     - The sample edge is not the injection's null.
     - moderate
     - The sample instant is placed from the measured phase-transfer curve.
     - RESULT_15

2. Cases from the second review
===============================

A second review of the plan, also made by reading only, raised the case below. It was run on
the first-cut transistors at tt.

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
     - RESULT_CASE1
