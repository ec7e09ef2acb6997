* ------------------------------------------------------------------------------
* dac_ideal.spice: ideal cells for the dac bench's known-answer test
* ------------------------------------------------------------------------------

.param vdd=1.8
.temp 25

* ------------------------------------------------------------------------------
* Bias and logic driver
* ------------------------------------------------------------------------------
.subckt sq_bias vdd vss vbn vbp
rbn vbn vss 1k
rbp vdd vbp 1k
.ends sq_bias

.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
bx X VGND v = v(VPWR, VGND) * u(v(A, VGND) - 0.9)
.ends sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* DAC: exact 0.9 V / 128 steps behind 5 kohm, so 10 ns with the bench's 2 pF
* ------------------------------------------------------------------------------
.subckt sq_dac vdd vss vbp d0 d1 d2 d3 d4 d5 d6 vtune
vr vref vss 1.0
rq vdd vss 100k
blevel level vss v = 0.9 / 128 * (u(v(d0) - 0.9) + 2 * u(v(d1) - 0.9) + 4 * u(v(d2) - 0.9)
+ + 8 * u(v(d3) - 0.9) + 16 * u(v(d4) - 0.9) + 32 * u(v(d5) - 0.9) + 64 * u(v(d6) - 0.9))
rout level vtune 5k
.ends sq_dac
