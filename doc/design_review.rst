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
     - A warm-start lock window of 16 updates and runs past it (1.6 us in the full form, 1.4 us in the settling run) that print locked and lost.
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

3. Review of the first transistor loop
======================================

The first loop's review found the faults below in the landed tree. Each row gives the fix and
the test or run that covers it, with its result where it has run.

.. list-table:: Findings of the review of the first transistor loop
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Finding
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - The lock row read an all-behavioural settling run.
     - serious
     - The settling run takes only the QVCO and the dividers behavioural, the QVCO fitted at the corner to the bench's own search, kick, ten-cycle and pulse runs, and every other block on transistors. The bench's output and the README name the run.
     - Bench loop at every corner, settling run. At a3acd1c tt met the row (2.703 ps, locked 1). At ff_cold a start 4 codes below ended past the tracked code (64 to 73 against 68, 4.14 ps), and at ss_hot a start below drifted 10.09 ps (settling runs alone on the views fitted at 451d687), so lock_corners stays in signoff/pending.
   * - R2
     - The ten-cycle runs could not show a correction.
     - serious
     - The runs record e_imq, e_ipq, e_i and sense, and fail unless the detector calls the cores early after the +20 ps reference step and core I follows at least 1 - (1 - 0.075)^(k - 1) of the step by the k-th stepped edge (0.075 is the injection path's lowest beta). A warm start acquires at once, but its first update comes at the eighth clk_logic edge, after the injection has pulled the phase in, so the runs show the decisions and not a DAC move (loop_first_update in signoff/pending).
     - Bench loop, ten-cycle runs in both senses. Early after the step in both senses at every corner; shares 0.557 and 0.577 at tt (a3acd1c), 0.534 to 0.535 at ss_hot and 0.417 to 0.428 at ff_cold (451d687).
   * - R3
     - The settling run could not tell a working tracking loop.
     - serious
     - The run starts 4 codes above the tracked code at tt and ss_hot and 4 below at ff_cold, and fails unless the code ends nearer the tracked code. The logic acquires at 1 LSB an update from a warm start, an update every fourth clk_logic cycle from the eighth edge, until a decision goes against the acquire direction (design note "Loop: the warm start's acquire ran past the lock range"), and the QVCO view carries the tanks' 2 f0 common mode, which moves the detector's null (design note "Loop bench: the behavioural tanks without their 2 f0 common mode").
     - Bench loop, settling run. At 2e8966b the code went from 37 to 23 past the tracked 33 at tt. At a3acd1c it went from 36 to 34 against a tracked 32 at tt. A start below ends past the tracked code (ff_cold 64 to 73 against 68), because the loop settles where the detector's null is, 1 to 3 codes above (loop_null_offset in signoff/pending).
   * - R4
     - The lock detector is a timer.
     - serious
     - Not built at this step. The balanced early/late window belongs to the sequencer (lock_window_balance in signoff/pending).
     - Later: the logic bench's slewing case.
   * - R5
     - tb/track_test.sh could not fail and nothing ran it.
     - serious
     - The script exits non-zero unless it prints failures = 0, and make test runs it.
     - make test (the README's test command), tracking test with the acquire case.
   * - R6
     - The ten-cycle runs were not shown to start in lock.
     - serious
     - Two kick runs of the whole IP at the preset, eleven pulses swept across 1.25 periods of 2 f0, give the lock point as the offset where a pulse makes up the reference period's slip over 20 free-running core periods. The ten-cycle runs start there and fail unless the plain run stays within 5 ps pk-pk over ten cycles after twelve lead-in cycles (loop_start_settling).
     - Bench loop, kick and ten-cycle runs. 3.571 and 3.675 ps at tt (a3acd1c), 3.765 to 4.202 ps at ss_hot and 1.851 to 1.991 ps at ff_cold (451d687). The ff_cold runs had moved 37.4 ps at 2e8966b, while the search and the kick runs held the codes with sources and so ran at another numerical f0 (design note "Loop bench: kick and free runs without the logic's events").
   * - R7
     - One quadrature sense only on transistors.
     - serious
     - Kick and ten-cycle runs in both senses, each with the sense that the quadrature flop reads compared with the kick.
     - Bench loop, ten-cycle runs. At 2e8966b: the sense read as kicked in both senses at every corner.
   * - R8
     - The drift passed on a slip.
     - serious
     - The settling run fails unless every reference cycle of the drift window holds 20 core cycles.
     - Bench loop, settling run; tests/test_loop.py.
   * - R9
     - Loop figures were untested.
     - moderate
     - Known-answer tests: a 10 ps ramp reads 10 ps of drift, a quarter core period reads 180 degrees of 2 f0, a count of 19, a negative share, a share under the bound, a moving plain run, a late decision and a wrong sense each fail, and missing or garbled input fails.
     - tests/test_loop.py in make test.
   * - R10
     - The core's stack had no headroom at ss_hot.
     - serious
     - A 1/100 replica of a tail source on a 0.3 V lift sets the tail gates, which holds the shared source at 0.28 to 0.33 V. The pair is 48 um wide, the tail sources 300 um and the shared source 1024 um. The pair's gate-source still reaches 0.94 V in band 31 at ss_hot against 0.85 V (core_corners in signoff/pending).
     - Benches tuning and startup at ss_hot: 45 of 64 band runs in quadrature (bands 16 to 23, 28 and 29 are not), 16 of 24 starts (none in band 31), at 123bd3f.
   * - R11
     - The swing was set open-loop.
     - serious
     - The tail current comes from the bias at every corner. The swing still follows the tank loss with the corner, and an amplitude loop that was tried collapsed the weaker core at ff_cold (design note "QVCO core: tail stack headroom at ss_hot").
     - Bench tuning: 1.394 to 1.867 Vppd at tt, 0.618 to 1.789 at ss_hot, 1.73 to 2.34 at ff_cold (core_corners). Bench core: core_swing 1.886, 1.189 and 2.315 Vppd, met at every corner on the schematic.
   * - R12
     - The bank did not survive the corner spread.
     - serious
     - The bank legs were re-weighted and the fixed tank capacitor set to 17.6 um for band 31 under 2.00 GHz at ff_cold, with the radio's load in the tuning bench.
     - Bench tuning: 1.8927 to 2.2586 GHz at tt, 1.7726 to 2.1394 GHz at ss_hot (from its runs before it stopped), lowest 2.0036 GHz at ff_cold, so band_low misses by 3.6 MHz there (band rows in signoff/pending).
   * - R13
     - A third of the DAC codes did nothing.
     - serious
     - sq_dac takes its full scale from a rail set by a vbp current into res_high_po (1.157 V at tt) and divides it onto the slices' span (0.876 V at code 127 at tt). The slices are biased from a vbp current, not a ladder across vdd.
     - Bench tuning: peak DAC step 153.2 kHz (tt) and 253.7 kHz (ss_hot), 1.35 and 1.36 times the average, against 250 kHz and 1.3 (core_fine_range). Bench dac: settling 40 ns at tt against 20 ns (dac_settling). Fault fault_bank_bit fails band_overlap.
   * - R14
     - Drift after lock outruns the DAC.
     - serious
     - Not built at this step. The band hop belongs to the sequencer (fine_range_drift, sequencer).
     - Later: the logic bench's drift case and the model.
   * - R15
     - The spur is tied to beta through the output node.
     - serious
     - Balanced pulser, a two-stage limiting sq_outbuf, and the detector's null placed by the sample clock's trim. On this core the pulse on the TI-TQ peak gives the worst spur, not the best (design note "Injection spur").
     - Bench injection, held lock: -45.2 dBc at tt and -34.8 dBc at ff_cold on the core before this step's redesign; ss_hot did not run (injection_spur, injection_corners).
   * - R16
     - The lock range was overstated by 1.5 times.
     - serious
     - The bench prints the lock range as beta fref / (4 pi) beside the phase-transfer peak.
     - Bench injection: 0.691 and 0.662 MHz at tt, 1.230 and 1.729 MHz at ff_cold; beta 0.0861 and 0.1445 against 0.075 to 0.12 (injection_corners).
   * - R17
     - The detector offset is over budget.
     - serious
     - Not mended at this step: no offset trim or chopping is built. A seeded mismatch script is written but not run.
     - bbd_offset in signoff/pending: 5.1 ps at 3 sigma from 7 samples against 1.4 ps.
   * - R18
     - The detector clock pulled the cores.
     - serious
     - The pulser ends sclk inside the block after 0.26 to 0.43 ns, and the latches hold the decision. The comparators' clocked tank load is still about 10 fF against 5 fF (bbd_clock_pull).
     - Bench pulser at 6d14289: sclk high 334, 425 and 258 ps at tt, ss_hot and ff_cold. Bench loop: the kick runs' crossings fit one shift a pulse within 0.15 ps rms, where the half-period clock left 0.5 ps.
   * - R19
     - The pulser was unbalanced.
     - moderate
     - Source and sink charge through one 0.8 pF store in series with both switches, so they carry one current; the pulser bench measures both.
     - Bench pulser: source over sink 0.989, 0.997 and 0.986, centroids 1.63, 2.58 and 1.69 ps apart at tt, ss_hot and ff_cold, met.
   * - R20
     - A bias device sat on a rejected model bin.
     - serious
     - The start-up pfet is now W = 0.5 um, L = 15 um.
     - Bias bench run with the model check on at tt, ss_hot and ff_cold: clean (design note "sq_bias: start-up device on a rejected model bin").
   * - R21
     - CI failed on a fresh machine.
     - moderate
     - Python packages in a virtual environment under build/, HOME given a default, and every tool that CI uses checked with a clear message when absent.
     - Clean-clone CI run with CI=true and an empty HOME.
   * - R22
     - A schematic writer was in the tree.
     - moderate
     - The schematics in xschem/ are the sources, each device with its reason, and no generator is left. Each bank bit and varactor slice of the core is one device with its multiple (188 kit devices, from 346).
     - Reading.

4. Review of the revised plan
=============================

The revised plan's review raised the five findings below. Each row gives what is built and the
run that covers it.

.. list-table:: Findings of the review of the revised plan
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Finding
     - Severity
     - Fix, or reason for none
     - Test or run
   * - P1
     - The spur budget assumed the pulse on the TI-TQ peak.
     - serious
     - The injection bench prints the spur on out_p - out_n from a steady lock at the held detuning, with the pulse's distance from the peak, and a diagnostic ideal pulse (it locks 5.5 ps after the TI-TQ minimum at tt, the pulser 2.2 ps before it).
     - Bench injection at tt and ff_cold (injection_spur); the model's ref_spur row comes with the model.
   * - P2
     - The detector's tank load was over its spur share.
     - serious
     - The short sample clock is built; the always-on preamplifier and the offset trim or chopping are not (bbd_clock_pull, bbd_offset).
     - Bench injection (the detector clock's part), bbd with mismatch: not yet.
   * - P3
     - A band hop cannot keep the phase.
     - serious
     - Not built at this step; the hop belongs to the sequencer. The acquire step at 1 LSB an update that it needs is built.
     - Later: the logic bench's drift case.
   * - P4
     - The CPU budget did not close.
     - serious
     - A warm start acquires at 1 LSB an update, and the settling run starts 4 LSB off and settles in 1.4 us. The CPU of every bench is recorded in the README.
     - In the clean-clone CI run at 7e17137 the loop bench took 54.5, 51.7 and 67.3 CPU minutes at tt, ss_hot and ff_cold (over at ff_cold, loop_cpu in signoff/pending) and the whole signoff run 216.2; the tuning bench runs only the DAC curves that enter a figure (design note "Tuning bench: CPU time a corner").
   * - P5
     - The DAC search can end outside the lock range.
     - moderate
     - Not built at this step; the closing window belongs to the sequencer.
     - Later: the model's cold_start row and the logic bench.

5. Review of the corner pass
============================

The review of the corner pass re-read the landed tree and its CI run and raised the ten
findings below. C1 to C5 concern the core and its benches; C6 to C10 concern the detector null
and the loop bench and come with the sample-delay trim.

.. list-table:: Findings of the review of the corner pass
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Finding
     - Severity
     - Fix, or reason for none
     - Test or run
   * - C1
     - The bank switches barely conduct at ss_hot, with their channels at a shared 0.73 V.
     - serious
     - Each switch's drain and source sit on the complement of its own bit through the res_high_po resistors, between voff (0.80 to 1.01 V) and von (about 0.2 V), so a closed switch sees about 1.5 V of drive and an open one reverse-biased junctions. The switches were cut to 16 um a bank unit, 8 um a tail unit and 4 um a trim unit (design note "QVCO core: bank switches biased from their own bit").
     - Tuning at 6ae42c9 on the core of 893f546, each corner: largest and smallest on-resistance 187.4 and 2.9 ohm at tt, 297.9 and 4.6 at ss_hot, 108.0 and 1.7 at ff_cold; every band in quadrature at every corner.
   * - C2
     - The tail walks across its lock window with band and corner.
     - serious
     - The tail section is built from the core's own MIM unit in the bank's proportion and switched by the band bits; the b3-AND-b4 patch is removed (design note "QVCO core: tail section in proportion to the bank"). The tail sits below 2 f0 at every trim code, so the peak detector picks code 0 in every band and the trim never brackets a peak (tail_trim_range in signoff/pending).
     - Tuning as above: tail phase against the push-push drive -149 to -88 degrees over every band and corner, against a 250 degree walk before; startup at a34717c, every start in quadrature.
   * - C3
     - The bank has almost no room for band_low and band_high together.
     - serious
     - Bank unit 5.1 um, fixed tank and tail lowered, varactor slices of 5-4-4-4-5 fingers (design note "QVCO core: bank centred for band_low and band_high together").
     - Tuning as above: 1.9759 GHz at ff_cold (24.1 MHz of margin) and 2.1159 GHz at ss_hot (15.9 MHz), overlap at least 1.75 MHz; band_low is met at every corner.
   * - C4
     - The tuning bench misses failures and blocked a valid fix.
     - serious
     - Every band runs from its own kick, its readings judged for settling, quadrature within 10 degrees, the trim chosen by the tail's 2 f0, bands off quadrature or out of order inside the range counted as gaps that make the overlap negative, and a 1-LSB staircase at the steepest chord (design note "Tuning bench: every band from its own kick"). The bench takes 30 to 38 CPU minutes a corner against 12 (tuning_cpu).
     - Tuning at every corner; tests/test_tuning.py; fault_bank_bit on the core of 9a389a2 at tt gave overlap_mhz = -9.08.
   * - C5
     - The swing row looks only where the core works.
     - moderate
     - The core bench reads both cores at bands 0, 8, 16, 24 and 31 at both DAC ends and the chosen trim, with the smallest against the row and 1.2 to 1.8 Vppd as goals. The largest swing is over 1.8 Vppd at every corner (design note "QVCO core: tank swing at the chosen trim").
     - Core at e416443 on the core of 893f546: 1.870 to 2.261 Vppd at tt, 1.444 to 2.062 at ss_hot, 2.376 to 2.506 at ff_cold, largest device voltage 1.898 V at ff_cold.
   * - C6
     - The injection bench and the loop bench state the null in opposite frames.
     - serious
     - Both benches state every lock point and null as core I's crossing after the reference edge with a null offset positive when it holds the cores slow; the loop bench takes the injection bench's own null_offset and detuning_hz, and the design notes that used the other frame were rewritten.
     - tests/test_loop.py (a slow null reads positive in both benches) and tests/test_injection.py.
   * - C7
     - The settling run ends while tracking still slews.
     - serious
     - The settling run runs through the null lock and the null trim and ends when the shim has seen early and late within 4 of each other over the 32 decisions since the trim's balance check, capped at 4 us; its drift is taken over the last 20 cycles before that end.
     - Loop at 60785b7 (clean-clone CI run stopped before its faults): at ss_hot the trim reached code 10 and the run went on to track; at tt the trim failed at code 32, the lowest it can reach from bit 4, so the run ran to its cap. In CI the bench stops at its 70-minute cap (loop_cpu).
   * - C8
     - The settling run's QVCO view moves the null.
     - serious
     - The view check sweeps the fitted view, its pulse step off, through the null at the sample delay of the transistor sweep and fails above 2 ps; a miss sets a fitted null offset at the view's detector inputs, which a finer recheck must confirm.
     - Loop at 60785b7 (clean-clone CI run stopped before its faults): at tt the view's null lay 10.68 ps from the transistor bracket, and with a fitted offset of -13.60 ps the recheck was 0.00 ps outside; at ss_hot 15.70 ps, then -19.01 ps and 0.00 ps. The offset is fitted, not traced (loop_view_check).
   * - C9
     - No check sees the residual detuning.
     - serious
     - Sweep runs and the ten-cycle runs bracket the null in each sense and print the detuning it implies, failing above 100 kHz; the settling run prints its residual detuning against the kick runs' zero. The null trim is built in the logic and the sample-delay trim in the pulser, whose range ends at the nulls at ff_cold (pulser_sd_trim).
     - Loop at 60785b7 as above: with the trim in the pulser the sweep runs put the null 0.8 ps (sense 1) and 4.8 ps (sense 0) before the stable zero at code 32 at tt, 18 and 114 kHz held, with codes 33 and 36 on the zero; at ss_hot -6.3 and +2.1 ps at code 12 (codes 16 and 11); at ff_cold +0.1 and +2.2 ps at code 63 (codes 63 and 61), the top of the trim's range.
   * - C10
     - The null differs between the senses, and only sense 1 settles.
     - moderate
     - The trim code is stored with the sense, the settling run's sense alternates over the corners (1 at tt and ff_cold, 0 at ss_hot), and the ten-cycle runs bracket the null in both senses, the other sense at the code that its sweep gives.
     - Loop at 60785b7: the other sense's ten-cycle runs ran beside the settling run at tt (sense 0) and ss_hot (sense 1); their brackets were not printed before the run was stopped.

6. Review of the self-aligned null
==================================

The review of the revised plan raised nine findings. N5 concerns the core; N3, N4, N7 and N8
come with the sample-delay trim and the logic's null trim; the others wait for the logic bench and
the model.

.. list-table:: Findings of the review of the self-aligned null
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Finding
     - Severity
     - Fix, or reason for none
     - Test or run
   * - N5
     - The spur budget assumed one lock point on the TI-TQ peak.
     - serious
     - The injection bench finds both lock points of a core period and the stable zero at every trim code. On the core of 893f546 the two lock points agree within 0.03 ps and the trim moves them at most 0.82 ps a code, both targets met, but both sit 23 to 27 ps before the TI-TQ minimum against the 1.5 ps that the spur budget allows, and the spur at the lock point is -38.5 dBc at ss_hot (injection_spur).
     - Injection at 6645f9b on the core of 893f546, each corner.
   * - N3
     - The settling run cannot end in 3 us.
     - serious
     - The count a bit, the flush, the first bit, the balance check's length and the null lock's length are registers; the bench sets 4, 2, bit 4, 8 and 64 reference cycles, which bring the trim's end to about 2.3 us and the balance end to about 3.2 us at 100 MHz. With the trim the bench would take about 115 CPU minutes a corner against 90 (loop_cpu).
     - tb/null_trim_test.sv (74 clk_logic cycles to tracking at the bench's setting with a 32-cycle null lock); loop stage times at tt outside CI.
   * - N4
     - No share for the bang-bang limit cycle.
     - serious
     - The tracking accumulator carries 6 fractional bits with a first-order sigma-delta on the LSB; the model's measurement of the limit cycle waits for the model.
     - tb/track_test.sv (the dither's sum over 64 updates equals the code and fraction).
   * - N7
     - The null lock is too short at low beta.
     - moderate
     - The null lock lasts 128 reference cycles by default and a warm start with CTRL bit 5 passes through it before the trim.
     - tb/null_trim_test.sv, tb/cosim_test.sv.
   * - N8
     - Six bits at 0.5 ps cannot span 64 ps.
     - moderate
     - Partly met after three attempts (design note "Pulser sample-delay trim"). The trim in the tree, a ramp on a MIM from a code-set start level with its current from a local mirror, is monotonic with one sample clock a cycle and steps 1.156 to 1.326 ps at tt and 1.088 to 1.250 ps at ff_cold, but up to 1.906 ps at ss_hot. Its sample clock comes about 240 ps later than the nulls of the replica edge, so the detector samples half a core period after the crossing it aligns, where the early decode is unchanged. The falling-ramp variant met the placement but moved the pulse path, and the first two attempts were not landed (pulser_sd_trim).
     - Pulser at 60785b7 (tree) and on branch pulser-sd3b at 672ce31, each corner.
   * - N1, N2, N6, N9
     - Zero search, band hop, time-outs and the CPU table.
     - serious or moderate
     - Not built at this step.
     - Later: the logic bench and the model.
