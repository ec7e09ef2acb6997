v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sq_peakdet: TI-TQ peak detector with hold and comparator} -400 -600 0 0 0.4 0.4 {}
C {iopin.sym} -400 -540 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -520 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -500 0 0 {name=p3 lab=vbp}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=ti}
C {ipin.sym} -400 -460 0 0 {name=p5 lab=tq}
C {ipin.sym} -400 -440 0 0 {name=p6 lab=clk}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=pd_clear}
C {ipin.sym} -400 -400 0 0 {name=p8 lab=pd_load}
C {opin.sym} -400 -380 0 0 {name=p9 lab=bigger}
T {rectifier bias} 0 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -450 0 0 {name=MB1 L=1 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {one vbp finger, 25 uA} 40 -460 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -420 0 0 {name=l1 lab=vg}
C {lab_pin.sym} -20 -450 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -480 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -450 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MB2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {replica of the rectifier devices} 40 -310 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -330 0 0 {name=l5 lab=vg}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=vg}
C {lab_pin.sym} 20 -270 0 0 {name=l7 lab=vm}
C {lab_pin.sym} 20 -300 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 20 -150 0 0 {name=RM W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
T {sets vm, the cleared hold level} 40 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -180 0 0 {name=l9 lab=vm}
C {lab_pin.sym} 20 -120 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 0 -150 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -300 0 0 {name=CB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {holds vg against the gate feeds} 220 -310 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 -330 0 0 {name=l12 lab=vg}
C {lab_pin.sym} 200 -270 0 0 {name=l13 lab=vss}
T {full-wave rectifier} 500 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -450 0 0 {name=CI model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {AC coupling from TI, 50 fF} 520 -460 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -480 0 0 {name=l14 lab=gi}
C {lab_pin.sym} 500 -420 0 0 {name=l15 lab=ti}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -450 0 0 {name=CQ model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {AC coupling from TQ, 50 fF} 720 -460 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 -480 0 0 {name=l16 lab=gq}
C {lab_pin.sym} 700 -420 0 0 {name=l17 lab=tq}
C {sky130_fd_pr/res_high_po.sym} 500 -300 0 0 {name=RI W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
T {gate feed, 47 kohm} 520 -310 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -330 0 0 {name=l18 lab=vg}
C {lab_pin.sym} 500 -270 0 0 {name=l19 lab=gi}
C {lab_pin.sym} 480 -300 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 -300 0 0 {name=RQ W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -330 0 0 {name=l21 lab=vg}
C {lab_pin.sym} 700 -270 0 0 {name=l22 lab=gq}
C {lab_pin.sym} 680 -300 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -150 0 0 {name=MRI L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {follower on TI} 540 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -180 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 480 -150 0 0 {name=l25 lab=gi}
C {lab_pin.sym} 520 -120 0 0 {name=l26 lab=pk}
C {lab_pin.sym} 520 -150 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 -150 0 0 {name=MRQ L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {follower on TQ, shares pk} 740 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -180 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 680 -150 0 0 {name=l29 lab=gq}
C {lab_pin.sym} 720 -120 0 0 {name=l30 lab=pk}
C {lab_pin.sym} 720 -150 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -150 0 0 {name=CPK model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {peak store} 920 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 -180 0 0 {name=l32 lab=pk}
C {lab_pin.sym} 900 -120 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 -150 0 0 {name=RS W=0.35 L=45 model=res_high_po spiceprefix=X mult=1}
T {discharge, about 15 uA} 1020 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 -180 0 0 {name=l34 lab=pk}
C {lab_pin.sym} 1000 -120 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 980 -150 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 -300 0 0 {name=RF W=1 L=6 model=res_high_po spiceprefix=X mult=1}
T {ripple filter, 2 kohm} 1120 -310 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 -330 0 0 {name=l37 lab=pk}
C {lab_pin.sym} 1100 -270 0 0 {name=l38 lab=pkf}
C {lab_pin.sym} 1080 -300 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -150 0 0 {name=CF model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
T {4 pF, 80 times a sample cap, so a load barely dips it} 1120 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 -180 0 0 {name=l40 lab=pkf}
C {lab_pin.sym} 1100 -120 0 0 {name=l41 lab=vss}
T {sample gates, identical NOR2 for both paths} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MGP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {input tied low} 40 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 130 0 0 {name=l42 lab=gpm}
C {lab_pin.sym} -20 100 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 20 70 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 20 100 0 0 {name=l45 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MGP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 230 0 0 {name=l46 lab=gp}
C {lab_pin.sym} -20 200 0 0 {name=l47 lab=clk}
C {lab_pin.sym} 20 170 0 0 {name=l48 lab=gpm}
C {lab_pin.sym} 20 200 0 0 {name=l49 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MGP3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {present switch on while clk is low} 40 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 0 {name=l50 lab=gp}
C {lab_pin.sym} -20 300 0 0 {name=l51 lab=clk}
C {lab_pin.sym} 20 330 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MGP4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 270 0 0 {name=l54 lab=gp}
C {lab_pin.sym} 180 300 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 220 330 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 220 300 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MGH1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 130 0 0 {name=l58 lab=ghm}
C {lab_pin.sym} 380 100 0 0 {name=l59 lab=ldb}
C {lab_pin.sym} 420 70 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 420 100 0 0 {name=l61 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MGH2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 230 0 0 {name=l62 lab=gh}
C {lab_pin.sym} 380 200 0 0 {name=l63 lab=clk}
C {lab_pin.sym} 420 170 0 0 {name=l64 lab=ghm}
C {lab_pin.sym} 420 200 0 0 {name=l65 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MGH3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {hold switch on while clk is low and pd_load is high} 440 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 270 0 0 {name=l66 lab=gh}
C {lab_pin.sym} 380 300 0 0 {name=l67 lab=clk}
C {lab_pin.sym} 420 330 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MGH4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 270 0 0 {name=l70 lab=gh}
C {lab_pin.sym} 580 300 0 0 {name=l71 lab=ldb}
C {lab_pin.sym} 620 330 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=MLD1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 130 0 0 {name=l74 lab=ldb}
C {lab_pin.sym} 780 100 0 0 {name=l75 lab=pd_load}
C {lab_pin.sym} 820 70 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 820 100 0 0 {name=l77 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MLD2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {load inverter} 840 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 270 0 0 {name=l78 lab=ldb}
C {lab_pin.sym} 780 300 0 0 {name=l79 lab=pd_load}
C {lab_pin.sym} 820 330 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l81 lab=vss}
T {track-and-hold, present and held alike} 1000 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 150 0 0 {name=MSP L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {present sample} 1040 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 120 0 0 {name=l82 lab=pkf}
C {lab_pin.sym} 980 150 0 0 {name=l83 lab=gp}
C {lab_pin.sym} 1020 180 0 0 {name=l84 lab=pr}
C {lab_pin.sym} 1020 150 0 0 {name=l85 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 150 0 0 {name=MSH L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {hold sample} 1340 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 120 0 0 {name=l86 lab=pkf}
C {lab_pin.sym} 1280 150 0 0 {name=l87 lab=gh}
C {lab_pin.sym} 1320 180 0 0 {name=l88 lab=hd}
C {lab_pin.sym} 1320 150 0 0 {name=l89 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 300 0 0 {name=CP model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {sample cap, 50 fF} 1020 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 270 0 0 {name=l90 lab=pr}
C {lab_pin.sym} 1000 330 0 0 {name=l91 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 300 0 0 {name=CH model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {hold cap, equal to CP} 1320 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 270 0 0 {name=l92 lab=hd}
C {lab_pin.sym} 1300 330 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 450 0 0 {name=MCP L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {dummy of the clear switch} 1040 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 420 0 0 {name=l94 lab=vm}
C {lab_pin.sym} 980 450 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1020 480 0 0 {name=l96 lab=pr}
C {lab_pin.sym} 1020 450 0 0 {name=l97 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 450 0 0 {name=MCH L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clear to vm, below any peak} 1340 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 420 0 0 {name=l98 lab=vm}
C {lab_pin.sym} 1280 450 0 0 {name=l99 lab=pd_clear}
C {lab_pin.sym} 1320 480 0 0 {name=l100 lab=hd}
C {lab_pin.sym} 1320 450 0 0 {name=l101 lab=vss}
T {StrongARM comparator, evaluates while clk is high} 0 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=MC1 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {input pair, low threshold for inputs near 0.6 V} 40 990 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 970 0 0 {name=l102 lab=x1}
C {lab_pin.sym} -20 1000 0 0 {name=l103 lab=pr}
C {lab_pin.sym} 20 1030 0 0 {name=l104 lab=tl}
C {lab_pin.sym} 20 1000 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1000 0 0 {name=MC2 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 970 0 0 {name=l106 lab=x2}
C {lab_pin.sym} 280 1000 0 0 {name=l107 lab=hd}
C {lab_pin.sym} 320 1030 0 0 {name=l108 lab=tl}
C {lab_pin.sym} 320 1000 0 0 {name=l109 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 1150 0 0 {name=MC3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {tail} 190 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 170 1120 0 0 {name=l110 lab=tl}
C {lab_pin.sym} 130 1150 0 0 {name=l111 lab=clkd}
C {lab_pin.sym} 170 1180 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 170 1150 0 0 {name=l113 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 850 0 0 {name=MC4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 820 0 0 {name=l114 lab=o1}
C {lab_pin.sym} -20 850 0 0 {name=l115 lab=o2}
C {lab_pin.sym} 20 880 0 0 {name=l116 lab=x1}
C {lab_pin.sym} 20 850 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 850 0 0 {name=MC5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 820 0 0 {name=l118 lab=o2}
C {lab_pin.sym} 280 850 0 0 {name=l119 lab=o1}
C {lab_pin.sym} 320 880 0 0 {name=l120 lab=x2}
C {lab_pin.sym} 320 850 0 0 {name=l121 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MC6 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {latch} 40 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 730 0 0 {name=l122 lab=o1}
C {lab_pin.sym} -20 700 0 0 {name=l123 lab=o2}
C {lab_pin.sym} 20 670 0 0 {name=l124 lab=vdd}
C {lab_pin.sym} 20 700 0 0 {name=l125 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 700 0 0 {name=MC7 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 730 0 0 {name=l126 lab=o2}
C {lab_pin.sym} 280 700 0 0 {name=l127 lab=o1}
C {lab_pin.sym} 320 670 0 0 {name=l128 lab=vdd}
C {lab_pin.sym} 320 700 0 0 {name=l129 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 700 0 0 {name=MC8 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {reset while clk is low} 640 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 730 0 0 {name=l130 lab=o1}
C {lab_pin.sym} 580 700 0 0 {name=l131 lab=clkd}
C {lab_pin.sym} 620 670 0 0 {name=l132 lab=vdd}
C {lab_pin.sym} 620 700 0 0 {name=l133 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 700 0 0 {name=MC9 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 730 0 0 {name=l134 lab=o2}
C {lab_pin.sym} 780 700 0 0 {name=l135 lab=clkd}
C {lab_pin.sym} 820 670 0 0 {name=l136 lab=vdd}
C {lab_pin.sym} 820 700 0 0 {name=l137 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 850 0 0 {name=MC10 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 880 0 0 {name=l138 lab=x1}
C {lab_pin.sym} 580 850 0 0 {name=l139 lab=clkd}
C {lab_pin.sym} 620 820 0 0 {name=l140 lab=vdd}
C {lab_pin.sym} 620 850 0 0 {name=l141 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 850 0 0 {name=MC11 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 880 0 0 {name=l142 lab=x2}
C {lab_pin.sym} 780 850 0 0 {name=l143 lab=clkd}
C {lab_pin.sym} 820 820 0 0 {name=l144 lab=vdd}
C {lab_pin.sym} 820 850 0 0 {name=l145 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1200 0 0 {name=MD1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {delay, so the sample switches open first} 1040 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 1230 0 0 {name=l146 lab=clkb}
C {lab_pin.sym} 980 1200 0 0 {name=l147 lab=clk}
C {lab_pin.sym} 1020 1170 0 0 {name=l148 lab=vdd}
C {lab_pin.sym} 1020 1200 0 0 {name=l149 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1350 0 0 {name=MD2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 1320 0 0 {name=l150 lab=clkb}
C {lab_pin.sym} 980 1350 0 0 {name=l151 lab=clk}
C {lab_pin.sym} 1020 1380 0 0 {name=l152 lab=vss}
C {lab_pin.sym} 1020 1350 0 0 {name=l153 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1200 0 0 {name=MD3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 1230 0 0 {name=l154 lab=clkd}
C {lab_pin.sym} 1280 1200 0 0 {name=l155 lab=clkb}
C {lab_pin.sym} 1320 1170 0 0 {name=l156 lab=vdd}
C {lab_pin.sym} 1320 1200 0 0 {name=l157 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1350 0 0 {name=MD4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 1320 0 0 {name=l158 lab=clkd}
C {lab_pin.sym} 1280 1350 0 0 {name=l159 lab=clkb}
C {lab_pin.sym} 1320 1380 0 0 {name=l160 lab=vss}
C {lab_pin.sym} 1320 1350 0 0 {name=l161 lab=vss}
T {buffered NOR latch holds the decision through reset} 1600 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 700 0 0 {name=MB3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {equal loads on o1 and o2 in every state} 1640 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 730 0 0 {name=l162 lab=s1}
C {lab_pin.sym} 1580 700 0 0 {name=l163 lab=o1}
C {lab_pin.sym} 1620 670 0 0 {name=l164 lab=vdd}
C {lab_pin.sym} 1620 700 0 0 {name=l165 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 850 0 0 {name=MB4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 820 0 0 {name=l166 lab=s1}
C {lab_pin.sym} 1580 850 0 0 {name=l167 lab=o1}
C {lab_pin.sym} 1620 880 0 0 {name=l168 lab=vss}
C {lab_pin.sym} 1620 850 0 0 {name=l169 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 700 0 0 {name=MB5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 730 0 0 {name=l170 lab=s2}
C {lab_pin.sym} 1780 700 0 0 {name=l171 lab=o2}
C {lab_pin.sym} 1820 670 0 0 {name=l172 lab=vdd}
C {lab_pin.sym} 1820 700 0 0 {name=l173 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 850 0 0 {name=MB6 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 820 0 0 {name=l174 lab=s2}
C {lab_pin.sym} 1780 850 0 0 {name=l175 lab=o2}
C {lab_pin.sym} 1820 880 0 0 {name=l176 lab=vss}
C {lab_pin.sym} 1820 850 0 0 {name=l177 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 700 0 0 {name=ML1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {q = 1 once s1 rises} 2040 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 730 0 0 {name=l178 lab=lq}
C {lab_pin.sym} 1980 700 0 0 {name=l179 lab=s2}
C {lab_pin.sym} 2020 670 0 0 {name=l180 lab=vdd}
C {lab_pin.sym} 2020 700 0 0 {name=l181 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 850 0 0 {name=ML2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 880 0 0 {name=l182 lab=q}
C {lab_pin.sym} 1980 850 0 0 {name=l183 lab=qb}
C {lab_pin.sym} 2020 820 0 0 {name=l184 lab=lq}
C {lab_pin.sym} 2020 850 0 0 {name=l185 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1000 0 0 {name=ML3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 970 0 0 {name=l186 lab=q}
C {lab_pin.sym} 1980 1000 0 0 {name=l187 lab=s2}
C {lab_pin.sym} 2020 1030 0 0 {name=l188 lab=vss}
C {lab_pin.sym} 2020 1000 0 0 {name=l189 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1000 0 0 {name=ML4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 970 0 0 {name=l190 lab=q}
C {lab_pin.sym} 2180 1000 0 0 {name=l191 lab=qb}
C {lab_pin.sym} 2220 1030 0 0 {name=l192 lab=vss}
C {lab_pin.sym} 2220 1000 0 0 {name=l193 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 700 0 0 {name=ML5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 730 0 0 {name=l194 lab=lqb}
C {lab_pin.sym} 2380 700 0 0 {name=l195 lab=s1}
C {lab_pin.sym} 2420 670 0 0 {name=l196 lab=vdd}
C {lab_pin.sym} 2420 700 0 0 {name=l197 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 850 0 0 {name=ML6 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 880 0 0 {name=l198 lab=qb}
C {lab_pin.sym} 2380 850 0 0 {name=l199 lab=q}
C {lab_pin.sym} 2420 820 0 0 {name=l200 lab=lqb}
C {lab_pin.sym} 2420 850 0 0 {name=l201 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1000 0 0 {name=ML7 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 970 0 0 {name=l202 lab=qb}
C {lab_pin.sym} 2380 1000 0 0 {name=l203 lab=s1}
C {lab_pin.sym} 2420 1030 0 0 {name=l204 lab=vss}
C {lab_pin.sym} 2420 1000 0 0 {name=l205 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1000 0 0 {name=ML8 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 970 0 0 {name=l206 lab=qb}
C {lab_pin.sym} 2580 1000 0 0 {name=l207 lab=q}
C {lab_pin.sym} 2620 1030 0 0 {name=l208 lab=vss}
C {lab_pin.sym} 2620 1000 0 0 {name=l209 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 700 0 0 {name=MO1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {output inverter} 2840 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 730 0 0 {name=l210 lab=bigger}
C {lab_pin.sym} 2780 700 0 0 {name=l211 lab=qb}
C {lab_pin.sym} 2820 670 0 0 {name=l212 lab=vdd}
C {lab_pin.sym} 2820 700 0 0 {name=l213 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 850 0 0 {name=MO2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 820 0 0 {name=l214 lab=bigger}
C {lab_pin.sym} 2780 850 0 0 {name=l215 lab=qb}
C {lab_pin.sym} 2820 880 0 0 {name=l216 lab=vss}
C {lab_pin.sym} 2820 850 0 0 {name=l217 lab=vss}
T {estimated wire loads} 3200 -590 0 0 0.3 0.3 {}
C {capa.sym} 3200 -450 0 0 {name=CW1 m=1 value=10f}
C {lab_pin.sym} 3200 -480 0 0 {name=l218 lab=ti}
C {lab_pin.sym} 3200 -420 0 0 {name=l219 lab=vss}
C {capa.sym} 3300 -450 0 0 {name=CW2 m=1 value=10f}
C {lab_pin.sym} 3300 -480 0 0 {name=l220 lab=tq}
C {lab_pin.sym} 3300 -420 0 0 {name=l221 lab=vss}
C {capa.sym} 3400 -450 0 0 {name=CW3 m=1 value=2f}
C {lab_pin.sym} 3400 -480 0 0 {name=l222 lab=gi}
C {lab_pin.sym} 3400 -420 0 0 {name=l223 lab=vss}
C {capa.sym} 3500 -450 0 0 {name=CW4 m=1 value=2f}
C {lab_pin.sym} 3500 -480 0 0 {name=l224 lab=gq}
C {lab_pin.sym} 3500 -420 0 0 {name=l225 lab=vss}
C {capa.sym} 3600 -450 0 0 {name=CW5 m=1 value=5f}
C {lab_pin.sym} 3600 -480 0 0 {name=l226 lab=vg}
C {lab_pin.sym} 3600 -420 0 0 {name=l227 lab=vss}
C {capa.sym} 3700 -450 0 0 {name=CW6 m=1 value=5f}
C {lab_pin.sym} 3700 -480 0 0 {name=l228 lab=vm}
C {lab_pin.sym} 3700 -420 0 0 {name=l229 lab=vss}
C {capa.sym} 3800 -450 0 0 {name=CW7 m=1 value=5f}
C {lab_pin.sym} 3800 -480 0 0 {name=l230 lab=pk}
C {lab_pin.sym} 3800 -420 0 0 {name=l231 lab=vss}
C {capa.sym} 3900 -450 0 0 {name=CW8 m=1 value=5f}
C {lab_pin.sym} 3900 -480 0 0 {name=l232 lab=pkf}
C {lab_pin.sym} 3900 -420 0 0 {name=l233 lab=vss}
C {capa.sym} 4000 -450 0 0 {name=CW9 m=1 value=2f}
C {lab_pin.sym} 4000 -480 0 0 {name=l234 lab=pr}
C {lab_pin.sym} 4000 -420 0 0 {name=l235 lab=vss}
C {capa.sym} 4100 -450 0 0 {name=CW10 m=1 value=2f}
C {lab_pin.sym} 4100 -480 0 0 {name=l236 lab=hd}
C {lab_pin.sym} 4100 -420 0 0 {name=l237 lab=vss}
C {capa.sym} 3200 -300 0 0 {name=CW11 m=1 value=3f}
C {lab_pin.sym} 3200 -330 0 0 {name=l238 lab=gp}
C {lab_pin.sym} 3200 -270 0 0 {name=l239 lab=vss}
C {capa.sym} 3300 -300 0 0 {name=CW12 m=1 value=3f}
C {lab_pin.sym} 3300 -330 0 0 {name=l240 lab=gh}
C {lab_pin.sym} 3300 -270 0 0 {name=l241 lab=vss}
C {capa.sym} 3400 -300 0 0 {name=CW13 m=1 value=2f}
C {lab_pin.sym} 3400 -330 0 0 {name=l242 lab=ldb}
C {lab_pin.sym} 3400 -270 0 0 {name=l243 lab=vss}
C {capa.sym} 3500 -300 0 0 {name=CW14 m=1 value=2f}
C {lab_pin.sym} 3500 -330 0 0 {name=l244 lab=x1}
C {lab_pin.sym} 3500 -270 0 0 {name=l245 lab=vss}
C {capa.sym} 3600 -300 0 0 {name=CW15 m=1 value=2f}
C {lab_pin.sym} 3600 -330 0 0 {name=l246 lab=x2}
C {lab_pin.sym} 3600 -270 0 0 {name=l247 lab=vss}
C {capa.sym} 3700 -300 0 0 {name=CW16 m=1 value=3f}
C {lab_pin.sym} 3700 -330 0 0 {name=l248 lab=o1}
C {lab_pin.sym} 3700 -270 0 0 {name=l249 lab=vss}
C {capa.sym} 3800 -300 0 0 {name=CW17 m=1 value=3f}
C {lab_pin.sym} 3800 -330 0 0 {name=l250 lab=o2}
C {lab_pin.sym} 3800 -270 0 0 {name=l251 lab=vss}
C {capa.sym} 3900 -300 0 0 {name=CW18 m=1 value=2f}
C {lab_pin.sym} 3900 -330 0 0 {name=l252 lab=tl}
C {lab_pin.sym} 3900 -270 0 0 {name=l253 lab=vss}
C {capa.sym} 4000 -300 0 0 {name=CW19 m=1 value=2f}
C {lab_pin.sym} 4000 -330 0 0 {name=l254 lab=s1}
C {lab_pin.sym} 4000 -270 0 0 {name=l255 lab=vss}
C {capa.sym} 4100 -300 0 0 {name=CW20 m=1 value=2f}
C {lab_pin.sym} 4100 -330 0 0 {name=l256 lab=s2}
C {lab_pin.sym} 4100 -270 0 0 {name=l257 lab=vss}
C {capa.sym} 3200 -150 0 0 {name=CW21 m=1 value=1f}
C {lab_pin.sym} 3200 -180 0 0 {name=l258 lab=lq}
C {lab_pin.sym} 3200 -120 0 0 {name=l259 lab=vss}
C {capa.sym} 3300 -150 0 0 {name=CW22 m=1 value=1f}
C {lab_pin.sym} 3300 -180 0 0 {name=l260 lab=lqb}
C {lab_pin.sym} 3300 -120 0 0 {name=l261 lab=vss}
C {capa.sym} 3400 -150 0 0 {name=CW23 m=1 value=3f}
C {lab_pin.sym} 3400 -180 0 0 {name=l262 lab=q}
C {lab_pin.sym} 3400 -120 0 0 {name=l263 lab=vss}
C {capa.sym} 3500 -150 0 0 {name=CW24 m=1 value=3f}
C {lab_pin.sym} 3500 -180 0 0 {name=l264 lab=qb}
C {lab_pin.sym} 3500 -120 0 0 {name=l265 lab=vss}
C {capa.sym} 3600 -150 0 0 {name=CW25 m=1 value=2f}
C {lab_pin.sym} 3600 -180 0 0 {name=l266 lab=clkb}
C {lab_pin.sym} 3600 -120 0 0 {name=l267 lab=vss}
C {capa.sym} 3700 -150 0 0 {name=CW26 m=1 value=5f}
C {lab_pin.sym} 3700 -180 0 0 {name=l268 lab=clkd}
C {lab_pin.sym} 3700 -120 0 0 {name=l269 lab=vss}
C {capa.sym} 3800 -150 0 0 {name=CW27 m=1 value=5f}
C {lab_pin.sym} 3800 -180 0 0 {name=l270 lab=bigger}
C {lab_pin.sym} 3800 -120 0 0 {name=l271 lab=vss}
