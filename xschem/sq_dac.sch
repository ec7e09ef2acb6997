v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sq_dac: 7-bit R-2R tuning DAC with output filter} -400 -500 0 0 0.4 0.4 {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -420 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -400 0 0 {name=p3 lab=d0}
C {ipin.sym} -400 -380 0 0 {name=p4 lab=d1}
C {ipin.sym} -400 -360 0 0 {name=p5 lab=d2}
C {ipin.sym} -400 -340 0 0 {name=p6 lab=d3}
C {ipin.sym} -400 -320 0 0 {name=p7 lab=d4}
C {ipin.sym} -400 -300 0 0 {name=p8 lab=d5}
C {ipin.sym} -400 -280 0 0 {name=p9 lab=d6}
C {opin.sym} -400 -260 0 0 {name=p10 lab=vtune}
T {bit switches} 0 -460 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_2.sym} 0 -300 0 0 {name=x0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {pre-inverter} -40 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} -40 -300 0 0 {name=l1 lab=d0}
C {lab_pin.sym} 40 -300 0 0 {name=l2 lab=db0}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=MP0 L=0.15 W=44 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pull-up, Ron matched to MN} 140 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -170 0 0 {name=l3 lab=s0}
C {lab_pin.sym} 80 -200 0 0 {name=l4 lab=db0}
C {lab_pin.sym} 120 -230 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 120 -200 0 0 {name=l6 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 -80 0 0 {name=MN0 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pull-down, 90 ohm, 0.6 % of 2R} 140 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -110 0 0 {name=l7 lab=s0}
C {lab_pin.sym} 80 -80 0 0 {name=l8 lab=db0}
C {lab_pin.sym} 120 -50 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 120 -80 0 0 {name=l10 lab=vss}
C {sky130_stdcells/inv_2.sym} 400 -300 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 -300 0 0 {name=l11 lab=d1}
C {lab_pin.sym} 440 -300 0 0 {name=l12 lab=db1}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=MP1 L=0.15 W=44 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -170 0 0 {name=l13 lab=s1}
C {lab_pin.sym} 480 -200 0 0 {name=l14 lab=db1}
C {lab_pin.sym} 520 -230 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 520 -200 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 -80 0 0 {name=MN1 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -110 0 0 {name=l17 lab=s1}
C {lab_pin.sym} 480 -80 0 0 {name=l18 lab=db1}
C {lab_pin.sym} 520 -50 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 520 -80 0 0 {name=l20 lab=vss}
C {sky130_stdcells/inv_2.sym} 800 -300 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 760 -300 0 0 {name=l21 lab=d2}
C {lab_pin.sym} 840 -300 0 0 {name=l22 lab=db2}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=MP2 L=0.15 W=44 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -170 0 0 {name=l23 lab=s2}
C {lab_pin.sym} 880 -200 0 0 {name=l24 lab=db2}
C {lab_pin.sym} 920 -230 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 920 -200 0 0 {name=l26 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -80 0 0 {name=MN2 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -110 0 0 {name=l27 lab=s2}
C {lab_pin.sym} 880 -80 0 0 {name=l28 lab=db2}
C {lab_pin.sym} 920 -50 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 920 -80 0 0 {name=l30 lab=vss}
C {sky130_stdcells/inv_2.sym} 1200 -300 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1160 -300 0 0 {name=l31 lab=d3}
C {lab_pin.sym} 1240 -300 0 0 {name=l32 lab=db3}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -200 0 0 {name=MP3 L=0.15 W=44 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -170 0 0 {name=l33 lab=s3}
C {lab_pin.sym} 1280 -200 0 0 {name=l34 lab=db3}
C {lab_pin.sym} 1320 -230 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1320 -200 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -80 0 0 {name=MN3 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -110 0 0 {name=l37 lab=s3}
C {lab_pin.sym} 1280 -80 0 0 {name=l38 lab=db3}
C {lab_pin.sym} 1320 -50 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1320 -80 0 0 {name=l40 lab=vss}
C {sky130_stdcells/inv_2.sym} 1600 -300 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1560 -300 0 0 {name=l41 lab=d4}
C {lab_pin.sym} 1640 -300 0 0 {name=l42 lab=db4}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -200 0 0 {name=MP4 L=0.15 W=44 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 -170 0 0 {name=l43 lab=s4}
C {lab_pin.sym} 1680 -200 0 0 {name=l44 lab=db4}
C {lab_pin.sym} 1720 -230 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1720 -200 0 0 {name=l46 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -80 0 0 {name=MN4 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 -110 0 0 {name=l47 lab=s4}
C {lab_pin.sym} 1680 -80 0 0 {name=l48 lab=db4}
C {lab_pin.sym} 1720 -50 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1720 -80 0 0 {name=l50 lab=vss}
C {sky130_stdcells/inv_2.sym} 2000 -300 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1960 -300 0 0 {name=l51 lab=d5}
C {lab_pin.sym} 2040 -300 0 0 {name=l52 lab=db5}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -200 0 0 {name=MP5 L=0.15 W=44 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -170 0 0 {name=l53 lab=s5}
C {lab_pin.sym} 2080 -200 0 0 {name=l54 lab=db5}
C {lab_pin.sym} 2120 -230 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 2120 -200 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -80 0 0 {name=MN5 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -110 0 0 {name=l57 lab=s5}
C {lab_pin.sym} 2080 -80 0 0 {name=l58 lab=db5}
C {lab_pin.sym} 2120 -50 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 2120 -80 0 0 {name=l60 lab=vss}
C {sky130_stdcells/inv_2.sym} 2400 -300 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2360 -300 0 0 {name=l61 lab=d6}
C {lab_pin.sym} 2440 -300 0 0 {name=l62 lab=db6}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -200 0 0 {name=MP6 L=0.15 W=44 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2520 -170 0 0 {name=l63 lab=s6}
C {lab_pin.sym} 2480 -200 0 0 {name=l64 lab=db6}
C {lab_pin.sym} 2520 -230 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 2520 -200 0 0 {name=l66 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -80 0 0 {name=MN6 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2520 -110 0 0 {name=l67 lab=s6}
C {lab_pin.sym} 2480 -80 0 0 {name=l68 lab=db6}
C {lab_pin.sym} 2520 -50 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 2520 -80 0 0 {name=l70 lab=vss}
T {R-2R ladder, R = 8 kohm} 0 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 100 150 0 0 {name=RL0A W=2 L=48 model=res_high_po spiceprefix=X mult=1}
T {2R leg, two units} 120 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 120 0 0 {name=l71 lab=s0}
C {lab_pin.sym} 100 180 0 0 {name=l72 lab=m0}
C {lab_pin.sym} 80 150 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 250 0 0 {name=RL0B W=2 L=48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 220 0 0 {name=l74 lab=m0}
C {lab_pin.sym} 100 280 0 0 {name=l75 lab=n0}
C {lab_pin.sym} 80 250 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 350 0 0 {name=RS0 W=2 L=48.27 model=res_high_po spiceprefix=X mult=1}
T {series R, one unit plus Ron/2, so the ladder stays exactly R-2R} 320 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 320 0 0 {name=l77 lab=n0}
C {lab_pin.sym} 300 380 0 0 {name=l78 lab=n1}
C {lab_pin.sym} 280 350 0 0 {name=l79 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 150 0 0 {name=RL1A W=2 L=48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 120 0 0 {name=l80 lab=s1}
C {lab_pin.sym} 500 180 0 0 {name=l81 lab=m1}
C {lab_pin.sym} 480 150 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 250 0 0 {name=RL1B W=2 L=48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 220 0 0 {name=l83 lab=m1}
C {lab_pin.sym} 500 280 0 0 {name=l84 lab=n1}
C {lab_pin.sym} 480 250 0 0 {name=l85 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 350 0 0 {name=RS1 W=2 L=48.27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 320 0 0 {name=l86 lab=n1}
C {lab_pin.sym} 700 380 0 0 {name=l87 lab=n2}
C {lab_pin.sym} 680 350 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 150 0 0 {name=RL2A W=2 L=48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 120 0 0 {name=l89 lab=s2}
C {lab_pin.sym} 900 180 0 0 {name=l90 lab=m2}
C {lab_pin.sym} 880 150 0 0 {name=l91 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 250 0 0 {name=RL2B W=2 L=48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 220 0 0 {name=l92 lab=m2}
C {lab_pin.sym} 900 280 0 0 {name=l93 lab=n2}
C {lab_pin.sym} 880 250 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 350 0 0 {name=RS2 W=2 L=48.27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 320 0 0 {name=l95 lab=n2}
C {lab_pin.sym} 1100 380 0 0 {name=l96 lab=n3}
C {lab_pin.sym} 1080 350 0 0 {name=l97 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 150 0 0 {name=RL3A W=2 L=48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 120 0 0 {name=l98 lab=s3}
C {lab_pin.sym} 1300 180 0 0 {name=l99 lab=m3}
C {lab_pin.sym} 1280 150 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 250 0 0 {name=RL3B W=2 L=48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 220 0 0 {name=l101 lab=m3}
C {lab_pin.sym} 1300 280 0 0 {name=l102 lab=n3}
C {lab_pin.sym} 1280 250 0 0 {name=l103 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 350 0 0 {name=RS3 W=2 L=48.27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 320 0 0 {name=l104 lab=n3}
C {lab_pin.sym} 1500 380 0 0 {name=l105 lab=n4}
C {lab_pin.sym} 1480 350 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1700 150 0 0 {name=RL4A W=2 L=48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 120 0 0 {name=l107 lab=s4}
C {lab_pin.sym} 1700 180 0 0 {name=l108 lab=m4}
C {lab_pin.sym} 1680 150 0 0 {name=l109 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1700 250 0 0 {name=RL4B W=2 L=48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 220 0 0 {name=l110 lab=m4}
C {lab_pin.sym} 1700 280 0 0 {name=l111 lab=n4}
C {lab_pin.sym} 1680 250 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1900 350 0 0 {name=RS4 W=2 L=48.27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 320 0 0 {name=l113 lab=n4}
C {lab_pin.sym} 1900 380 0 0 {name=l114 lab=n5}
C {lab_pin.sym} 1880 350 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 150 0 0 {name=RL5A W=2 L=48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 120 0 0 {name=l116 lab=s5}
C {lab_pin.sym} 2100 180 0 0 {name=l117 lab=m5}
C {lab_pin.sym} 2080 150 0 0 {name=l118 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 250 0 0 {name=RL5B W=2 L=48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 220 0 0 {name=l119 lab=m5}
C {lab_pin.sym} 2100 280 0 0 {name=l120 lab=n5}
C {lab_pin.sym} 2080 250 0 0 {name=l121 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2300 350 0 0 {name=RS5 W=2 L=48.27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 320 0 0 {name=l122 lab=n5}
C {lab_pin.sym} 2300 380 0 0 {name=l123 lab=n6}
C {lab_pin.sym} 2280 350 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2500 150 0 0 {name=RL6A W=2 L=48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 120 0 0 {name=l125 lab=s6}
C {lab_pin.sym} 2500 180 0 0 {name=l126 lab=m6}
C {lab_pin.sym} 2480 150 0 0 {name=l127 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2500 250 0 0 {name=RL6B W=2 L=48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 220 0 0 {name=l128 lab=m6}
C {lab_pin.sym} 2500 280 0 0 {name=l129 lab=n6}
C {lab_pin.sym} 2480 250 0 0 {name=l130 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 150 0 0 {name=MT L=0.15 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {termination switch, always on} -260 140 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 120 0 0 {name=l131 lab=t}
C {lab_pin.sym} -320 150 0 0 {name=l132 lab=vdd}
C {lab_pin.sym} -280 180 0 0 {name=l133 lab=vss}
C {lab_pin.sym} -280 150 0 0 {name=l134 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -200 250 0 0 {name=RTA W=2 L=48 model=res_high_po spiceprefix=X mult=1}
T {2R termination} -180 240 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 220 0 0 {name=l135 lab=t}
C {lab_pin.sym} -200 280 0 0 {name=l136 lab=mt}
C {lab_pin.sym} -220 250 0 0 {name=l137 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -200 350 0 0 {name=RTB W=2 L=48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 320 0 0 {name=l138 lab=mt}
C {lab_pin.sym} -200 380 0 0 {name=l139 lab=n0}
C {lab_pin.sym} -220 350 0 0 {name=l140 lab=vss}
T {output filter} 2800 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 2800 150 0 0 {name=RF W=2 L=6 model=res_high_po spiceprefix=X mult=1}
T {isolates the ladder from the varactors} 2820 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 2800 120 0 0 {name=l141 lab=n6}
C {lab_pin.sym} 2800 180 0 0 {name=l142 lab=vtune}
C {lab_pin.sym} 2780 150 0 0 {name=l143 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 150 0 0 {name=CF model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {with about 2 pF of varactors, tau near 20 ns} 3020 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 3000 120 0 0 {name=l144 lab=vtune}
C {lab_pin.sym} 3000 180 0 0 {name=l145 lab=vss}
T {estimated wire loads} 3300 -460 0 0 0.3 0.3 {}
C {capa.sym} 3300 -300 0 0 {name=CW1 m=1 value=5f}
C {lab_pin.sym} 3300 -330 0 0 {name=l146 lab=s0}
C {lab_pin.sym} 3300 -270 0 0 {name=l147 lab=vss}
C {capa.sym} 3300 -150 0 0 {name=CW2 m=1 value=5f}
C {lab_pin.sym} 3300 -180 0 0 {name=l148 lab=n0}
C {lab_pin.sym} 3300 -120 0 0 {name=l149 lab=vss}
C {capa.sym} 3400 -300 0 0 {name=CW3 m=1 value=5f}
C {lab_pin.sym} 3400 -330 0 0 {name=l150 lab=s1}
C {lab_pin.sym} 3400 -270 0 0 {name=l151 lab=vss}
C {capa.sym} 3400 -150 0 0 {name=CW4 m=1 value=5f}
C {lab_pin.sym} 3400 -180 0 0 {name=l152 lab=n1}
C {lab_pin.sym} 3400 -120 0 0 {name=l153 lab=vss}
C {capa.sym} 3500 -300 0 0 {name=CW5 m=1 value=5f}
C {lab_pin.sym} 3500 -330 0 0 {name=l154 lab=s2}
C {lab_pin.sym} 3500 -270 0 0 {name=l155 lab=vss}
C {capa.sym} 3500 -150 0 0 {name=CW6 m=1 value=5f}
C {lab_pin.sym} 3500 -180 0 0 {name=l156 lab=n2}
C {lab_pin.sym} 3500 -120 0 0 {name=l157 lab=vss}
C {capa.sym} 3600 -300 0 0 {name=CW7 m=1 value=5f}
C {lab_pin.sym} 3600 -330 0 0 {name=l158 lab=s3}
C {lab_pin.sym} 3600 -270 0 0 {name=l159 lab=vss}
C {capa.sym} 3600 -150 0 0 {name=CW8 m=1 value=5f}
C {lab_pin.sym} 3600 -180 0 0 {name=l160 lab=n3}
C {lab_pin.sym} 3600 -120 0 0 {name=l161 lab=vss}
C {capa.sym} 3700 -300 0 0 {name=CW9 m=1 value=5f}
C {lab_pin.sym} 3700 -330 0 0 {name=l162 lab=s4}
C {lab_pin.sym} 3700 -270 0 0 {name=l163 lab=vss}
C {capa.sym} 3700 -150 0 0 {name=CW10 m=1 value=5f}
C {lab_pin.sym} 3700 -180 0 0 {name=l164 lab=n4}
C {lab_pin.sym} 3700 -120 0 0 {name=l165 lab=vss}
C {capa.sym} 3800 -300 0 0 {name=CW11 m=1 value=5f}
C {lab_pin.sym} 3800 -330 0 0 {name=l166 lab=s5}
C {lab_pin.sym} 3800 -270 0 0 {name=l167 lab=vss}
C {capa.sym} 3800 -150 0 0 {name=CW12 m=1 value=5f}
C {lab_pin.sym} 3800 -180 0 0 {name=l168 lab=n5}
C {lab_pin.sym} 3800 -120 0 0 {name=l169 lab=vss}
C {capa.sym} 3900 -300 0 0 {name=CW13 m=1 value=5f}
C {lab_pin.sym} 3900 -330 0 0 {name=l170 lab=s6}
C {lab_pin.sym} 3900 -270 0 0 {name=l171 lab=vss}
C {capa.sym} 3900 -150 0 0 {name=CW14 m=1 value=5f}
C {lab_pin.sym} 3900 -180 0 0 {name=l172 lab=n6}
C {lab_pin.sym} 3900 -120 0 0 {name=l173 lab=vss}
C {capa.sym} 3300 0 0 0 {name=CW15 m=1 value=20f}
C {lab_pin.sym} 3300 -30 0 0 {name=l174 lab=vtune}
C {lab_pin.sym} 3300 30 0 0 {name=l175 lab=vss}
