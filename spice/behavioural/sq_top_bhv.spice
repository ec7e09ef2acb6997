* ------------------------------------------------------------------------------
* sq_top_bhv.spice: soar-quad analog side built from behavioural views
* ------------------------------------------------------------------------------

* The logic stays outside: its outputs arrive here already buffered (kit
* buf_2 in the loop deck) and its inputs leave as CMOS levels. Each instance
* can be swapped for its transistor cell, which has the same ports without
* the _bhv suffix; drop the instance parameters then.

.subckt sq_top_bhv vdd vss ref_p ref_n out_p out_n i_p i_n q_p q_n
+ b0 b1 b2 b3 b4 d0 d1 d2 d3 d4 d5 d6 t0 t1 inj_en sd0 sd1 sd2 sd3 sd4 sd5 pd_clear pd_load
+ clk_logic div20 j0 j1 j2 j3 j4 l2 e_imq e_ipq e_i sense bigger
+ qsense=1 beta=0.1 kshape=1.23 theta_lock=-1.5707963 phase0=0 fshift=0 fnom=2.05e9 tstart=0
+ qpulse=0.2e-12 sample_delay=4p sample_step=1.25p

* ------------------------------------------------------------------------------
* Bias and reference path
* ------------------------------------------------------------------------------

xbias   vdd vss vbn vbp sq_bias_bhv
xrefbuf vdd vss ref_p ref_n refclk clk_logic sq_refbuf_bhv
xpulser vdd vss vbp refclk inj_en sd0 sd1 sd2 sd3 sd4 sd5 ti tq sclk sq_pulser_bhv
+ qpulse={qpulse} sample_delay={sample_delay} sample_step={sample_step}

* ------------------------------------------------------------------------------
* Oscillator and output
* ------------------------------------------------------------------------------

xqvco   vdd vss vbp i_p i_n q_p q_n ti tq vtune b0 b1 b2 b3 b4 t0 t1 tir tqr
+ i_p i_n q_p q_n sq_qvco_bhv
+ qsense={qsense} beta={beta} kshape={kshape} theta_lock={theta_lock}
+ phase0={phase0} fshift={fshift} fnom={fnom} tstart={tstart}
xoutbuf vdd vss vbp tir tqr out_p out_n sq_outbuf_bhv

* ------------------------------------------------------------------------------
* Dividers and detectors
* ------------------------------------------------------------------------------

xdiv2   vdd vss vbp i_p i_n q_p q_n d2p d2n d2s sq_div2_bhv
xdiv10  vdd vss vbp d2p d2n d2s refclk div20 j0 j1 j2 j3 j4 l2 sq_div10_bhv
xbbd    vdd vss vbp i_p i_n q_p q_n sclk e_imq e_ipq e_i sq_bbd_bhv
xquad   vdd vss vbp i_p i_n q_p q_n sense sq_quadflop_bhv
xpeak   vdd vss vbp tir tqr clk_logic pd_clear pd_load bigger sq_peakdet_bhv
xdac    vdd vss vbp d0 d1 d2 d3 d4 d5 d6 vtune sq_dac_bhv

.ends sq_top_bhv
