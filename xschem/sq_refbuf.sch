v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sq_refbuf: reference receiver and fref/4 logic clock} -400 -500 0 0 0.4 0.4 {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -420 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -400 0 0 {name=p3 lab=ref_p}
C {ipin.sym} -400 -380 0 0 {name=p4 lab=ref_n}
C {opin.sym} -400 -360 0 0 {name=p5 lab=refclk}
C {opin.sym} -400 -340 0 0 {name=p6 lab=clk_logic}
T {constant-gm bias} 0 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MB1 L=1 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {diode, 50 uA} 140 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 130 0 0 {name=l1 lab=bp}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=bp}
C {lab_pin.sym} 120 70 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MB2 L=1 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {mirror into bn} 440 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 130 0 0 {name=l5 lab=bn}
C {lab_pin.sym} 380 100 0 0 {name=l6 lab=bp}
C {lab_pin.sym} 420 70 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 420 100 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MB3 L=1 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {diode, unit nfet} 740 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 70 0 0 {name=l9 lab=bn}
C {lab_pin.sym} 680 100 0 0 {name=l10 lab=bn}
C {lab_pin.sym} 720 130 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 720 100 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MB4 L=1 W=5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {four units, K = 4} 1040 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 70 0 0 {name=l13 lab=bp}
C {lab_pin.sym} 980 100 0 0 {name=l14 lab=bn}
C {lab_pin.sym} 1020 130 0 0 {name=l15 lab=bs}
C {lab_pin.sym} 1020 100 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 100 0 0 {name=RB1 W=1 L=6 model=res_high_po spiceprefix=X mult=1}
T {about 2 kohm, sets 50 uA} 1320 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 130 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 1300 70 0 0 {name=l18 lab=bs}
C {lab_pin.sym} 1280 100 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1620 100 0 0 {name=MS1 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {start-up pull-up, about 1 uA} 1660 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1640 130 0 0 {name=l20 lab=su}
C {lab_pin.sym} 1600 100 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1640 70 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1640 100 0 0 {name=l23 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1980 100 0 0 {name=MS2 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clears start-up once biased} 2020 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 70 0 0 {name=l24 lab=su}
C {lab_pin.sym} 1960 100 0 0 {name=l25 lab=bn}
C {lab_pin.sym} 2000 130 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 2000 100 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2340 100 0 0 {name=MS3 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {start-up kick} 2380 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 2360 70 0 0 {name=l28 lab=bp}
C {lab_pin.sym} 2320 100 0 0 {name=l29 lab=su}
C {lab_pin.sym} 2360 130 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 2360 100 0 0 {name=l31 lab=vss}
T {input bias and AC coupling} 0 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 600 0 0 {name=MB5 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {a fifth of MB1, 10 uA} 140 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 630 0 0 {name=l32 lab=cm}
C {lab_pin.sym} 80 600 0 0 {name=l33 lab=bp}
C {lab_pin.sym} 120 570 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 120 600 0 0 {name=l35 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 400 600 0 0 {name=RB2 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
T {about 1.2 V at 10 uA} 420 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 630 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 400 570 0 0 {name=l37 lab=cm}
C {lab_pin.sym} 380 600 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 600 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {AC coupling, 0.5 pF} 720 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 570 0 0 {name=l39 lab=ref_p}
C {lab_pin.sym} 700 630 0 0 {name=l40 lab=gp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 600 0 0 {name=C2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {AC coupling, 0.5 pF} 1020 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 570 0 0 {name=l41 lab=ref_n}
C {lab_pin.sym} 1000 630 0 0 {name=l42 lab=gn}
C {sky130_fd_pr/res_high_po.sym} 1300 600 0 0 {name=R1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
T {bias feed, about 100 kohm} 1320 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 630 0 0 {name=l43 lab=cm}
C {lab_pin.sym} 1300 570 0 0 {name=l44 lab=gp}
C {lab_pin.sym} 1280 600 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1640 600 0 0 {name=R2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
T {bias feed, about 100 kohm} 1660 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1640 630 0 0 {name=l46 lab=cm}
C {lab_pin.sym} 1640 570 0 0 {name=l47 lab=gn}
C {lab_pin.sym} 1620 600 0 0 {name=l48 lab=vss}
T {CML preamplifier} 0 960 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1100 0 0 {name=M20 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {preamp pair, gain about 3} 140 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 1070 0 0 {name=l49 lab=an}
C {lab_pin.sym} 80 1100 0 0 {name=l50 lab=gp}
C {lab_pin.sym} 120 1130 0 0 {name=l51 lab=ctail}
C {lab_pin.sym} 120 1100 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 1100 0 0 {name=M21 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {preamp pair} 480 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 1070 0 0 {name=l53 lab=ap}
C {lab_pin.sym} 420 1100 0 0 {name=l54 lab=gn}
C {lab_pin.sym} 460 1130 0 0 {name=l55 lab=ctail}
C {lab_pin.sym} 460 1100 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 740 1100 0 0 {name=M22 L=1 W=5 nf=1 mult=3 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {tail, 150 uA} 780 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 1070 0 0 {name=l57 lab=ctail}
C {lab_pin.sym} 720 1100 0 0 {name=l58 lab=bn}
C {lab_pin.sym} 760 1130 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 760 1100 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 1100 0 0 {name=RL1 W=1 L=16 model=res_high_po spiceprefix=X mult=1}
T {load, about 5 kohm} 1060 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 1130 0 0 {name=l61 lab=an}
C {lab_pin.sym} 1040 1070 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 1020 1100 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1340 1100 0 0 {name=RL2 W=1 L=16 model=res_high_po spiceprefix=X mult=1}
T {load, about 5 kohm} 1360 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 1340 1130 0 0 {name=l64 lab=ap}
C {lab_pin.sym} 1340 1070 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1320 1100 0 0 {name=l66 lab=vss}
T {symmetric OTA} 0 1460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1600 0 0 {name=M1 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {OTA pair} 140 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 1570 0 0 {name=l67 lab=dp}
C {lab_pin.sym} 80 1600 0 0 {name=l68 lab=ap}
C {lab_pin.sym} 120 1630 0 0 {name=l69 lab=tail}
C {lab_pin.sym} 120 1600 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=M2 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {OTA pair} 440 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1570 0 0 {name=l71 lab=dn}
C {lab_pin.sym} 380 1600 0 0 {name=l72 lab=an}
C {lab_pin.sym} 420 1630 0 0 {name=l73 lab=tail}
C {lab_pin.sym} 420 1600 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 1600 0 0 {name=M3 L=1 W=5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {tail, 200 uA} 740 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 1570 0 0 {name=l75 lab=tail}
C {lab_pin.sym} 680 1600 0 0 {name=l76 lab=bn}
C {lab_pin.sym} 720 1630 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 720 1600 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1600 0 0 {name=M4 L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {load diode} 1040 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 1630 0 0 {name=l79 lab=dp}
C {lab_pin.sym} 980 1600 0 0 {name=l80 lab=dp}
C {lab_pin.sym} 1020 1570 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1020 1600 0 0 {name=l82 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1600 0 0 {name=M5 L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {load diode} 1340 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 1630 0 0 {name=l83 lab=dn}
C {lab_pin.sym} 1280 1600 0 0 {name=l84 lab=dn}
C {lab_pin.sym} 1320 1570 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1320 1600 0 0 {name=l86 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1600 0 0 {name=M6 L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pull-up mirror, the timed edge} 1640 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1630 0 0 {name=l87 lab=ota}
C {lab_pin.sym} 1580 1600 0 0 {name=l88 lab=dp}
C {lab_pin.sym} 1620 1570 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1620 1600 0 0 {name=l90 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1980 1600 0 0 {name=M7 L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {mirror into M8} 2020 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 1630 0 0 {name=l91 lab=nm}
C {lab_pin.sym} 1960 1600 0 0 {name=l92 lab=dn}
C {lab_pin.sym} 2000 1570 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 2000 1600 0 0 {name=l94 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2280 1600 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {diode} 2320 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 2300 1570 0 0 {name=l95 lab=nm}
C {lab_pin.sym} 2260 1600 0 0 {name=l96 lab=nm}
C {lab_pin.sym} 2300 1630 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 2300 1600 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2580 1600 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pull-down mirror} 2620 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 2600 1570 0 0 {name=l99 lab=ota}
C {lab_pin.sym} 2560 1600 0 0 {name=l100 lab=nm}
C {lab_pin.sym} 2600 1630 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 2600 1600 0 0 {name=l102 lab=vss}
T {converter and refclk driver} 0 1960 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2100 0 0 {name=M10 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {skewed low, trips near the nfet threshold} 140 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 2070 0 0 {name=l103 lab=o1}
C {lab_pin.sym} 80 2100 0 0 {name=l104 lab=ota}
C {lab_pin.sym} 120 2130 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 120 2100 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 580 2100 0 0 {name=M11 L=0.15 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {weak restore} 620 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 2130 0 0 {name=l107 lab=o1}
C {lab_pin.sym} 560 2100 0 0 {name=l108 lab=ota}
C {lab_pin.sym} 600 2070 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 600 2100 0 0 {name=l110 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 880 2100 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {weak pull-down, falling edge untimed} 920 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 2070 0 0 {name=l111 lab=refclk}
C {lab_pin.sym} 860 2100 0 0 {name=l112 lab=o1}
C {lab_pin.sym} 900 2130 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 900 2100 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1320 2100 0 0 {name=M13 L=0.15 W=16 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {skewed high, drives the pulser, div10 latch and flops} 1360 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 1340 2130 0 0 {name=l115 lab=refclk}
C {lab_pin.sym} 1300 2100 0 0 {name=l116 lab=o1}
C {lab_pin.sym} 1340 2070 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 1340 2100 0 0 {name=l118 lab=vdd}
T {divide by four, two-flop Johnson counter} 0 2460 0 0 0.3 0.3 {}
C {sky130_stdcells/dfxtp_1.sym} 100 2600 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {Johnson flop} 60 2560 0 0 0.2 0.2 {}
C {lab_pin.sym} 10 2590 0 0 {name=l119 lab=refclk}
C {lab_pin.sym} 10 2610 0 0 {name=l120 lab=qbb}
C {lab_pin.sym} 190 2590 0 0 {name=l121 lab=qa}
C {sky130_stdcells/dfxtp_1.sym} 400 2600 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {Johnson flop} 360 2560 0 0 0.2 0.2 {}
C {lab_pin.sym} 310 2590 0 0 {name=l122 lab=refclk}
C {lab_pin.sym} 310 2610 0 0 {name=l123 lab=qa}
C {lab_pin.sym} 490 2590 0 0 {name=l124 lab=qb}
C {sky130_stdcells/inv_2.sym} 700 2600 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {feedback inversion} 660 2560 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 2600 0 0 {name=l125 lab=qb}
C {lab_pin.sym} 740 2600 0 0 {name=l126 lab=qbb}
C {sky130_stdcells/buf_2.sym} 1000 2600 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {clk_logic driver} 960 2560 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 2600 0 0 {name=l127 lab=qb}
C {lab_pin.sym} 1040 2600 0 0 {name=l128 lab=clk_logic}
T {estimated wire loads} 0 2960 0 0 0.3 0.3 {}
C {capa.sym} 100 3100 0 0 {name=CW1 m=1 value=5f}
C {lab_pin.sym} 100 3070 0 0 {name=l129 lab=gp}
C {lab_pin.sym} 100 3130 0 0 {name=l130 lab=vss}
C {capa.sym} 200 3100 0 0 {name=CW2 m=1 value=5f}
C {lab_pin.sym} 200 3070 0 0 {name=l131 lab=gn}
C {lab_pin.sym} 200 3130 0 0 {name=l132 lab=vss}
C {capa.sym} 300 3100 0 0 {name=CW3 m=1 value=3f}
C {lab_pin.sym} 300 3070 0 0 {name=l133 lab=dp}
C {lab_pin.sym} 300 3130 0 0 {name=l134 lab=vss}
C {capa.sym} 400 3100 0 0 {name=CW4 m=1 value=3f}
C {lab_pin.sym} 400 3070 0 0 {name=l135 lab=dn}
C {lab_pin.sym} 400 3130 0 0 {name=l136 lab=vss}
C {capa.sym} 500 3100 0 0 {name=CW5 m=1 value=3f}
C {lab_pin.sym} 500 3070 0 0 {name=l137 lab=ota}
C {lab_pin.sym} 500 3130 0 0 {name=l138 lab=vss}
C {capa.sym} 600 3100 0 0 {name=CW6 m=1 value=2f}
C {lab_pin.sym} 600 3070 0 0 {name=l139 lab=nm}
C {lab_pin.sym} 600 3130 0 0 {name=l140 lab=vss}
C {capa.sym} 700 3100 0 0 {name=CW7 m=1 value=3f}
C {lab_pin.sym} 700 3070 0 0 {name=l141 lab=o1}
C {lab_pin.sym} 700 3130 0 0 {name=l142 lab=vss}
C {capa.sym} 800 3100 0 0 {name=CW8 m=1 value=15f}
C {lab_pin.sym} 800 3070 0 0 {name=l143 lab=refclk}
C {lab_pin.sym} 800 3130 0 0 {name=l144 lab=vss}
C {capa.sym} 900 3100 0 0 {name=CW9 m=1 value=3f}
C {lab_pin.sym} 900 3070 0 0 {name=l145 lab=qa}
C {lab_pin.sym} 900 3130 0 0 {name=l146 lab=vss}
C {capa.sym} 1000 3100 0 0 {name=CW10 m=1 value=3f}
C {lab_pin.sym} 1000 3070 0 0 {name=l147 lab=qb}
C {lab_pin.sym} 1000 3130 0 0 {name=l148 lab=vss}
C {capa.sym} 1100 3100 0 0 {name=CW11 m=1 value=3f}
C {lab_pin.sym} 1100 3070 0 0 {name=l149 lab=qbb}
C {lab_pin.sym} 1100 3130 0 0 {name=l150 lab=vss}
C {capa.sym} 1200 3100 0 0 {name=CW12 m=1 value=10f}
C {lab_pin.sym} 1200 3070 0 0 {name=l151 lab=clk_logic}
C {lab_pin.sym} 1200 3130 0 0 {name=l152 lab=vss}
C {capa.sym} 100 3250 0 0 {name=CW13 m=1 value=3f}
C {lab_pin.sym} 100 3220 0 0 {name=l153 lab=tail}
C {lab_pin.sym} 100 3280 0 0 {name=l154 lab=vss}
C {capa.sym} 200 3250 0 0 {name=CW14 m=1 value=4f}
C {lab_pin.sym} 200 3220 0 0 {name=l155 lab=ap}
C {lab_pin.sym} 200 3280 0 0 {name=l156 lab=vss}
C {capa.sym} 300 3250 0 0 {name=CW15 m=1 value=4f}
C {lab_pin.sym} 300 3220 0 0 {name=l157 lab=an}
C {lab_pin.sym} 300 3280 0 0 {name=l158 lab=vss}
C {capa.sym} 400 3250 0 0 {name=CW16 m=1 value=3f}
C {lab_pin.sym} 400 3220 0 0 {name=l159 lab=ctail}
C {lab_pin.sym} 400 3280 0 0 {name=l160 lab=vss}
C {capa.sym} 500 3250 0 0 {name=CW17 m=1 value=5f}
C {lab_pin.sym} 500 3220 0 0 {name=l161 lab=bn}
C {lab_pin.sym} 500 3280 0 0 {name=l162 lab=vss}
C {capa.sym} 600 3250 0 0 {name=CW18 m=1 value=5f}
C {lab_pin.sym} 600 3220 0 0 {name=l163 lab=cm}
C {lab_pin.sym} 600 3280 0 0 {name=l164 lab=vss}
