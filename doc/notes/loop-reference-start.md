# Loop bench: the reference path and the DAC settled over the first 200 ns

## What failed

Every closed-loop run started with the reference path still settling. In the pulse run, with the
behavioural QVCO held at a fixed phase, the pulse moved by 9 degrees of 2 f0 between the pulses
at 64 and 73 ns, and still by about 3 degrees a cycle at 120 ns (loop_reference_settling). In
the same runs the DAC started at code 0 and vtune ramped to the preset over the first 20 ns
(loop_vtune_start). The plain ten-cycle run at tt, started at what a constant of an earlier run
gave as its lock point, read core I at 468.9, 486.4, 481.4, 477.6, 475.4, 469.7, 465.3, 462.3,
460.5, 459.7, 459.6, 460.0 and 460.7 ps after the edges, 26.7 ps pk-pk over the measured cycles
(loop/tt in the clean-clone CI run at 8f98dd5).

## Cause

sq_refbuf couples ref_p and ref_n through 0.5 pF onto 100 kohm bias feeds, a time constant of
50 ns. The bench's reference sat at one rail through the operating point, so the coupling
capacitors charged to a level half a swing away from the mean of the square wave that followed.
The receiver's input common mode then moved for several time constants, and with it the
switching point and the pulse's timing.

The DAC's start came from the operating point. The bench solves it without event-driven passes
(design note "Loop bench: the whole transistor IP stops at its operating point"), so the
dac_bridge outputs were 0 there. An .ic on vtune does not hold through the transient operating
point that the whole IP needs.

## Fix

The reference sits at zero differential through the operating point, which is the mean of the
square wave, and falls half a period before its first rising edge. Each band, DAC and trim pin
between the bridges and the kit buffers is held at the preset by a bench B-source until 1 ns
after the logic's reset release, and from then on follows the logic, which drives the same
presets from its reset release. The logic also raises inj_en at once on a warm start. The .ic on
vtune is gone.

With both changes the plain run at tt, started at the kick run's lock point, read 235.8, 230.2,
228.4, 227.6, 227.3, 227.4, 227.8, 228.4, 229.0, 229.7 and 230.5 ps, vtune was 1.1533 V
(code 82) from the first time step, and the DAC code stayed at 82 (probe of the plain run at tt on
d729f60, 5.0 CPU minutes). What is left at the start is the cores' own settling (design note
"Loop bench: runs in lock need a lead-in").
