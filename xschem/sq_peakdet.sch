v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sq_peakdet: TI-TQ peak detector with hold and comparator} -400 -500 0 0 0.4 0.4 {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -420 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -400 0 0 {name=p3 lab=vbp}
C {ipin.sym} -400 -380 0 0 {name=p4 lab=ti}
C {ipin.sym} -400 -360 0 0 {name=p5 lab=tq}
C {ipin.sym} -400 -340 0 0 {name=p6 lab=clk}
C {ipin.sym} -400 -320 0 0 {name=p7 lab=pd_clear}
C {ipin.sym} -400 -300 0 0 {name=p8 lab=pd_load}
C {opin.sym} -400 -280 0 0 {name=p9 lab=bigger}
T {rectifier bias} 0 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MB1 L=1 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {one vbp finger, 25 uA} 140 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 130 0 0 {name=l1 lab=vg}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 120 70 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 0 0 {name=MB2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {replica of the rectifier devices, low threshold to leave room for vm under vg} 440 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 70 0 0 {name=l5 lab=vg}
C {lab_pin.sym} 380 100 0 0 {name=l6 lab=vg}
C {lab_pin.sym} 420 130 0 0 {name=l7 lab=vm}
C {lab_pin.sym} 420 100 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 100 0 0 {name=RM W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
T {sets vm, the cleared hold level, about 0.55 V at ss, -40 C, so the comparator pair is out of weak inversion} 820 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 130 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 800 70 0 0 {name=l10 lab=vm}
C {lab_pin.sym} 780 100 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 100 0 0 {name=CB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {holds vg against the gate feeds} 1200 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 70 0 0 {name=l12 lab=vg}
C {lab_pin.sym} 1180 130 0 0 {name=l13 lab=vss}
T {full-wave rectifier} 0 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 600 0 0 {name=CI model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {AC coupling from TI, 50 fF} 120 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 570 0 0 {name=l14 lab=gi}
C {lab_pin.sym} 100 630 0 0 {name=l15 lab=ti}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 600 0 0 {name=CQ model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {AC coupling from TQ, 50 fF} 460 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 570 0 0 {name=l16 lab=gq}
C {lab_pin.sym} 440 630 0 0 {name=l17 lab=tq}
C {sky130_fd_pr/res_high_po.sym} 780 600 0 0 {name=RI W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
T {gate feed, 47 kohm} 800 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 630 0 0 {name=l18 lab=gi}
C {lab_pin.sym} 780 570 0 0 {name=l19 lab=vg}
C {lab_pin.sym} 760 600 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1080 600 0 0 {name=RQ W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
T {gate feed, equal to RI} 1100 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 630 0 0 {name=l21 lab=gq}
C {lab_pin.sym} 1080 570 0 0 {name=l22 lab=vg}
C {lab_pin.sym} 1060 600 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 600 0 0 {name=MRI L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {follower on TI, low threshold as MB2} 1420 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 570 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 1360 600 0 0 {name=l25 lab=gi}
C {lab_pin.sym} 1400 630 0 0 {name=l26 lab=pk}
C {lab_pin.sym} 1400 600 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 600 0 0 {name=MRQ L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {follower on TQ, shares pk} 1720 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 570 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 1660 600 0 0 {name=l29 lab=gq}
C {lab_pin.sym} 1700 630 0 0 {name=l30 lab=pk}
C {lab_pin.sym} 1700 600 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 600 0 0 {name=CPK model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {peak store} 2040 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 570 0 0 {name=l32 lab=pk}
C {lab_pin.sym} 2020 630 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2320 600 0 0 {name=RS W=0.35 L=45 model=res_high_po spiceprefix=X mult=1}
T {discharge, about 15 uA} 2340 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 630 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 2320 570 0 0 {name=l35 lab=pk}
C {lab_pin.sym} 2300 600 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2620 600 0 0 {name=RF W=1 L=6 model=res_high_po spiceprefix=X mult=1}
T {ripple filter, 2 kohm} 2640 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 2620 630 0 0 {name=l37 lab=pkf}
C {lab_pin.sym} 2620 570 0 0 {name=l38 lab=pk}
C {lab_pin.sym} 2600 600 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2920 600 0 0 {name=CF model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
T {4 pF, 80 times a sample cap, so a load barely dips it} 2940 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 2920 570 0 0 {name=l40 lab=pkf}
C {lab_pin.sym} 2920 630 0 0 {name=l41 lab=vss}
T {sample gates, identical NOR2 for both paths} 0 960 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1100 0 0 {name=MGP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {input tied low} 140 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 1130 0 0 {name=l42 lab=gpm}
C {lab_pin.sym} 80 1100 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 120 1070 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 120 1100 0 0 {name=l45 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 1100 0 0 {name=MGP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NOR pull-up, minimum} 440 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1130 0 0 {name=l46 lab=gp}
C {lab_pin.sym} 380 1100 0 0 {name=l47 lab=clk}
C {lab_pin.sym} 420 1070 0 0 {name=l48 lab=gpm}
C {lab_pin.sym} 420 1100 0 0 {name=l49 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 1100 0 0 {name=MGP3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {present switch on while clk is low} 740 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 1070 0 0 {name=l50 lab=gp}
C {lab_pin.sym} 680 1100 0 0 {name=l51 lab=clk}
C {lab_pin.sym} 720 1130 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 720 1100 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1100 0 0 {name=MGP4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches MGH4, input tied low} 1160 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 1140 1070 0 0 {name=l54 lab=gp}
C {lab_pin.sym} 1100 1100 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1140 1130 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 1140 1100 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1100 0 0 {name=MGH1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MGP1, gated by pd_load} 1520 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 1130 0 0 {name=l58 lab=ghm}
C {lab_pin.sym} 1460 1100 0 0 {name=l59 lab=ldb}
C {lab_pin.sym} 1500 1070 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 1500 1100 0 0 {name=l61 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1100 0 0 {name=MGH2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MGP2} 1860 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 1840 1130 0 0 {name=l62 lab=gh}
C {lab_pin.sym} 1800 1100 0 0 {name=l63 lab=clk}
C {lab_pin.sym} 1840 1070 0 0 {name=l64 lab=ghm}
C {lab_pin.sym} 1840 1100 0 0 {name=l65 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2120 1100 0 0 {name=MGH3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {hold switch on while clk is low and pd_load is high} 2160 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 2140 1070 0 0 {name=l66 lab=gh}
C {lab_pin.sym} 2100 1100 0 0 {name=l67 lab=clk}
C {lab_pin.sym} 2140 1130 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 2140 1100 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2680 1100 0 0 {name=MGH4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MGP4, gated by pd_load} 2720 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 2700 1070 0 0 {name=l70 lab=gh}
C {lab_pin.sym} 2660 1100 0 0 {name=l71 lab=ldb}
C {lab_pin.sym} 2700 1130 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 2700 1100 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3020 1100 0 0 {name=MLD1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {load inverter pull-up} 3060 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 3040 1130 0 0 {name=l74 lab=ldb}
C {lab_pin.sym} 3000 1100 0 0 {name=l75 lab=pd_load}
C {lab_pin.sym} 3040 1070 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 3040 1100 0 0 {name=l77 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3320 1100 0 0 {name=MLD2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {load inverter} 3360 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 3340 1070 0 0 {name=l78 lab=ldb}
C {lab_pin.sym} 3300 1100 0 0 {name=l79 lab=pd_load}
C {lab_pin.sym} 3340 1130 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 3340 1100 0 0 {name=l81 lab=vss}
T {track-and-hold, present and held alike} 0 1460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1600 0 0 {name=MSP L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {present sample} 140 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 1570 0 0 {name=l82 lab=pkf}
C {lab_pin.sym} 80 1600 0 0 {name=l83 lab=gp}
C {lab_pin.sym} 120 1630 0 0 {name=l84 lab=pr}
C {lab_pin.sym} 120 1600 0 0 {name=l85 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=MSH L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {hold sample} 440 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1570 0 0 {name=l86 lab=pkf}
C {lab_pin.sym} 380 1600 0 0 {name=l87 lab=gh}
C {lab_pin.sym} 420 1630 0 0 {name=l88 lab=hd}
C {lab_pin.sym} 420 1600 0 0 {name=l89 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1600 0 0 {name=CP model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {sample cap, 50 fF} 720 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 1570 0 0 {name=l90 lab=pr}
C {lab_pin.sym} 700 1630 0 0 {name=l91 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1600 0 0 {name=CH model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {hold cap, equal to CP} 1020 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 1570 0 0 {name=l92 lab=hd}
C {lab_pin.sym} 1000 1630 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1600 0 0 {name=MCP L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {dummy of the clear switch} 1340 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 1570 0 0 {name=l94 lab=vm}
C {lab_pin.sym} 1280 1600 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1320 1630 0 0 {name=l96 lab=pr}
C {lab_pin.sym} 1320 1600 0 0 {name=l97 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1600 0 0 {name=MCH L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clear to vm, below any peak} 1680 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1660 1570 0 0 {name=l98 lab=vm}
C {lab_pin.sym} 1620 1600 0 0 {name=l99 lab=pd_clear}
C {lab_pin.sym} 1660 1630 0 0 {name=l100 lab=hd}
C {lab_pin.sym} 1660 1600 0 0 {name=l101 lab=vss}
T {StrongARM comparator, evaluates while clk is high} 0 1960 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 2100 0 0 {name=MC1 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {input pair, low threshold for inputs near 0.6 V} 140 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 2070 0 0 {name=l102 lab=x1}
C {lab_pin.sym} 80 2100 0 0 {name=l103 lab=pr}
C {lab_pin.sym} 120 2130 0 0 {name=l104 lab=tl}
C {lab_pin.sym} 120 2100 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 2100 0 0 {name=MC2 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {input pair, equal to MC1} 680 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 2070 0 0 {name=l106 lab=x2}
C {lab_pin.sym} 620 2100 0 0 {name=l107 lab=hd}
C {lab_pin.sym} 660 2130 0 0 {name=l108 lab=tl}
C {lab_pin.sym} 660 2100 0 0 {name=l109 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 2100 0 0 {name=MC3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {tail} 1000 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 2070 0 0 {name=l110 lab=tl}
C {lab_pin.sym} 940 2100 0 0 {name=l111 lab=clkd}
C {lab_pin.sym} 980 2130 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 980 2100 0 0 {name=l113 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2100 0 0 {name=MC4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {latch, minimum for a light clock load} 1300 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 2070 0 0 {name=l114 lab=o1}
C {lab_pin.sym} 1240 2100 0 0 {name=l115 lab=o2}
C {lab_pin.sym} 1280 2130 0 0 {name=l116 lab=x1}
C {lab_pin.sym} 1280 2100 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2100 0 0 {name=MC5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {latch, equal to MC4} 1740 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 2070 0 0 {name=l118 lab=o2}
C {lab_pin.sym} 1680 2100 0 0 {name=l119 lab=o1}
C {lab_pin.sym} 1720 2130 0 0 {name=l120 lab=x2}
C {lab_pin.sym} 1720 2100 0 0 {name=l121 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2100 0 0 {name=MC6 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {latch} 2040 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 2130 0 0 {name=l122 lab=o1}
C {lab_pin.sym} 1980 2100 0 0 {name=l123 lab=o2}
C {lab_pin.sym} 2020 2070 0 0 {name=l124 lab=vdd}
C {lab_pin.sym} 2020 2100 0 0 {name=l125 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2300 2100 0 0 {name=MC7 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {latch, equal to MC6} 2340 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 2130 0 0 {name=l126 lab=o2}
C {lab_pin.sym} 2280 2100 0 0 {name=l127 lab=o1}
C {lab_pin.sym} 2320 2070 0 0 {name=l128 lab=vdd}
C {lab_pin.sym} 2320 2100 0 0 {name=l129 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 2100 0 0 {name=MC8 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {reset while clk is low} 2640 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 2620 2130 0 0 {name=l130 lab=o1}
C {lab_pin.sym} 2580 2100 0 0 {name=l131 lab=clkd}
C {lab_pin.sym} 2620 2070 0 0 {name=l132 lab=vdd}
C {lab_pin.sym} 2620 2100 0 0 {name=l133 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2900 2100 0 0 {name=MC9 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {reset, equal to MC8} 2940 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 2920 2130 0 0 {name=l134 lab=o2}
C {lab_pin.sym} 2880 2100 0 0 {name=l135 lab=clkd}
C {lab_pin.sym} 2920 2070 0 0 {name=l136 lab=vdd}
C {lab_pin.sym} 2920 2100 0 0 {name=l137 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3200 2100 0 0 {name=MC10 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {reset of x1, clears memory} 3240 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 3220 2130 0 0 {name=l138 lab=x1}
C {lab_pin.sym} 3180 2100 0 0 {name=l139 lab=clkd}
C {lab_pin.sym} 3220 2070 0 0 {name=l140 lab=vdd}
C {lab_pin.sym} 3220 2100 0 0 {name=l141 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 2400 0 0 {name=MC11 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {reset of x2, equal to MC10} 140 2390 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 2430 0 0 {name=l142 lab=x2}
C {lab_pin.sym} 80 2400 0 0 {name=l143 lab=clkd}
C {lab_pin.sym} 120 2370 0 0 {name=l144 lab=vdd}
C {lab_pin.sym} 120 2400 0 0 {name=l145 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 440 2400 0 0 {name=MD1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {delay, so the sample switches open first} 480 2390 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 2430 0 0 {name=l146 lab=clkb}
C {lab_pin.sym} 420 2400 0 0 {name=l147 lab=clk}
C {lab_pin.sym} 460 2370 0 0 {name=l148 lab=vdd}
C {lab_pin.sym} 460 2400 0 0 {name=l149 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 2400 0 0 {name=MD2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {delay inverter, minimum} 940 2390 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 2370 0 0 {name=l150 lab=clkb}
C {lab_pin.sym} 880 2400 0 0 {name=l151 lab=clk}
C {lab_pin.sym} 920 2430 0 0 {name=l152 lab=vss}
C {lab_pin.sym} 920 2400 0 0 {name=l153 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1220 2400 0 0 {name=MD3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {second delay stage} 1260 2390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1240 2430 0 0 {name=l154 lab=clkd}
C {lab_pin.sym} 1200 2400 0 0 {name=l155 lab=clkb}
C {lab_pin.sym} 1240 2370 0 0 {name=l156 lab=vdd}
C {lab_pin.sym} 1240 2400 0 0 {name=l157 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1520 2400 0 0 {name=MD4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {second delay stage} 1560 2390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1540 2370 0 0 {name=l158 lab=clkd}
C {lab_pin.sym} 1500 2400 0 0 {name=l159 lab=clkb}
C {lab_pin.sym} 1540 2430 0 0 {name=l160 lab=vss}
C {lab_pin.sym} 1540 2400 0 0 {name=l161 lab=vss}
T {buffered NOR latch holds the decision through reset} 0 2760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2900 0 0 {name=MB3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {equal loads on o1 and o2 in every state} 140 2890 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 2930 0 0 {name=l162 lab=s1}
C {lab_pin.sym} 80 2900 0 0 {name=l163 lab=o1}
C {lab_pin.sym} 120 2870 0 0 {name=l164 lab=vdd}
C {lab_pin.sym} 120 2900 0 0 {name=l165 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 560 2900 0 0 {name=MB4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {buffer, minimum} 600 2890 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 2870 0 0 {name=l166 lab=s1}
C {lab_pin.sym} 540 2900 0 0 {name=l167 lab=o1}
C {lab_pin.sym} 580 2930 0 0 {name=l168 lab=vss}
C {lab_pin.sym} 580 2900 0 0 {name=l169 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 860 2900 0 0 {name=MB5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {buffer, equal to MB3} 900 2890 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 2930 0 0 {name=l170 lab=s2}
C {lab_pin.sym} 840 2900 0 0 {name=l171 lab=o2}
C {lab_pin.sym} 880 2870 0 0 {name=l172 lab=vdd}
C {lab_pin.sym} 880 2900 0 0 {name=l173 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1160 2900 0 0 {name=MB6 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {buffer, equal to MB4} 1200 2890 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 2870 0 0 {name=l174 lab=s2}
C {lab_pin.sym} 1140 2900 0 0 {name=l175 lab=o2}
C {lab_pin.sym} 1180 2930 0 0 {name=l176 lab=vss}
C {lab_pin.sym} 1180 2900 0 0 {name=l177 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1460 2900 0 0 {name=ML1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {q = 1 once s1 rises} 1500 2890 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 2930 0 0 {name=l178 lab=lq}
C {lab_pin.sym} 1440 2900 0 0 {name=l179 lab=s2}
C {lab_pin.sym} 1480 2870 0 0 {name=l180 lab=vdd}
C {lab_pin.sym} 1480 2900 0 0 {name=l181 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1760 2900 0 0 {name=ML2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NOR latch, minimum} 1800 2890 0 0 0.2 0.2 {}
C {lab_pin.sym} 1780 2930 0 0 {name=l182 lab=q}
C {lab_pin.sym} 1740 2900 0 0 {name=l183 lab=qb}
C {lab_pin.sym} 1780 2870 0 0 {name=l184 lab=lq}
C {lab_pin.sym} 1780 2900 0 0 {name=l185 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2060 2900 0 0 {name=ML3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NOR latch, minimum} 2100 2890 0 0 0.2 0.2 {}
C {lab_pin.sym} 2080 2870 0 0 {name=l186 lab=q}
C {lab_pin.sym} 2040 2900 0 0 {name=l187 lab=s2}
C {lab_pin.sym} 2080 2930 0 0 {name=l188 lab=vss}
C {lab_pin.sym} 2080 2900 0 0 {name=l189 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2360 2900 0 0 {name=ML4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NOR latch, minimum} 2400 2890 0 0 0.2 0.2 {}
C {lab_pin.sym} 2380 2870 0 0 {name=l190 lab=q}
C {lab_pin.sym} 2340 2900 0 0 {name=l191 lab=qb}
C {lab_pin.sym} 2380 2930 0 0 {name=l192 lab=vss}
C {lab_pin.sym} 2380 2900 0 0 {name=l193 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2660 2900 0 0 {name=ML5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NOR latch, equal to ML1} 2700 2890 0 0 0.2 0.2 {}
C {lab_pin.sym} 2680 2930 0 0 {name=l194 lab=lqb}
C {lab_pin.sym} 2640 2900 0 0 {name=l195 lab=s1}
C {lab_pin.sym} 2680 2870 0 0 {name=l196 lab=vdd}
C {lab_pin.sym} 2680 2900 0 0 {name=l197 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2980 2900 0 0 {name=ML6 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NOR latch, equal to ML2} 3020 2890 0 0 0.2 0.2 {}
C {lab_pin.sym} 3000 2930 0 0 {name=l198 lab=qb}
C {lab_pin.sym} 2960 2900 0 0 {name=l199 lab=q}
C {lab_pin.sym} 3000 2870 0 0 {name=l200 lab=lqb}
C {lab_pin.sym} 3000 2900 0 0 {name=l201 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3300 2900 0 0 {name=ML7 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NOR latch, equal to ML3} 3340 2890 0 0 0.2 0.2 {}
C {lab_pin.sym} 3320 2870 0 0 {name=l202 lab=qb}
C {lab_pin.sym} 3280 2900 0 0 {name=l203 lab=s1}
C {lab_pin.sym} 3320 2930 0 0 {name=l204 lab=vss}
C {lab_pin.sym} 3320 2900 0 0 {name=l205 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 3200 0 0 {name=ML8 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NOR latch, equal to ML4} 140 3190 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 3170 0 0 {name=l206 lab=qb}
C {lab_pin.sym} 80 3200 0 0 {name=l207 lab=q}
C {lab_pin.sym} 120 3230 0 0 {name=l208 lab=vss}
C {lab_pin.sym} 120 3200 0 0 {name=l209 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 3200 0 0 {name=MO1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {output inverter} 460 3190 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 3230 0 0 {name=l210 lab=bigger}
C {lab_pin.sym} 400 3200 0 0 {name=l211 lab=qb}
C {lab_pin.sym} 440 3170 0 0 {name=l212 lab=vdd}
C {lab_pin.sym} 440 3200 0 0 {name=l213 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 3200 0 0 {name=MO2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {output inverter, half of MO1} 760 3190 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 3170 0 0 {name=l214 lab=bigger}
C {lab_pin.sym} 700 3200 0 0 {name=l215 lab=qb}
C {lab_pin.sym} 740 3230 0 0 {name=l216 lab=vss}
C {lab_pin.sym} 740 3200 0 0 {name=l217 lab=vss}
T {estimated wire loads} 0 3560 0 0 0.3 0.3 {}
C {capa.sym} 100 3700 0 0 {name=CW1 m=1 value=10f}
C {lab_pin.sym} 100 3670 0 0 {name=l218 lab=ti}
C {lab_pin.sym} 100 3730 0 0 {name=l219 lab=vss}
C {capa.sym} 200 3700 0 0 {name=CW2 m=1 value=10f}
C {lab_pin.sym} 200 3670 0 0 {name=l220 lab=tq}
C {lab_pin.sym} 200 3730 0 0 {name=l221 lab=vss}
C {capa.sym} 300 3700 0 0 {name=CW3 m=1 value=2f}
C {lab_pin.sym} 300 3670 0 0 {name=l222 lab=gi}
C {lab_pin.sym} 300 3730 0 0 {name=l223 lab=vss}
C {capa.sym} 400 3700 0 0 {name=CW4 m=1 value=2f}
C {lab_pin.sym} 400 3670 0 0 {name=l224 lab=gq}
C {lab_pin.sym} 400 3730 0 0 {name=l225 lab=vss}
C {capa.sym} 500 3700 0 0 {name=CW5 m=1 value=5f}
C {lab_pin.sym} 500 3670 0 0 {name=l226 lab=vg}
C {lab_pin.sym} 500 3730 0 0 {name=l227 lab=vss}
C {capa.sym} 600 3700 0 0 {name=CW6 m=1 value=5f}
C {lab_pin.sym} 600 3670 0 0 {name=l228 lab=vm}
C {lab_pin.sym} 600 3730 0 0 {name=l229 lab=vss}
C {capa.sym} 700 3700 0 0 {name=CW7 m=1 value=5f}
C {lab_pin.sym} 700 3670 0 0 {name=l230 lab=pk}
C {lab_pin.sym} 700 3730 0 0 {name=l231 lab=vss}
C {capa.sym} 800 3700 0 0 {name=CW8 m=1 value=5f}
C {lab_pin.sym} 800 3670 0 0 {name=l232 lab=pkf}
C {lab_pin.sym} 800 3730 0 0 {name=l233 lab=vss}
C {capa.sym} 900 3700 0 0 {name=CW9 m=1 value=2f}
C {lab_pin.sym} 900 3670 0 0 {name=l234 lab=pr}
C {lab_pin.sym} 900 3730 0 0 {name=l235 lab=vss}
C {capa.sym} 1000 3700 0 0 {name=CW10 m=1 value=2f}
C {lab_pin.sym} 1000 3670 0 0 {name=l236 lab=hd}
C {lab_pin.sym} 1000 3730 0 0 {name=l237 lab=vss}
C {capa.sym} 1100 3700 0 0 {name=CW11 m=1 value=3f}
C {lab_pin.sym} 1100 3670 0 0 {name=l238 lab=gp}
C {lab_pin.sym} 1100 3730 0 0 {name=l239 lab=vss}
C {capa.sym} 1200 3700 0 0 {name=CW12 m=1 value=3f}
C {lab_pin.sym} 1200 3670 0 0 {name=l240 lab=gh}
C {lab_pin.sym} 1200 3730 0 0 {name=l241 lab=vss}
C {capa.sym} 100 3850 0 0 {name=CW13 m=1 value=2f}
C {lab_pin.sym} 100 3820 0 0 {name=l242 lab=ldb}
C {lab_pin.sym} 100 3880 0 0 {name=l243 lab=vss}
C {capa.sym} 200 3850 0 0 {name=CW14 m=1 value=2f}
C {lab_pin.sym} 200 3820 0 0 {name=l244 lab=x1}
C {lab_pin.sym} 200 3880 0 0 {name=l245 lab=vss}
C {capa.sym} 300 3850 0 0 {name=CW15 m=1 value=2f}
C {lab_pin.sym} 300 3820 0 0 {name=l246 lab=x2}
C {lab_pin.sym} 300 3880 0 0 {name=l247 lab=vss}
C {capa.sym} 400 3850 0 0 {name=CW16 m=1 value=3f}
C {lab_pin.sym} 400 3820 0 0 {name=l248 lab=o1}
C {lab_pin.sym} 400 3880 0 0 {name=l249 lab=vss}
C {capa.sym} 500 3850 0 0 {name=CW17 m=1 value=3f}
C {lab_pin.sym} 500 3820 0 0 {name=l250 lab=o2}
C {lab_pin.sym} 500 3880 0 0 {name=l251 lab=vss}
C {capa.sym} 600 3850 0 0 {name=CW18 m=1 value=2f}
C {lab_pin.sym} 600 3820 0 0 {name=l252 lab=tl}
C {lab_pin.sym} 600 3880 0 0 {name=l253 lab=vss}
C {capa.sym} 700 3850 0 0 {name=CW19 m=1 value=2f}
C {lab_pin.sym} 700 3820 0 0 {name=l254 lab=s1}
C {lab_pin.sym} 700 3880 0 0 {name=l255 lab=vss}
C {capa.sym} 800 3850 0 0 {name=CW20 m=1 value=2f}
C {lab_pin.sym} 800 3820 0 0 {name=l256 lab=s2}
C {lab_pin.sym} 800 3880 0 0 {name=l257 lab=vss}
C {capa.sym} 900 3850 0 0 {name=CW21 m=1 value=1f}
C {lab_pin.sym} 900 3820 0 0 {name=l258 lab=lq}
C {lab_pin.sym} 900 3880 0 0 {name=l259 lab=vss}
C {capa.sym} 1000 3850 0 0 {name=CW22 m=1 value=1f}
C {lab_pin.sym} 1000 3820 0 0 {name=l260 lab=lqb}
C {lab_pin.sym} 1000 3880 0 0 {name=l261 lab=vss}
C {capa.sym} 1100 3850 0 0 {name=CW23 m=1 value=3f}
C {lab_pin.sym} 1100 3820 0 0 {name=l262 lab=q}
C {lab_pin.sym} 1100 3880 0 0 {name=l263 lab=vss}
C {capa.sym} 1200 3850 0 0 {name=CW24 m=1 value=3f}
C {lab_pin.sym} 1200 3820 0 0 {name=l264 lab=qb}
C {lab_pin.sym} 1200 3880 0 0 {name=l265 lab=vss}
C {capa.sym} 100 4000 0 0 {name=CW25 m=1 value=2f}
C {lab_pin.sym} 100 3970 0 0 {name=l266 lab=clkb}
C {lab_pin.sym} 100 4030 0 0 {name=l267 lab=vss}
C {capa.sym} 200 4000 0 0 {name=CW26 m=1 value=5f}
C {lab_pin.sym} 200 3970 0 0 {name=l268 lab=clkd}
C {lab_pin.sym} 200 4030 0 0 {name=l269 lab=vss}
C {capa.sym} 300 4000 0 0 {name=CW27 m=1 value=5f}
C {lab_pin.sym} 300 3970 0 0 {name=l270 lab=bigger}
C {lab_pin.sym} 300 4030 0 0 {name=l271 lab=vss}
