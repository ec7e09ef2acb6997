v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sq_bbd: StrongARM samplers on I-Q, I+Q and I} -400 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -340 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -320 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -300 0 0 {name=p3 lab=vbp}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=ip}
C {ipin.sym} -400 -260 0 0 {name=p5 lab=in}
C {ipin.sym} -400 -240 0 0 {name=p6 lab=qp}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=qn}
C {ipin.sym} -400 -200 0 0 {name=p8 lab=sclk}
C {opin.sym} -400 -180 0 0 {name=p9 lab=e_imq}
C {opin.sym} -400 -160 0 0 {name=p10 lab=e_ipq}
C {opin.sym} -400 -140 0 0 {name=p11 lab=e_i}
T {comparator imq} 0 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=MRop_imq L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -670 0 0 {name=l1 lab=op_imq}
C {lab_pin.sym} 20 -730 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -20 -700 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 20 -700 0 0 {name=l4 lab=vdd}
T {reset to vdd} 40 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -700 0 0 {name=MRon_imq L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -670 0 0 {name=l5 lab=on_imq}
C {lab_pin.sym} 220 -730 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 180 -700 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 220 -700 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -700 0 0 {name=MRx_imq L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -670 0 0 {name=l9 lab=x_imq}
C {lab_pin.sym} 420 -730 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 380 -700 0 0 {name=l11 lab=clk}
C {lab_pin.sym} 420 -700 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -700 0 0 {name=MRy_imq L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -670 0 0 {name=l13 lab=y_imq}
C {lab_pin.sym} 620 -730 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 580 -700 0 0 {name=l15 lab=clk}
C {lab_pin.sym} 620 -700 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MPop_imq L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -470 0 0 {name=l17 lab=op_imq}
C {lab_pin.sym} 20 -530 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} -20 -500 0 0 {name=l19 lab=on_imq}
C {lab_pin.sym} 20 -500 0 0 {name=l20 lab=vdd}
T {latch pull-up} 40 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -500 0 0 {name=MPon_imq L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -470 0 0 {name=l21 lab=on_imq}
C {lab_pin.sym} 220 -530 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 180 -500 0 0 {name=l23 lab=op_imq}
C {lab_pin.sym} 220 -500 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MNop_imq L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -330 0 0 {name=l25 lab=op_imq}
C {lab_pin.sym} 20 -270 0 0 {name=l26 lab=x_imq}
C {lab_pin.sym} -20 -300 0 0 {name=l27 lab=on_imq}
C {lab_pin.sym} 20 -300 0 0 {name=l28 lab=vss}
T {latch pull-down} 40 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=MNon_imq L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -330 0 0 {name=l29 lab=on_imq}
C {lab_pin.sym} 220 -270 0 0 {name=l30 lab=y_imq}
C {lab_pin.sym} 180 -300 0 0 {name=l31 lab=op_imq}
C {lab_pin.sym} 220 -300 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MIimq_ip L=0.25 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -130 0 0 {name=l33 lab=x_imq}
C {lab_pin.sym} 20 -70 0 0 {name=l34 lab=t_imq}
C {lab_pin.sym} -20 -100 0 0 {name=l35 lab=g_imq_ip}
C {lab_pin.sym} 20 -100 0 0 {name=l36 lab=vss}
T {input, 4.5 mV sigma Vt} 40 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MIimq_qn L=0.25 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -130 0 0 {name=l37 lab=x_imq}
C {lab_pin.sym} 220 -70 0 0 {name=l38 lab=t_imq}
C {lab_pin.sym} 180 -100 0 0 {name=l39 lab=g_imq_qn}
C {lab_pin.sym} 220 -100 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MIimq_in L=0.25 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -130 0 0 {name=l41 lab=y_imq}
C {lab_pin.sym} 420 -70 0 0 {name=l42 lab=t_imq}
C {lab_pin.sym} 380 -100 0 0 {name=l43 lab=g_imq_in}
C {lab_pin.sym} 420 -100 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MIimq_qp L=0.25 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -130 0 0 {name=l45 lab=y_imq}
C {lab_pin.sym} 620 -70 0 0 {name=l46 lab=t_imq}
C {lab_pin.sym} 580 -100 0 0 {name=l47 lab=g_imq_qp}
C {lab_pin.sym} 620 -100 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MTimq L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 70 0 0 {name=l49 lab=t_imq}
C {lab_pin.sym} 20 130 0 0 {name=l50 lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l51 lab=clk}
C {lab_pin.sym} 20 100 0 0 {name=l52 lab=vss}
T {clocked tail} 40 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MPAimqa L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 330 0 0 {name=l53 lab=e_imq}
C {lab_pin.sym} 20 270 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l55 lab=op_imq}
C {lab_pin.sym} 20 300 0 0 {name=l56 lab=vdd}
T {NAND pair holds the decision} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=MPAimqb L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 330 0 0 {name=l57 lab=e_imq}
C {lab_pin.sym} 220 270 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 180 300 0 0 {name=l59 lab=eb_imq}
C {lab_pin.sym} 220 300 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MNAimqa L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 470 0 0 {name=l61 lab=e_imq}
C {lab_pin.sym} 20 530 0 0 {name=l62 lab=sa_imq}
C {lab_pin.sym} -20 500 0 0 {name=l63 lab=op_imq}
C {lab_pin.sym} 20 500 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MNAimqb L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 470 0 0 {name=l65 lab=sa_imq}
C {lab_pin.sym} 220 530 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 180 500 0 0 {name=l67 lab=eb_imq}
C {lab_pin.sym} 220 500 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MPBimqa L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 330 0 0 {name=l69 lab=eb_imq}
C {lab_pin.sym} 420 270 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 380 300 0 0 {name=l71 lab=on_imq}
C {lab_pin.sym} 420 300 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MPBimqb L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 330 0 0 {name=l73 lab=eb_imq}
C {lab_pin.sym} 620 270 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 580 300 0 0 {name=l75 lab=e_imq}
C {lab_pin.sym} 620 300 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MNBimqa L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 470 0 0 {name=l77 lab=eb_imq}
C {lab_pin.sym} 420 530 0 0 {name=l78 lab=sb_imq}
C {lab_pin.sym} 380 500 0 0 {name=l79 lab=on_imq}
C {lab_pin.sym} 420 500 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MNBimqb L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 470 0 0 {name=l81 lab=sb_imq}
C {lab_pin.sym} 620 530 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 580 500 0 0 {name=l83 lab=e_imq}
C {lab_pin.sym} 620 500 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 750 0 0 {name=CCimq_ip model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 720 0 0 {name=l85 lab=ip}
C {lab_pin.sym} 0 780 0 0 {name=l86 lab=g_imq_ip}
T {coupling, 24 fF} 20 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 950 0 0 {name=RBimq_ip W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 920 0 0 {name=l87 lab=g_imq_ip}
C {lab_pin.sym} 100 980 0 0 {name=l88 lab=vcm}
C {lab_pin.sym} 80 950 0 0 {name=l89 lab=vss}
T {gate bias, 2 ns with the gate} 120 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 750 0 0 {name=CCimq_qn model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 720 0 0 {name=l90 lab=qn}
C {lab_pin.sym} 200 780 0 0 {name=l91 lab=g_imq_qn}
C {sky130_fd_pr/res_high_po.sym} 300 950 0 0 {name=RBimq_qn W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 920 0 0 {name=l92 lab=g_imq_qn}
C {lab_pin.sym} 300 980 0 0 {name=l93 lab=vcm}
C {lab_pin.sym} 280 950 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 750 0 0 {name=CCimq_in model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 720 0 0 {name=l95 lab=in}
C {lab_pin.sym} 400 780 0 0 {name=l96 lab=g_imq_in}
C {sky130_fd_pr/res_high_po.sym} 500 950 0 0 {name=RBimq_in W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 920 0 0 {name=l97 lab=g_imq_in}
C {lab_pin.sym} 500 980 0 0 {name=l98 lab=vcm}
C {lab_pin.sym} 480 950 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 750 0 0 {name=CCimq_qp model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 720 0 0 {name=l100 lab=qp}
C {lab_pin.sym} 600 780 0 0 {name=l101 lab=g_imq_qp}
C {sky130_fd_pr/res_high_po.sym} 700 950 0 0 {name=RBimq_qp W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 920 0 0 {name=l102 lab=g_imq_qp}
C {lab_pin.sym} 700 980 0 0 {name=l103 lab=vcm}
C {lab_pin.sym} 680 950 0 0 {name=l104 lab=vss}
T {comparator ipq} 1400 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -700 0 0 {name=MRop_ipq L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -670 0 0 {name=l105 lab=op_ipq}
C {lab_pin.sym} 1420 -730 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 1380 -700 0 0 {name=l107 lab=clk}
C {lab_pin.sym} 1420 -700 0 0 {name=l108 lab=vdd}
T {reset to vdd} 1440 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -700 0 0 {name=MRon_ipq L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -670 0 0 {name=l109 lab=on_ipq}
C {lab_pin.sym} 1620 -730 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 1580 -700 0 0 {name=l111 lab=clk}
C {lab_pin.sym} 1620 -700 0 0 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -700 0 0 {name=MRx_ipq L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -670 0 0 {name=l113 lab=x_ipq}
C {lab_pin.sym} 1820 -730 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 1780 -700 0 0 {name=l115 lab=clk}
C {lab_pin.sym} 1820 -700 0 0 {name=l116 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -700 0 0 {name=MRy_ipq L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 -670 0 0 {name=l117 lab=y_ipq}
C {lab_pin.sym} 2020 -730 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 1980 -700 0 0 {name=l119 lab=clk}
C {lab_pin.sym} 2020 -700 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -500 0 0 {name=MPop_ipq L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -470 0 0 {name=l121 lab=op_ipq}
C {lab_pin.sym} 1420 -530 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 1380 -500 0 0 {name=l123 lab=on_ipq}
C {lab_pin.sym} 1420 -500 0 0 {name=l124 lab=vdd}
T {latch pull-up} 1440 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -500 0 0 {name=MPon_ipq L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -470 0 0 {name=l125 lab=on_ipq}
C {lab_pin.sym} 1620 -530 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 1580 -500 0 0 {name=l127 lab=op_ipq}
C {lab_pin.sym} 1620 -500 0 0 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -300 0 0 {name=MNop_ipq L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -330 0 0 {name=l129 lab=op_ipq}
C {lab_pin.sym} 1420 -270 0 0 {name=l130 lab=x_ipq}
C {lab_pin.sym} 1380 -300 0 0 {name=l131 lab=on_ipq}
C {lab_pin.sym} 1420 -300 0 0 {name=l132 lab=vss}
T {latch pull-down} 1440 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -300 0 0 {name=MNon_ipq L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -330 0 0 {name=l133 lab=on_ipq}
C {lab_pin.sym} 1620 -270 0 0 {name=l134 lab=y_ipq}
C {lab_pin.sym} 1580 -300 0 0 {name=l135 lab=op_ipq}
C {lab_pin.sym} 1620 -300 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=MIipq_ip L=0.25 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -130 0 0 {name=l137 lab=x_ipq}
C {lab_pin.sym} 1420 -70 0 0 {name=l138 lab=t_ipq}
C {lab_pin.sym} 1380 -100 0 0 {name=l139 lab=g_ipq_ip}
C {lab_pin.sym} 1420 -100 0 0 {name=l140 lab=vss}
T {input, 4.5 mV sigma Vt} 1440 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=MIipq_qp L=0.25 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -130 0 0 {name=l141 lab=x_ipq}
C {lab_pin.sym} 1620 -70 0 0 {name=l142 lab=t_ipq}
C {lab_pin.sym} 1580 -100 0 0 {name=l143 lab=g_ipq_qp}
C {lab_pin.sym} 1620 -100 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -100 0 0 {name=MIipq_in L=0.25 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -130 0 0 {name=l145 lab=y_ipq}
C {lab_pin.sym} 1820 -70 0 0 {name=l146 lab=t_ipq}
C {lab_pin.sym} 1780 -100 0 0 {name=l147 lab=g_ipq_in}
C {lab_pin.sym} 1820 -100 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -100 0 0 {name=MIipq_qn L=0.25 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 -130 0 0 {name=l149 lab=y_ipq}
C {lab_pin.sym} 2020 -70 0 0 {name=l150 lab=t_ipq}
C {lab_pin.sym} 1980 -100 0 0 {name=l151 lab=g_ipq_qn}
C {lab_pin.sym} 2020 -100 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=MTipq L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 70 0 0 {name=l153 lab=t_ipq}
C {lab_pin.sym} 1420 130 0 0 {name=l154 lab=vss}
C {lab_pin.sym} 1380 100 0 0 {name=l155 lab=clk}
C {lab_pin.sym} 1420 100 0 0 {name=l156 lab=vss}
T {clocked tail} 1440 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 300 0 0 {name=MPAipqa L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 330 0 0 {name=l157 lab=e_ipq}
C {lab_pin.sym} 1420 270 0 0 {name=l158 lab=vdd}
C {lab_pin.sym} 1380 300 0 0 {name=l159 lab=op_ipq}
C {lab_pin.sym} 1420 300 0 0 {name=l160 lab=vdd}
T {NAND pair holds the decision} 1440 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MPAipqb L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 330 0 0 {name=l161 lab=e_ipq}
C {lab_pin.sym} 1620 270 0 0 {name=l162 lab=vdd}
C {lab_pin.sym} 1580 300 0 0 {name=l163 lab=eb_ipq}
C {lab_pin.sym} 1620 300 0 0 {name=l164 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=MNAipqa L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 470 0 0 {name=l165 lab=e_ipq}
C {lab_pin.sym} 1420 530 0 0 {name=l166 lab=sa_ipq}
C {lab_pin.sym} 1380 500 0 0 {name=l167 lab=op_ipq}
C {lab_pin.sym} 1420 500 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=MNAipqb L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 470 0 0 {name=l169 lab=sa_ipq}
C {lab_pin.sym} 1620 530 0 0 {name=l170 lab=vss}
C {lab_pin.sym} 1580 500 0 0 {name=l171 lab=eb_ipq}
C {lab_pin.sym} 1620 500 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=MPBipqa L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 330 0 0 {name=l173 lab=eb_ipq}
C {lab_pin.sym} 1820 270 0 0 {name=l174 lab=vdd}
C {lab_pin.sym} 1780 300 0 0 {name=l175 lab=on_ipq}
C {lab_pin.sym} 1820 300 0 0 {name=l176 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=MPBipqb L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 330 0 0 {name=l177 lab=eb_ipq}
C {lab_pin.sym} 2020 270 0 0 {name=l178 lab=vdd}
C {lab_pin.sym} 1980 300 0 0 {name=l179 lab=e_ipq}
C {lab_pin.sym} 2020 300 0 0 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=MNBipqa L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 470 0 0 {name=l181 lab=eb_ipq}
C {lab_pin.sym} 1820 530 0 0 {name=l182 lab=sb_ipq}
C {lab_pin.sym} 1780 500 0 0 {name=l183 lab=on_ipq}
C {lab_pin.sym} 1820 500 0 0 {name=l184 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 500 0 0 {name=MNBipqb L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 470 0 0 {name=l185 lab=sb_ipq}
C {lab_pin.sym} 2020 530 0 0 {name=l186 lab=vss}
C {lab_pin.sym} 1980 500 0 0 {name=l187 lab=e_ipq}
C {lab_pin.sym} 2020 500 0 0 {name=l188 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 750 0 0 {name=CCipq_ip model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 720 0 0 {name=l189 lab=ip}
C {lab_pin.sym} 1400 780 0 0 {name=l190 lab=g_ipq_ip}
T {coupling, 24 fF} 1420 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 950 0 0 {name=RBipq_ip W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 920 0 0 {name=l191 lab=g_ipq_ip}
C {lab_pin.sym} 1500 980 0 0 {name=l192 lab=vcm}
C {lab_pin.sym} 1480 950 0 0 {name=l193 lab=vss}
T {gate bias, 2 ns with the gate} 1520 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 750 0 0 {name=CCipq_qp model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 720 0 0 {name=l194 lab=qp}
C {lab_pin.sym} 1600 780 0 0 {name=l195 lab=g_ipq_qp}
C {sky130_fd_pr/res_high_po.sym} 1700 950 0 0 {name=RBipq_qp W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 920 0 0 {name=l196 lab=g_ipq_qp}
C {lab_pin.sym} 1700 980 0 0 {name=l197 lab=vcm}
C {lab_pin.sym} 1680 950 0 0 {name=l198 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 750 0 0 {name=CCipq_in model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 720 0 0 {name=l199 lab=in}
C {lab_pin.sym} 1800 780 0 0 {name=l200 lab=g_ipq_in}
C {sky130_fd_pr/res_high_po.sym} 1900 950 0 0 {name=RBipq_in W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 920 0 0 {name=l201 lab=g_ipq_in}
C {lab_pin.sym} 1900 980 0 0 {name=l202 lab=vcm}
C {lab_pin.sym} 1880 950 0 0 {name=l203 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 750 0 0 {name=CCipq_qn model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 720 0 0 {name=l204 lab=qn}
C {lab_pin.sym} 2000 780 0 0 {name=l205 lab=g_ipq_qn}
C {sky130_fd_pr/res_high_po.sym} 2100 950 0 0 {name=RBipq_qn W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 920 0 0 {name=l206 lab=g_ipq_qn}
C {lab_pin.sym} 2100 980 0 0 {name=l207 lab=vcm}
C {lab_pin.sym} 2080 950 0 0 {name=l208 lab=vss}
T {comparator i} 2800 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -700 0 0 {name=MRop_i L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 -670 0 0 {name=l209 lab=op_i}
C {lab_pin.sym} 2820 -730 0 0 {name=l210 lab=vdd}
C {lab_pin.sym} 2780 -700 0 0 {name=l211 lab=clk}
C {lab_pin.sym} 2820 -700 0 0 {name=l212 lab=vdd}
T {reset to vdd} 2840 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -700 0 0 {name=MRon_i L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 -670 0 0 {name=l213 lab=on_i}
C {lab_pin.sym} 3020 -730 0 0 {name=l214 lab=vdd}
C {lab_pin.sym} 2980 -700 0 0 {name=l215 lab=clk}
C {lab_pin.sym} 3020 -700 0 0 {name=l216 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -700 0 0 {name=MRx_i L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 -670 0 0 {name=l217 lab=x_i}
C {lab_pin.sym} 3220 -730 0 0 {name=l218 lab=vdd}
C {lab_pin.sym} 3180 -700 0 0 {name=l219 lab=clk}
C {lab_pin.sym} 3220 -700 0 0 {name=l220 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -700 0 0 {name=MRy_i L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3420 -670 0 0 {name=l221 lab=y_i}
C {lab_pin.sym} 3420 -730 0 0 {name=l222 lab=vdd}
C {lab_pin.sym} 3380 -700 0 0 {name=l223 lab=clk}
C {lab_pin.sym} 3420 -700 0 0 {name=l224 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -500 0 0 {name=MPop_i L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 -470 0 0 {name=l225 lab=op_i}
C {lab_pin.sym} 2820 -530 0 0 {name=l226 lab=vdd}
C {lab_pin.sym} 2780 -500 0 0 {name=l227 lab=on_i}
C {lab_pin.sym} 2820 -500 0 0 {name=l228 lab=vdd}
T {latch pull-up} 2840 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -500 0 0 {name=MPon_i L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 -470 0 0 {name=l229 lab=on_i}
C {lab_pin.sym} 3020 -530 0 0 {name=l230 lab=vdd}
C {lab_pin.sym} 2980 -500 0 0 {name=l231 lab=op_i}
C {lab_pin.sym} 3020 -500 0 0 {name=l232 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -300 0 0 {name=MNop_i L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 -330 0 0 {name=l233 lab=op_i}
C {lab_pin.sym} 2820 -270 0 0 {name=l234 lab=x_i}
C {lab_pin.sym} 2780 -300 0 0 {name=l235 lab=on_i}
C {lab_pin.sym} 2820 -300 0 0 {name=l236 lab=vss}
T {latch pull-down} 2840 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -300 0 0 {name=MNon_i L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 -330 0 0 {name=l237 lab=on_i}
C {lab_pin.sym} 3020 -270 0 0 {name=l238 lab=y_i}
C {lab_pin.sym} 2980 -300 0 0 {name=l239 lab=op_i}
C {lab_pin.sym} 3020 -300 0 0 {name=l240 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -100 0 0 {name=MIi_ip L=0.25 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 -130 0 0 {name=l241 lab=x_i}
C {lab_pin.sym} 2820 -70 0 0 {name=l242 lab=t_i}
C {lab_pin.sym} 2780 -100 0 0 {name=l243 lab=g_i_ip}
C {lab_pin.sym} 2820 -100 0 0 {name=l244 lab=vss}
T {input, 4.5 mV sigma Vt} 2840 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -100 0 0 {name=MIi_in L=0.25 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 -130 0 0 {name=l245 lab=y_i}
C {lab_pin.sym} 3020 -70 0 0 {name=l246 lab=t_i}
C {lab_pin.sym} 2980 -100 0 0 {name=l247 lab=g_i_in}
C {lab_pin.sym} 3020 -100 0 0 {name=l248 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -100 0 0 {name=MIi_qp L=0.25 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 -130 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 3220 -70 0 0 {name=l250 lab=t_i}
C {lab_pin.sym} 3180 -100 0 0 {name=l251 lab=g_i_qp}
C {lab_pin.sym} 3220 -100 0 0 {name=l252 lab=vss}
T {dummy, matches Q load} 3240 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -100 0 0 {name=MIi_qn L=0.25 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3420 -130 0 0 {name=l253 lab=vdd}
C {lab_pin.sym} 3420 -70 0 0 {name=l254 lab=t_i}
C {lab_pin.sym} 3380 -100 0 0 {name=l255 lab=g_i_qn}
C {lab_pin.sym} 3420 -100 0 0 {name=l256 lab=vss}
T {dummy, matches Q load} 3440 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 100 0 0 {name=MTi L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 70 0 0 {name=l257 lab=t_i}
C {lab_pin.sym} 2820 130 0 0 {name=l258 lab=vss}
C {lab_pin.sym} 2780 100 0 0 {name=l259 lab=clk}
C {lab_pin.sym} 2820 100 0 0 {name=l260 lab=vss}
T {clocked tail} 2840 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 300 0 0 {name=MPAia L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 330 0 0 {name=l261 lab=e_i}
C {lab_pin.sym} 2820 270 0 0 {name=l262 lab=vdd}
C {lab_pin.sym} 2780 300 0 0 {name=l263 lab=op_i}
C {lab_pin.sym} 2820 300 0 0 {name=l264 lab=vdd}
T {NAND pair holds the decision} 2840 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 300 0 0 {name=MPAib L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 330 0 0 {name=l265 lab=e_i}
C {lab_pin.sym} 3020 270 0 0 {name=l266 lab=vdd}
C {lab_pin.sym} 2980 300 0 0 {name=l267 lab=eb_i}
C {lab_pin.sym} 3020 300 0 0 {name=l268 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 500 0 0 {name=MNAia L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 470 0 0 {name=l269 lab=e_i}
C {lab_pin.sym} 2820 530 0 0 {name=l270 lab=sa_i}
C {lab_pin.sym} 2780 500 0 0 {name=l271 lab=op_i}
C {lab_pin.sym} 2820 500 0 0 {name=l272 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 500 0 0 {name=MNAib L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 470 0 0 {name=l273 lab=sa_i}
C {lab_pin.sym} 3020 530 0 0 {name=l274 lab=vss}
C {lab_pin.sym} 2980 500 0 0 {name=l275 lab=eb_i}
C {lab_pin.sym} 3020 500 0 0 {name=l276 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 300 0 0 {name=MPBia L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 330 0 0 {name=l277 lab=eb_i}
C {lab_pin.sym} 3220 270 0 0 {name=l278 lab=vdd}
C {lab_pin.sym} 3180 300 0 0 {name=l279 lab=on_i}
C {lab_pin.sym} 3220 300 0 0 {name=l280 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3400 300 0 0 {name=MPBib L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3420 330 0 0 {name=l281 lab=eb_i}
C {lab_pin.sym} 3420 270 0 0 {name=l282 lab=vdd}
C {lab_pin.sym} 3380 300 0 0 {name=l283 lab=e_i}
C {lab_pin.sym} 3420 300 0 0 {name=l284 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3200 500 0 0 {name=MNBia L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 470 0 0 {name=l285 lab=eb_i}
C {lab_pin.sym} 3220 530 0 0 {name=l286 lab=sb_i}
C {lab_pin.sym} 3180 500 0 0 {name=l287 lab=on_i}
C {lab_pin.sym} 3220 500 0 0 {name=l288 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3400 500 0 0 {name=MNBib L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3420 470 0 0 {name=l289 lab=sb_i}
C {lab_pin.sym} 3420 530 0 0 {name=l290 lab=vss}
C {lab_pin.sym} 3380 500 0 0 {name=l291 lab=e_i}
C {lab_pin.sym} 3420 500 0 0 {name=l292 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 750 0 0 {name=CCi_ip model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 720 0 0 {name=l293 lab=ip}
C {lab_pin.sym} 2800 780 0 0 {name=l294 lab=g_i_ip}
T {coupling, 24 fF} 2820 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2900 950 0 0 {name=RBi_ip W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2900 920 0 0 {name=l295 lab=g_i_ip}
C {lab_pin.sym} 2900 980 0 0 {name=l296 lab=vcm}
C {lab_pin.sym} 2880 950 0 0 {name=l297 lab=vss}
T {gate bias, 2 ns with the gate} 2920 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 750 0 0 {name=CCi_in model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 720 0 0 {name=l298 lab=in}
C {lab_pin.sym} 3000 780 0 0 {name=l299 lab=g_i_in}
C {sky130_fd_pr/res_high_po.sym} 3100 950 0 0 {name=RBi_in W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3100 920 0 0 {name=l300 lab=g_i_in}
C {lab_pin.sym} 3100 980 0 0 {name=l301 lab=vcm}
C {lab_pin.sym} 3080 950 0 0 {name=l302 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 750 0 0 {name=CCi_qp model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3200 720 0 0 {name=l303 lab=qp}
C {lab_pin.sym} 3200 780 0 0 {name=l304 lab=g_i_qp}
C {sky130_fd_pr/res_high_po.sym} 3300 950 0 0 {name=RBi_qp W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3300 920 0 0 {name=l305 lab=g_i_qp}
C {lab_pin.sym} 3300 980 0 0 {name=l306 lab=vcm}
C {lab_pin.sym} 3280 950 0 0 {name=l307 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 750 0 0 {name=CCi_qn model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3400 720 0 0 {name=l308 lab=qn}
C {lab_pin.sym} 3400 780 0 0 {name=l309 lab=g_i_qn}
C {sky130_fd_pr/res_high_po.sym} 3500 950 0 0 {name=RBi_qn W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3500 920 0 0 {name=l310 lab=g_i_qn}
C {lab_pin.sym} 3500 980 0 0 {name=l311 lab=vcm}
C {lab_pin.sym} 3480 950 0 0 {name=l312 lab=vss}
T {input common mode, 1.25 V} 4400 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 4400 -700 0 0 {name=RCMT W=0.35 L=22 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4400 -730 0 0 {name=l313 lab=vdd}
C {lab_pin.sym} 4400 -670 0 0 {name=l314 lab=vcm}
C {lab_pin.sym} 4380 -700 0 0 {name=l315 lab=vss}
T {divider, 4 uA} 4420 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4400 -500 0 0 {name=RCMB W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4400 -530 0 0 {name=l316 lab=vcm}
C {lab_pin.sym} 4400 -470 0 0 {name=l317 lab=vss}
C {lab_pin.sym} 4380 -500 0 0 {name=l318 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4600 -600 0 0 {name=CCM model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 4600 -630 0 0 {name=l319 lab=vcm}
C {lab_pin.sym} 4600 -570 0 0 {name=l320 lab=vss}
T {holds vcm against kickback} 4620 -610 0 0 0.2 0.2 {}
T {clock buffer, sharpens the sampling edge} 4400 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -100 0 0 {name=MPK1 L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4420 -70 0 0 {name=l321 lab=clkb}
C {lab_pin.sym} 4420 -130 0 0 {name=l322 lab=vdd}
C {lab_pin.sym} 4380 -100 0 0 {name=l323 lab=sclk}
C {lab_pin.sym} 4420 -100 0 0 {name=l324 lab=vdd}
T {light load on sclk} 4440 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 100 0 0 {name=MNK1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4420 70 0 0 {name=l325 lab=clkb}
C {lab_pin.sym} 4420 130 0 0 {name=l326 lab=vss}
C {lab_pin.sym} 4380 100 0 0 {name=l327 lab=sclk}
C {lab_pin.sym} 4420 100 0 0 {name=l328 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4700 -100 0 0 {name=MPK2 L=0.15 W=12 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4720 -70 0 0 {name=l329 lab=clk}
C {lab_pin.sym} 4720 -130 0 0 {name=l330 lab=vdd}
C {lab_pin.sym} 4680 -100 0 0 {name=l331 lab=clkb}
C {lab_pin.sym} 4720 -100 0 0 {name=l332 lab=vdd}
T {drives 3 tails and 12 resets} 4740 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4700 100 0 0 {name=MNK2 L=0.15 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4720 70 0 0 {name=l333 lab=clk}
C {lab_pin.sym} 4720 130 0 0 {name=l334 lab=vss}
C {lab_pin.sym} 4680 100 0 0 {name=l335 lab=clkb}
C {lab_pin.sym} 4720 100 0 0 {name=l336 lab=vss}
T {estimated wire loads} 0 1240 0 0 0.3 0.3 {}
C {capa.sym} 0 1300 0 0 {name=CW1 m=1 value=2f}
C {lab_pin.sym} 0 1270 0 0 {name=l337 lab=g_imq_ip}
C {lab_pin.sym} 0 1330 0 0 {name=l338 lab=vss}
C {capa.sym} 80 1300 0 0 {name=CW2 m=1 value=2f}
C {lab_pin.sym} 80 1270 0 0 {name=l339 lab=g_imq_qn}
C {lab_pin.sym} 80 1330 0 0 {name=l340 lab=vss}
C {capa.sym} 160 1300 0 0 {name=CW3 m=1 value=2f}
C {lab_pin.sym} 160 1270 0 0 {name=l341 lab=g_imq_in}
C {lab_pin.sym} 160 1330 0 0 {name=l342 lab=vss}
C {capa.sym} 240 1300 0 0 {name=CW4 m=1 value=2f}
C {lab_pin.sym} 240 1270 0 0 {name=l343 lab=g_imq_qp}
C {lab_pin.sym} 240 1330 0 0 {name=l344 lab=vss}
C {capa.sym} 320 1300 0 0 {name=CW5 m=1 value=2f}
C {lab_pin.sym} 320 1270 0 0 {name=l345 lab=x_imq}
C {lab_pin.sym} 320 1330 0 0 {name=l346 lab=vss}
C {capa.sym} 400 1300 0 0 {name=CW6 m=1 value=2f}
C {lab_pin.sym} 400 1270 0 0 {name=l347 lab=y_imq}
C {lab_pin.sym} 400 1330 0 0 {name=l348 lab=vss}
C {capa.sym} 480 1300 0 0 {name=CW7 m=1 value=2f}
C {lab_pin.sym} 480 1270 0 0 {name=l349 lab=op_imq}
C {lab_pin.sym} 480 1330 0 0 {name=l350 lab=vss}
C {capa.sym} 560 1300 0 0 {name=CW8 m=1 value=2f}
C {lab_pin.sym} 560 1270 0 0 {name=l351 lab=on_imq}
C {lab_pin.sym} 560 1330 0 0 {name=l352 lab=vss}
C {capa.sym} 640 1300 0 0 {name=CW9 m=1 value=2f}
C {lab_pin.sym} 640 1270 0 0 {name=l353 lab=t_imq}
C {lab_pin.sym} 640 1330 0 0 {name=l354 lab=vss}
C {capa.sym} 720 1300 0 0 {name=CW10 m=1 value=5f}
C {lab_pin.sym} 720 1270 0 0 {name=l355 lab=e_imq}
C {lab_pin.sym} 720 1330 0 0 {name=l356 lab=vss}
C {capa.sym} 0 1420 0 0 {name=CW11 m=1 value=2f}
C {lab_pin.sym} 0 1390 0 0 {name=l357 lab=eb_imq}
C {lab_pin.sym} 0 1450 0 0 {name=l358 lab=vss}
C {capa.sym} 80 1420 0 0 {name=CW12 m=1 value=2f}
C {lab_pin.sym} 80 1390 0 0 {name=l359 lab=g_ipq_ip}
C {lab_pin.sym} 80 1450 0 0 {name=l360 lab=vss}
C {capa.sym} 160 1420 0 0 {name=CW13 m=1 value=2f}
C {lab_pin.sym} 160 1390 0 0 {name=l361 lab=g_ipq_qp}
C {lab_pin.sym} 160 1450 0 0 {name=l362 lab=vss}
C {capa.sym} 240 1420 0 0 {name=CW14 m=1 value=2f}
C {lab_pin.sym} 240 1390 0 0 {name=l363 lab=g_ipq_in}
C {lab_pin.sym} 240 1450 0 0 {name=l364 lab=vss}
C {capa.sym} 320 1420 0 0 {name=CW15 m=1 value=2f}
C {lab_pin.sym} 320 1390 0 0 {name=l365 lab=g_ipq_qn}
C {lab_pin.sym} 320 1450 0 0 {name=l366 lab=vss}
C {capa.sym} 400 1420 0 0 {name=CW16 m=1 value=2f}
C {lab_pin.sym} 400 1390 0 0 {name=l367 lab=x_ipq}
C {lab_pin.sym} 400 1450 0 0 {name=l368 lab=vss}
C {capa.sym} 480 1420 0 0 {name=CW17 m=1 value=2f}
C {lab_pin.sym} 480 1390 0 0 {name=l369 lab=y_ipq}
C {lab_pin.sym} 480 1450 0 0 {name=l370 lab=vss}
C {capa.sym} 560 1420 0 0 {name=CW18 m=1 value=2f}
C {lab_pin.sym} 560 1390 0 0 {name=l371 lab=op_ipq}
C {lab_pin.sym} 560 1450 0 0 {name=l372 lab=vss}
C {capa.sym} 640 1420 0 0 {name=CW19 m=1 value=2f}
C {lab_pin.sym} 640 1390 0 0 {name=l373 lab=on_ipq}
C {lab_pin.sym} 640 1450 0 0 {name=l374 lab=vss}
C {capa.sym} 720 1420 0 0 {name=CW20 m=1 value=2f}
C {lab_pin.sym} 720 1390 0 0 {name=l375 lab=t_ipq}
C {lab_pin.sym} 720 1450 0 0 {name=l376 lab=vss}
C {capa.sym} 0 1540 0 0 {name=CW21 m=1 value=5f}
C {lab_pin.sym} 0 1510 0 0 {name=l377 lab=e_ipq}
C {lab_pin.sym} 0 1570 0 0 {name=l378 lab=vss}
C {capa.sym} 80 1540 0 0 {name=CW22 m=1 value=2f}
C {lab_pin.sym} 80 1510 0 0 {name=l379 lab=eb_ipq}
C {lab_pin.sym} 80 1570 0 0 {name=l380 lab=vss}
C {capa.sym} 160 1540 0 0 {name=CW23 m=1 value=2f}
C {lab_pin.sym} 160 1510 0 0 {name=l381 lab=g_i_ip}
C {lab_pin.sym} 160 1570 0 0 {name=l382 lab=vss}
C {capa.sym} 240 1540 0 0 {name=CW24 m=1 value=2f}
C {lab_pin.sym} 240 1510 0 0 {name=l383 lab=g_i_in}
C {lab_pin.sym} 240 1570 0 0 {name=l384 lab=vss}
C {capa.sym} 320 1540 0 0 {name=CW25 m=1 value=2f}
C {lab_pin.sym} 320 1510 0 0 {name=l385 lab=g_i_qp}
C {lab_pin.sym} 320 1570 0 0 {name=l386 lab=vss}
C {capa.sym} 400 1540 0 0 {name=CW26 m=1 value=2f}
C {lab_pin.sym} 400 1510 0 0 {name=l387 lab=g_i_qn}
C {lab_pin.sym} 400 1570 0 0 {name=l388 lab=vss}
C {capa.sym} 480 1540 0 0 {name=CW27 m=1 value=2f}
C {lab_pin.sym} 480 1510 0 0 {name=l389 lab=x_i}
C {lab_pin.sym} 480 1570 0 0 {name=l390 lab=vss}
C {capa.sym} 560 1540 0 0 {name=CW28 m=1 value=2f}
C {lab_pin.sym} 560 1510 0 0 {name=l391 lab=y_i}
C {lab_pin.sym} 560 1570 0 0 {name=l392 lab=vss}
C {capa.sym} 640 1540 0 0 {name=CW29 m=1 value=2f}
C {lab_pin.sym} 640 1510 0 0 {name=l393 lab=op_i}
C {lab_pin.sym} 640 1570 0 0 {name=l394 lab=vss}
C {capa.sym} 720 1540 0 0 {name=CW30 m=1 value=2f}
C {lab_pin.sym} 720 1510 0 0 {name=l395 lab=on_i}
C {lab_pin.sym} 720 1570 0 0 {name=l396 lab=vss}
C {capa.sym} 0 1660 0 0 {name=CW31 m=1 value=2f}
C {lab_pin.sym} 0 1630 0 0 {name=l397 lab=t_i}
C {lab_pin.sym} 0 1690 0 0 {name=l398 lab=vss}
C {capa.sym} 80 1660 0 0 {name=CW32 m=1 value=5f}
C {lab_pin.sym} 80 1630 0 0 {name=l399 lab=e_i}
C {lab_pin.sym} 80 1690 0 0 {name=l400 lab=vss}
C {capa.sym} 160 1660 0 0 {name=CW33 m=1 value=2f}
C {lab_pin.sym} 160 1630 0 0 {name=l401 lab=eb_i}
C {lab_pin.sym} 160 1690 0 0 {name=l402 lab=vss}
C {capa.sym} 240 1660 0 0 {name=CW34 m=1 value=5f}
C {lab_pin.sym} 240 1630 0 0 {name=l403 lab=ip}
C {lab_pin.sym} 240 1690 0 0 {name=l404 lab=vss}
C {capa.sym} 320 1660 0 0 {name=CW35 m=1 value=5f}
C {lab_pin.sym} 320 1630 0 0 {name=l405 lab=in}
C {lab_pin.sym} 320 1690 0 0 {name=l406 lab=vss}
C {capa.sym} 400 1660 0 0 {name=CW36 m=1 value=5f}
C {lab_pin.sym} 400 1630 0 0 {name=l407 lab=qp}
C {lab_pin.sym} 400 1690 0 0 {name=l408 lab=vss}
C {capa.sym} 480 1660 0 0 {name=CW37 m=1 value=5f}
C {lab_pin.sym} 480 1630 0 0 {name=l409 lab=qn}
C {lab_pin.sym} 480 1690 0 0 {name=l410 lab=vss}
C {capa.sym} 560 1660 0 0 {name=CW38 m=1 value=5f}
C {lab_pin.sym} 560 1630 0 0 {name=l411 lab=sclk}
C {lab_pin.sym} 560 1690 0 0 {name=l412 lab=vss}
C {capa.sym} 640 1660 0 0 {name=CW39 m=1 value=3f}
C {lab_pin.sym} 640 1630 0 0 {name=l413 lab=clkb}
C {lab_pin.sym} 640 1690 0 0 {name=l414 lab=vss}
C {capa.sym} 720 1660 0 0 {name=CW40 m=1 value=15f}
C {lab_pin.sym} 720 1630 0 0 {name=l415 lab=clk}
C {lab_pin.sym} 720 1690 0 0 {name=l416 lab=vss}
C {capa.sym} 0 1780 0 0 {name=CW41 m=1 value=10f}
C {lab_pin.sym} 0 1750 0 0 {name=l417 lab=vcm}
C {lab_pin.sym} 0 1810 0 0 {name=l418 lab=vss}
