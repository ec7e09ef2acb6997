# soar-quad

soar-quad is a quadrature LO source for a direct-conversion radio on SKY130 at 1.8 V. It is an
injection-locked clock multiplier built on a super-harmonic coupled QVCO: two NMOS LC cores run
in quadrature at 2.00 to 2.10 GHz, joined through cross-coupled tail sources and a tuned
second-harmonic tail resonator, whose differential 4.00 to 4.20 GHz is the push-push output. A
100 to 105 MHz reference is injected as a charge pulse across the tail resonator (N = 20 at the
cores, 40 at the output), and a digital tracking loop holds the free-running frequency on
20 fref while the injection sets the phase. The IP carries its own calibration and tracking
logic in SystemVerilog.

## 1. Block diagram

```
 ref_p/n --> sq_refbuf --+--> sq_pulser =====> charge pulse across TI-TQ
                         |        '-----> sclk --> sq_bbd <--- I-Q, I+Q, I
                         '--> /4 --> clk_logic        |
                                                    signs
 +------------------------ sq_logic (fref/4) <--------+---- div20, div10 and div2 state
 | band[4:0] dac[6:0] trim[1:0] inj_en              <-- bigger <-- sq_peakdet <-- TI-TQ
 v                                                  <-- sense  <-- sq_quadflop <-- I, Q
 sq_dac --> vtune --> sq_qvco_core (cores I, Q, banks, varactors, tail sources, tail bank)
                        coils Lc (I), Lc (Q), Lt (TI-TQ) as pi models (sq_coil)
                        TI-TQ --> sq_outbuf --> out_p/n --> injection-stage load
                        I --> sq_div2 --> sq_div10 --> div20
 sq_bias --> every block
```

## 2. Results

RESULTS_TABLE

## 3. Use

The project needs the `signoff` command on the PATH, with ngspice 45 (with d_cosim and Icarus
13's ivlng), xschem, Icarus Verilog and the SKY130 kit under `$PDK_ROOT`. `signoff run` is the
sign-off of this IP, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item is on the pending list, signoff/pending, which CI prints after each run.

The loop bench at the typical corner runs with

    make loop

and the tests, including `signoff run` on each configuration in signoff/, run with

    make test-all

Other benches run one at a time with `make bench-NAME CORNER=tt`, where NAME is a bench of
signoff/soar_quad.toml.

## 4. Files

| Folder | Content |
|---|---|
| xschem/ | leaf schematics |
| spice/ | coil pi model, QVCO assembly, the whole IP, behavioural views |
| rtl/ | SystemVerilog logic |
| tb/ | Icarus benches of the logic and the d_cosim shim |
| benches/ | ngspice decks and bench scripts |
| signoff/ | sign-off configuration, locked limits, pending list |
| doc/ | design review, design notes, plots |
| tests/ | tests of the measurement code |
