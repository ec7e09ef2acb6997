v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sq_refbuf: reference receiver and fref/4 logic clock} -400 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -340 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -320 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -300 0 0 {name=p3 lab=ref_p}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=ref_n}
C {opin.sym} -400 -260 0 0 {name=p5 lab=refclk}
C {opin.sym} -400 -240 0 0 {name=p6 lab=clk_logic}
T {constant-gm bias} -100 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MB1 L=1 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {diode, 50 uA} 40 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -170 0 0 {name=l1 lab=bp}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=bp}
C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MB2 L=1 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {mirror into bn} 440 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -170 0 0 {name=l5 lab=bn}
C {lab_pin.sym} 380 -200 0 0 {name=l6 lab=bp}
C {lab_pin.sym} 420 -230 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 420 -200 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=MB3 L=1 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {diode, unit nfet} 840 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -230 0 0 {name=l9 lab=bn}
C {lab_pin.sym} 780 -200 0 0 {name=l10 lab=bn}
C {lab_pin.sym} 820 -170 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 -200 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=MB4 L=1 W=5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {four units, K = 4} 1240 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -230 0 0 {name=l13 lab=bp}
C {lab_pin.sym} 1180 -200 0 0 {name=l14 lab=bn}
C {lab_pin.sym} 1220 -170 0 0 {name=l15 lab=bs}
C {lab_pin.sym} 1220 -200 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 -200 0 0 {name=RB1 W=1 L=6 model=res_high_po spiceprefix=X mult=1}
T {about 2 kohm, sets 50 uA} 1620 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 -230 0 0 {name=l17 lab=bs}
C {lab_pin.sym} 1600 -170 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1580 -200 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=MS1 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {start-up pull-up, about 1 uA} 2040 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -170 0 0 {name=l20 lab=su}
C {lab_pin.sym} 1980 -200 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 2020 -230 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 2020 -200 0 0 {name=l23 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MS2 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clears start-up once biased} 40 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 70 0 0 {name=l24 lab=su}
C {lab_pin.sym} -20 100 0 0 {name=l25 lab=bn}
C {lab_pin.sym} 20 130 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MS3 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {start-up kick} 440 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 70 0 0 {name=l28 lab=bp}
C {lab_pin.sym} 380 100 0 0 {name=l29 lab=su}
C {lab_pin.sym} 420 130 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 420 100 0 0 {name=l31 lab=vss}
T {input bias and AC coupling} -100 280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MB5 L=1 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {50 uA into RB2} 40 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 430 0 0 {name=l32 lab=cm}
C {lab_pin.sym} -20 400 0 0 {name=l33 lab=bp}
C {lab_pin.sym} 20 370 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l35 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 400 400 0 0 {name=RB2 W=0.35 L=23 model=res_high_po spiceprefix=X mult=1}
T {about 1.2 V from a fixed current} 420 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 370 0 0 {name=l36 lab=cm}
C {lab_pin.sym} 400 430 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 380 400 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {AC coupling, 0.5 pF} 820 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 370 0 0 {name=l39 lab=ref_p}
C {lab_pin.sym} 800 430 0 0 {name=l40 lab=gp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 400 0 0 {name=C2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {AC coupling, 0.5 pF} 1220 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 370 0 0 {name=l41 lab=ref_n}
C {lab_pin.sym} 1200 430 0 0 {name=l42 lab=gn}
C {sky130_fd_pr/res_high_po.sym} 1600 400 0 0 {name=R1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
T {bias feed, about 100 kohm} 1620 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 370 0 0 {name=l43 lab=gp}
C {lab_pin.sym} 1600 430 0 0 {name=l44 lab=cm}
C {lab_pin.sym} 1580 400 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 400 0 0 {name=R2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
T {bias feed, about 100 kohm} 2020 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 370 0 0 {name=l46 lab=gn}
C {lab_pin.sym} 2000 430 0 0 {name=l47 lab=cm}
C {lab_pin.sym} 1980 400 0 0 {name=l48 lab=vss}
T {CML preamplifiers} -100 580 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=M20 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {preamp pair, gain about 3} 40 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 670 0 0 {name=l49 lab=an}
C {lab_pin.sym} -20 700 0 0 {name=l50 lab=gp}
C {lab_pin.sym} 20 730 0 0 {name=l51 lab=ctail}
C {lab_pin.sym} 20 700 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=M21 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {preamp pair, gain about 3} 440 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 670 0 0 {name=l53 lab=ap}
C {lab_pin.sym} 380 700 0 0 {name=l54 lab=gn}
C {lab_pin.sym} 420 730 0 0 {name=l55 lab=ctail}
C {lab_pin.sym} 420 700 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=M22 L=1 W=5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {tail, 200 uA from the local bias} 840 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 670 0 0 {name=l57 lab=ctail}
C {lab_pin.sym} 780 700 0 0 {name=l58 lab=bn}
C {lab_pin.sym} 820 730 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 820 700 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 700 0 0 {name=RL1 W=1 L=12 model=res_high_po spiceprefix=X mult=1}
T {load, about 4 kohm} 1220 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 670 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1200 730 0 0 {name=l62 lab=an}
C {lab_pin.sym} 1180 700 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 700 0 0 {name=RL2 W=1 L=12 model=res_high_po spiceprefix=X mult=1}
T {load, about 4 kohm} 1620 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 670 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 1600 730 0 0 {name=l65 lab=ap}
C {lab_pin.sym} 1580 700 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 700 0 0 {name=M23 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {second preamp pair} 2040 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 670 0 0 {name=l67 lab=bn2}
C {lab_pin.sym} 1980 700 0 0 {name=l68 lab=ap}
C {lab_pin.sym} 2020 730 0 0 {name=l69 lab=ctail2}
C {lab_pin.sym} 2020 700 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M24 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {second preamp pair} 40 990 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 970 0 0 {name=l71 lab=bp2}
C {lab_pin.sym} -20 1000 0 0 {name=l72 lab=an}
C {lab_pin.sym} 20 1030 0 0 {name=l73 lab=ctail2}
C {lab_pin.sym} 20 1000 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=M25 L=1 W=5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {tail from the local bias} 440 990 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 970 0 0 {name=l75 lab=ctail2}
C {lab_pin.sym} 380 1000 0 0 {name=l76 lab=bn}
C {lab_pin.sym} 420 1030 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 420 1000 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 1000 0 0 {name=RL3 W=1 L=12 model=res_high_po spiceprefix=X mult=1}
T {load, about 4 kohm} 820 990 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 970 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 800 1030 0 0 {name=l80 lab=bn2}
C {lab_pin.sym} 780 1000 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 1000 0 0 {name=RL4 W=1 L=12 model=res_high_po spiceprefix=X mult=1}
T {load, about 4 kohm} 1220 990 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 970 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 1200 1030 0 0 {name=l83 lab=bp2}
C {lab_pin.sym} 1180 1000 0 0 {name=l84 lab=vss}
T {symmetric OTA} -100 1180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=M1 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {OTA pair, fully switched by the preamps} 40 1290 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1270 0 0 {name=l85 lab=dp}
C {lab_pin.sym} -20 1300 0 0 {name=l86 lab=bp2}
C {lab_pin.sym} 20 1330 0 0 {name=l87 lab=tail}
C {lab_pin.sym} 20 1300 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1300 0 0 {name=M2 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {input pair} 440 1290 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1270 0 0 {name=l89 lab=dn}
C {lab_pin.sym} 380 1300 0 0 {name=l90 lab=bn2}
C {lab_pin.sym} 420 1330 0 0 {name=l91 lab=tail}
C {lab_pin.sym} 420 1300 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1300 0 0 {name=M3 L=1 W=5 nf=1 mult=6 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {tail, 300 uA} 840 1290 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1270 0 0 {name=l93 lab=tail}
C {lab_pin.sym} 780 1300 0 0 {name=l94 lab=bn}
C {lab_pin.sym} 820 1330 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 820 1300 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1300 0 0 {name=M4 L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {load diode} 1240 1290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1330 0 0 {name=l97 lab=dp}
C {lab_pin.sym} 1180 1300 0 0 {name=l98 lab=dp}
C {lab_pin.sym} 1220 1270 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1220 1300 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1300 0 0 {name=M5 L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {load diode} 1640 1290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1330 0 0 {name=l101 lab=dn}
C {lab_pin.sym} 1580 1300 0 0 {name=l102 lab=dn}
C {lab_pin.sym} 1620 1270 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 1620 1300 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1300 0 0 {name=M6 L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pull-up mirror, the timed edge} 2040 1290 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1330 0 0 {name=l105 lab=ota}
C {lab_pin.sym} 1980 1300 0 0 {name=l106 lab=dp}
C {lab_pin.sym} 2020 1270 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 2020 1300 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=M7 L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {mirror into M8} 40 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1630 0 0 {name=l109 lab=nm}
C {lab_pin.sym} -20 1600 0 0 {name=l110 lab=dn}
C {lab_pin.sym} 20 1570 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 20 1600 0 0 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {diode} 440 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1570 0 0 {name=l113 lab=nm}
C {lab_pin.sym} 380 1600 0 0 {name=l114 lab=nm}
C {lab_pin.sym} 420 1630 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 420 1600 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1600 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pull-down mirror} 840 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1570 0 0 {name=l117 lab=ota}
C {lab_pin.sym} 780 1600 0 0 {name=l118 lab=nm}
C {lab_pin.sym} 820 1630 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 820 1600 0 0 {name=l120 lab=vss}
T {converter and drivers} -100 1780 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1900 0 0 {name=M10 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {converter, small input load} 40 1890 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1870 0 0 {name=l121 lab=o1}
C {lab_pin.sym} -20 1900 0 0 {name=l122 lab=ota}
C {lab_pin.sym} 20 1930 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 20 1900 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1900 0 0 {name=M11 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 1930 0 0 {name=l125 lab=o1}
C {lab_pin.sym} 380 1900 0 0 {name=l126 lab=ota}
C {lab_pin.sym} 420 1870 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 420 1900 0 0 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1900 0 0 {name=M12 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {drives the pulser and the div10 latch} 840 1890 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1870 0 0 {name=l129 lab=refclk}
C {lab_pin.sym} 780 1900 0 0 {name=l130 lab=o1}
C {lab_pin.sym} 820 1930 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 820 1900 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1900 0 0 {name=M13 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1930 0 0 {name=l133 lab=refclk}
C {lab_pin.sym} 1180 1900 0 0 {name=l134 lab=o1}
C {lab_pin.sym} 1220 1870 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 1220 1900 0 0 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1900 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clocks the divider flops} 1640 1890 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1870 0 0 {name=l137 lab=o3}
C {lab_pin.sym} 1580 1900 0 0 {name=l138 lab=o1}
C {lab_pin.sym} 1620 1930 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1620 1900 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1900 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 1930 0 0 {name=l141 lab=o3}
C {lab_pin.sym} 1980 1900 0 0 {name=l142 lab=o1}
C {lab_pin.sym} 2020 1870 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 2020 1900 0 0 {name=l144 lab=vdd}
T {divide by four, two-flop Johnson counter} -100 2080 0 0 0.3 0.3 {}
C {sky130_stdcells/dfxtp_1.sym} 0 2200 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -90 2190 0 0 {name=l145 lab=o3}
C {lab_pin.sym} -90 2210 0 0 {name=l146 lab=qbb}
C {lab_pin.sym} 90 2190 0 0 {name=l147 lab=qa}
C {sky130_stdcells/dfxtp_1.sym} 400 2200 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 310 2190 0 0 {name=l148 lab=o3}
C {lab_pin.sym} 310 2210 0 0 {name=l149 lab=qa}
C {lab_pin.sym} 490 2190 0 0 {name=l150 lab=qb}
C {sky130_stdcells/inv_2.sym} 800 2200 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 760 2200 0 0 {name=l151 lab=qb}
C {lab_pin.sym} 840 2200 0 0 {name=l152 lab=qbb}
C {sky130_stdcells/buf_2.sym} 1200 2200 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1160 2200 0 0 {name=l153 lab=qb}
C {lab_pin.sym} 1240 2200 0 0 {name=l154 lab=clk_logic}
T {estimated wire loads} -100 2380 0 0 0.3 0.3 {}
C {capa.sym} 0 2500 0 0 {name=CW1 m=1 value=5f}
C {lab_pin.sym} 0 2470 0 0 {name=l155 lab=gp}
C {lab_pin.sym} 0 2530 0 0 {name=l156 lab=vss}
C {capa.sym} 400 2500 0 0 {name=CW2 m=1 value=5f}
C {lab_pin.sym} 400 2470 0 0 {name=l157 lab=gn}
C {lab_pin.sym} 400 2530 0 0 {name=l158 lab=vss}
C {capa.sym} 800 2500 0 0 {name=CW3 m=1 value=3f}
C {lab_pin.sym} 800 2470 0 0 {name=l159 lab=dp}
C {lab_pin.sym} 800 2530 0 0 {name=l160 lab=vss}
C {capa.sym} 1200 2500 0 0 {name=CW4 m=1 value=3f}
C {lab_pin.sym} 1200 2470 0 0 {name=l161 lab=dn}
C {lab_pin.sym} 1200 2530 0 0 {name=l162 lab=vss}
C {capa.sym} 1600 2500 0 0 {name=CW5 m=1 value=3f}
C {lab_pin.sym} 1600 2470 0 0 {name=l163 lab=ota}
C {lab_pin.sym} 1600 2530 0 0 {name=l164 lab=vss}
C {capa.sym} 2000 2500 0 0 {name=CW6 m=1 value=2f}
C {lab_pin.sym} 2000 2470 0 0 {name=l165 lab=nm}
C {lab_pin.sym} 2000 2530 0 0 {name=l166 lab=vss}
C {capa.sym} 0 2800 0 0 {name=CW7 m=1 value=3f}
C {lab_pin.sym} 0 2770 0 0 {name=l167 lab=o1}
C {lab_pin.sym} 0 2830 0 0 {name=l168 lab=vss}
C {capa.sym} 400 2800 0 0 {name=CW8 m=1 value=8f}
C {lab_pin.sym} 400 2770 0 0 {name=l169 lab=o3}
C {lab_pin.sym} 400 2830 0 0 {name=l170 lab=vss}
C {capa.sym} 800 2800 0 0 {name=CW9 m=1 value=15f}
C {lab_pin.sym} 800 2770 0 0 {name=l171 lab=refclk}
C {lab_pin.sym} 800 2830 0 0 {name=l172 lab=vss}
C {capa.sym} 1200 2800 0 0 {name=CW10 m=1 value=3f}
C {lab_pin.sym} 1200 2770 0 0 {name=l173 lab=qa}
C {lab_pin.sym} 1200 2830 0 0 {name=l174 lab=vss}
C {capa.sym} 1600 2800 0 0 {name=CW11 m=1 value=3f}
C {lab_pin.sym} 1600 2770 0 0 {name=l175 lab=qb}
C {lab_pin.sym} 1600 2830 0 0 {name=l176 lab=vss}
C {capa.sym} 2000 2800 0 0 {name=CW12 m=1 value=3f}
C {lab_pin.sym} 2000 2770 0 0 {name=l177 lab=qbb}
C {lab_pin.sym} 2000 2830 0 0 {name=l178 lab=vss}
C {capa.sym} 0 3100 0 0 {name=CW13 m=1 value=10f}
C {lab_pin.sym} 0 3070 0 0 {name=l179 lab=clk_logic}
C {lab_pin.sym} 0 3130 0 0 {name=l180 lab=vss}
C {capa.sym} 400 3100 0 0 {name=CW14 m=1 value=3f}
C {lab_pin.sym} 400 3070 0 0 {name=l181 lab=tail}
C {lab_pin.sym} 400 3130 0 0 {name=l182 lab=vss}
C {capa.sym} 800 3100 0 0 {name=CW15 m=1 value=4f}
C {lab_pin.sym} 800 3070 0 0 {name=l183 lab=ap}
C {lab_pin.sym} 800 3130 0 0 {name=l184 lab=vss}
C {capa.sym} 1200 3100 0 0 {name=CW16 m=1 value=4f}
C {lab_pin.sym} 1200 3070 0 0 {name=l185 lab=an}
C {lab_pin.sym} 1200 3130 0 0 {name=l186 lab=vss}
C {capa.sym} 1600 3100 0 0 {name=CW17 m=1 value=3f}
C {lab_pin.sym} 1600 3070 0 0 {name=l187 lab=ctail}
C {lab_pin.sym} 1600 3130 0 0 {name=l188 lab=vss}
C {capa.sym} 2000 3100 0 0 {name=CW18 m=1 value=4f}
C {lab_pin.sym} 2000 3070 0 0 {name=l189 lab=bp2}
C {lab_pin.sym} 2000 3130 0 0 {name=l190 lab=vss}
C {capa.sym} 0 3400 0 0 {name=CW19 m=1 value=4f}
C {lab_pin.sym} 0 3370 0 0 {name=l191 lab=bn2}
C {lab_pin.sym} 0 3430 0 0 {name=l192 lab=vss}
C {capa.sym} 400 3400 0 0 {name=CW20 m=1 value=3f}
C {lab_pin.sym} 400 3370 0 0 {name=l193 lab=ctail2}
C {lab_pin.sym} 400 3430 0 0 {name=l194 lab=vss}
C {capa.sym} 800 3400 0 0 {name=CW21 m=1 value=5f}
C {lab_pin.sym} 800 3370 0 0 {name=l195 lab=bn}
C {lab_pin.sym} 800 3430 0 0 {name=l196 lab=vss}
C {capa.sym} 1200 3400 0 0 {name=CW22 m=1 value=5f}
C {lab_pin.sym} 1200 3370 0 0 {name=l197 lab=cm}
C {lab_pin.sym} 1200 3430 0 0 {name=l198 lab=vss}
