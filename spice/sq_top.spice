* ------------------------------------------------------------------------------
* sq_top.spice: soar-quad analog IP with its logic drivers
* ------------------------------------------------------------------------------
* The logic (sq_logic) is attached by the testbench through d_cosim on the lg_*
* nodes, because ngspice instantiates a co-simulation only from the deck.

.subckt sq_top vdd vss ref_p ref_n out_p out_n ip in qp qn
+ clk_logic div20 j0 j1 j2 j3 j4 l2 e_imq e_ipq e_i sense bigger
+ lg_b0 lg_b1 lg_b2 lg_b3 lg_b4 lg_d0 lg_d1 lg_d2 lg_d3 lg_d4 lg_d5 lg_d6
+ lg_t0 lg_t1 lg_inj lg_pdc lg_pdl lg_s0 lg_s1 lg_s2 lg_s3 lg_s4 lg_s5

* ---- bias and reference path -------------------------------------------------
xbias  vdd vss vbn vbp                                   sq_bias
xref   vdd vss ref_p ref_n refclk clk_logic              sq_refbuf
xpul   vdd vss vbp refclk inj_en sd0 sd1 sd2 sd3 sd4 sd5 ti tq sclk sq_pulser

* ---- oscillator and output ---------------------------------------------------
xvco   vdd vss vbp ip in qp qn ti tq vtune b0 b1 b2 b3 b4 t0 t1 sq_qvco
xout   vdd vss vbp ti tq out_p out_n                     sq_outbuf

* ---- dividers, detectors and DAC ---------------------------------------------
xd2    vdd vss vbp ip in qp qn d2p d2n d2s               sq_div2
xd10   vdd vss vbp d2p d2n d2s refclk div20 j0 j1 j2 j3 j4 l2 sq_div10
xbbd   vdd vss vbp ip in qp qn sclk e_imq e_ipq e_i      sq_bbd
xqf    vdd vss vbp ip in qp qn sense                     sq_quadflop
xpd    vdd vss vbp ti tq clk_logic pd_clear pd_load bigger sq_peakdet
xdac   vdd vss vbp d0 d1 d2 d3 d4 d5 d6 vtune            sq_dac

* ---- logic output drivers ----------------------------------------------------
xdb0   lg_b0  vss vss vdd vdd b0       sky130_fd_sc_hd__buf_2
xdb1   lg_b1  vss vss vdd vdd b1       sky130_fd_sc_hd__buf_2
xdb2   lg_b2  vss vss vdd vdd b2       sky130_fd_sc_hd__buf_2
xdb3   lg_b3  vss vss vdd vdd b3       sky130_fd_sc_hd__buf_2
xdb4   lg_b4  vss vss vdd vdd b4       sky130_fd_sc_hd__buf_2
xdd0   lg_d0  vss vss vdd vdd d0       sky130_fd_sc_hd__buf_2
xdd1   lg_d1  vss vss vdd vdd d1       sky130_fd_sc_hd__buf_2
xdd2   lg_d2  vss vss vdd vdd d2       sky130_fd_sc_hd__buf_2
xdd3   lg_d3  vss vss vdd vdd d3       sky130_fd_sc_hd__buf_2
xdd4   lg_d4  vss vss vdd vdd d4       sky130_fd_sc_hd__buf_2
xdd5   lg_d5  vss vss vdd vdd d5       sky130_fd_sc_hd__buf_2
xdd6   lg_d6  vss vss vdd vdd d6       sky130_fd_sc_hd__buf_2
xdt0   lg_t0  vss vss vdd vdd t0       sky130_fd_sc_hd__buf_2
xdt1   lg_t1  vss vss vdd vdd t1       sky130_fd_sc_hd__buf_2
xdinj  lg_inj vss vss vdd vdd inj_en   sky130_fd_sc_hd__buf_2
xdpdc  lg_pdc vss vss vdd vdd pd_clear sky130_fd_sc_hd__buf_2
xdpdl  lg_pdl vss vss vdd vdd pd_load  sky130_fd_sc_hd__buf_2
xds0   lg_s0  vss vss vdd vdd sd0      sky130_fd_sc_hd__buf_2
xds1   lg_s1  vss vss vdd vdd sd1      sky130_fd_sc_hd__buf_2
xds2   lg_s2  vss vss vdd vdd sd2      sky130_fd_sc_hd__buf_2
xds3   lg_s3  vss vss vdd vdd sd3      sky130_fd_sc_hd__buf_2
xds4   lg_s4  vss vss vdd vdd sd4      sky130_fd_sc_hd__buf_2
xds5   lg_s5  vss vss vdd vdd sd5      sky130_fd_sc_hd__buf_2

.ends sq_top
