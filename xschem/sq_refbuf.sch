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
T {input bias and AC coupling} -100 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MB5 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {a fifth of MB1, 10 uA} 40 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 630 0 0 {name=l32 lab=cm}
C {lab_pin.sym} -20 600 0 0 {name=l33 lab=bp}
C {lab_pin.sym} 20 570 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l35 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 400 600 0 0 {name=RB2 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
T {about 1.2 V at 10 uA} 420 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 570 0 0 {name=l36 lab=cm}
C {lab_pin.sym} 400 630 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 380 600 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 600 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {AC coupling, 0.5 pF} 820 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 570 0 0 {name=l39 lab=ref_p}
C {lab_pin.sym} 800 630 0 0 {name=l40 lab=gp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=C2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {AC coupling, 0.5 pF} 1220 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 570 0 0 {name=l41 lab=ref_n}
C {lab_pin.sym} 1200 630 0 0 {name=l42 lab=gn}
C {sky130_fd_pr/res_high_po.sym} 1600 600 0 0 {name=R1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
T {bias feed, about 100 kohm} 1620 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 570 0 0 {name=l43 lab=gp}
C {lab_pin.sym} 1600 630 0 0 {name=l44 lab=cm}
C {lab_pin.sym} 1580 600 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 600 0 0 {name=R2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
T {bias feed, about 100 kohm} 2020 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 570 0 0 {name=l46 lab=gn}
C {lab_pin.sym} 2000 630 0 0 {name=l47 lab=cm}
C {lab_pin.sym} 1980 600 0 0 {name=l48 lab=vss}
T {CML preamplifier} -100 980 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=M20 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {preamp pair, gain about 3} 40 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1070 0 0 {name=l49 lab=an}
C {lab_pin.sym} -20 1100 0 0 {name=l50 lab=gp}
C {lab_pin.sym} 20 1130 0 0 {name=l51 lab=ctail}
C {lab_pin.sym} 20 1100 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1100 0 0 {name=M21 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {preamp pair} 440 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1070 0 0 {name=l53 lab=ap}
C {lab_pin.sym} 380 1100 0 0 {name=l54 lab=gn}
C {lab_pin.sym} 420 1130 0 0 {name=l55 lab=ctail}
C {lab_pin.sym} 420 1100 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1100 0 0 {name=M22 L=1 W=5 nf=1 mult=3 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {tail, 150 uA} 840 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1070 0 0 {name=l57 lab=ctail}
C {lab_pin.sym} 780 1100 0 0 {name=l58 lab=bn}
C {lab_pin.sym} 820 1130 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 820 1100 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 1100 0 0 {name=RL1 W=1 L=16 model=res_high_po spiceprefix=X mult=1}
T {load, about 5 kohm} 1220 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1070 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1200 1130 0 0 {name=l62 lab=an}
C {lab_pin.sym} 1180 1100 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 1100 0 0 {name=RL2 W=1 L=16 model=res_high_po spiceprefix=X mult=1}
T {load, about 5 kohm} 1620 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 1070 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 1600 1130 0 0 {name=l65 lab=ap}
C {lab_pin.sym} 1580 1100 0 0 {name=l66 lab=vss}
T {symmetric OTA} -100 1480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=M1 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {OTA pair} 40 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1570 0 0 {name=l67 lab=dp}
C {lab_pin.sym} -20 1600 0 0 {name=l68 lab=ap}
C {lab_pin.sym} 20 1630 0 0 {name=l69 lab=tail}
C {lab_pin.sym} 20 1600 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=M2 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {OTA pair} 440 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1570 0 0 {name=l71 lab=dn}
C {lab_pin.sym} 380 1600 0 0 {name=l72 lab=an}
C {lab_pin.sym} 420 1630 0 0 {name=l73 lab=tail}
C {lab_pin.sym} 420 1600 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1600 0 0 {name=M3 L=1 W=5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {tail, 200 uA} 840 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1570 0 0 {name=l75 lab=tail}
C {lab_pin.sym} 780 1600 0 0 {name=l76 lab=bn}
C {lab_pin.sym} 820 1630 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 820 1600 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1600 0 0 {name=M4 L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {load diode} 1240 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1630 0 0 {name=l79 lab=dp}
C {lab_pin.sym} 1180 1600 0 0 {name=l80 lab=dp}
C {lab_pin.sym} 1220 1570 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1220 1600 0 0 {name=l82 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1600 0 0 {name=M5 L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {load diode} 1640 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1630 0 0 {name=l83 lab=dn}
C {lab_pin.sym} 1580 1600 0 0 {name=l84 lab=dn}
C {lab_pin.sym} 1620 1570 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1620 1600 0 0 {name=l86 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1600 0 0 {name=M6 L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pull-up mirror, the timed edge} 2040 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1630 0 0 {name=l87 lab=ota}
C {lab_pin.sym} 1980 1600 0 0 {name=l88 lab=dp}
C {lab_pin.sym} 2020 1570 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 2020 1600 0 0 {name=l90 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1900 0 0 {name=M7 L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {mirror into M8} 40 1890 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1930 0 0 {name=l91 lab=nm}
C {lab_pin.sym} -20 1900 0 0 {name=l92 lab=dn}
C {lab_pin.sym} 20 1870 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 20 1900 0 0 {name=l94 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1900 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {diode} 440 1890 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1870 0 0 {name=l95 lab=nm}
C {lab_pin.sym} 380 1900 0 0 {name=l96 lab=nm}
C {lab_pin.sym} 420 1930 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 420 1900 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1900 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pull-down mirror} 840 1890 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1870 0 0 {name=l99 lab=ota}
C {lab_pin.sym} 780 1900 0 0 {name=l100 lab=nm}
C {lab_pin.sym} 820 1930 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 820 1900 0 0 {name=l102 lab=vss}
T {converter and refclk driver} -100 2280 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=M10 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {skewed low, trips near the nfet threshold} 40 2390 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2370 0 0 {name=l103 lab=o1}
C {lab_pin.sym} -20 2400 0 0 {name=l104 lab=ota}
C {lab_pin.sym} 20 2430 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 20 2400 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 2400 0 0 {name=M11 L=0.15 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {weak restore} 440 2390 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2430 0 0 {name=l107 lab=o1}
C {lab_pin.sym} 380 2400 0 0 {name=l108 lab=ota}
C {lab_pin.sym} 420 2370 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 420 2400 0 0 {name=l110 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 2400 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {weak pull-down, falling edge untimed} 840 2390 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2370 0 0 {name=l111 lab=refclk}
C {lab_pin.sym} 780 2400 0 0 {name=l112 lab=o1}
C {lab_pin.sym} 820 2430 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 820 2400 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2400 0 0 {name=M13 L=0.15 W=16 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {skewed high, drives the pulser, div10 latch and flops} 1240 2390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2430 0 0 {name=l115 lab=refclk}
C {lab_pin.sym} 1180 2400 0 0 {name=l116 lab=o1}
C {lab_pin.sym} 1220 2370 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 1220 2400 0 0 {name=l118 lab=vdd}
T {divide by four, two-flop Johnson counter} -100 2780 0 0 0.3 0.3 {}
C {sky130_stdcells/dfxtp_1.sym} 0 2900 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -90 2890 0 0 {name=l119 lab=refclk}
C {lab_pin.sym} -90 2910 0 0 {name=l120 lab=qbb}
C {lab_pin.sym} 90 2890 0 0 {name=l121 lab=qa}
C {sky130_stdcells/dfxtp_1.sym} 400 2900 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 310 2890 0 0 {name=l122 lab=refclk}
C {lab_pin.sym} 310 2910 0 0 {name=l123 lab=qa}
C {lab_pin.sym} 490 2890 0 0 {name=l124 lab=qb}
C {sky130_stdcells/inv_2.sym} 800 2900 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 760 2900 0 0 {name=l125 lab=qb}
C {lab_pin.sym} 840 2900 0 0 {name=l126 lab=qbb}
C {sky130_stdcells/buf_2.sym} 1200 2900 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1160 2900 0 0 {name=l127 lab=qb}
C {lab_pin.sym} 1240 2900 0 0 {name=l128 lab=clk_logic}
T {estimated wire loads} -100 3280 0 0 0.3 0.3 {}
C {capa.sym} 0 3400 0 0 {name=CW1 m=1 value=5f}
C {lab_pin.sym} 0 3370 0 0 {name=l129 lab=gp}
C {lab_pin.sym} 0 3430 0 0 {name=l130 lab=vss}
C {capa.sym} 400 3400 0 0 {name=CW2 m=1 value=5f}
C {lab_pin.sym} 400 3370 0 0 {name=l131 lab=gn}
C {lab_pin.sym} 400 3430 0 0 {name=l132 lab=vss}
C {capa.sym} 800 3400 0 0 {name=CW3 m=1 value=3f}
C {lab_pin.sym} 800 3370 0 0 {name=l133 lab=dp}
C {lab_pin.sym} 800 3430 0 0 {name=l134 lab=vss}
C {capa.sym} 1200 3400 0 0 {name=CW4 m=1 value=3f}
C {lab_pin.sym} 1200 3370 0 0 {name=l135 lab=dn}
C {lab_pin.sym} 1200 3430 0 0 {name=l136 lab=vss}
C {capa.sym} 1600 3400 0 0 {name=CW5 m=1 value=3f}
C {lab_pin.sym} 1600 3370 0 0 {name=l137 lab=ota}
C {lab_pin.sym} 1600 3430 0 0 {name=l138 lab=vss}
C {capa.sym} 2000 3400 0 0 {name=CW6 m=1 value=2f}
C {lab_pin.sym} 2000 3370 0 0 {name=l139 lab=nm}
C {lab_pin.sym} 2000 3430 0 0 {name=l140 lab=vss}
C {capa.sym} 0 3700 0 0 {name=CW7 m=1 value=3f}
C {lab_pin.sym} 0 3670 0 0 {name=l141 lab=o1}
C {lab_pin.sym} 0 3730 0 0 {name=l142 lab=vss}
C {capa.sym} 400 3700 0 0 {name=CW9 m=1 value=15f}
C {lab_pin.sym} 400 3670 0 0 {name=l143 lab=refclk}
C {lab_pin.sym} 400 3730 0 0 {name=l144 lab=vss}
C {capa.sym} 800 3700 0 0 {name=CW10 m=1 value=3f}
C {lab_pin.sym} 800 3670 0 0 {name=l145 lab=qa}
C {lab_pin.sym} 800 3730 0 0 {name=l146 lab=vss}
C {capa.sym} 1200 3700 0 0 {name=CW11 m=1 value=3f}
C {lab_pin.sym} 1200 3670 0 0 {name=l147 lab=qb}
C {lab_pin.sym} 1200 3730 0 0 {name=l148 lab=vss}
C {capa.sym} 1600 3700 0 0 {name=CW12 m=1 value=3f}
C {lab_pin.sym} 1600 3670 0 0 {name=l149 lab=qbb}
C {lab_pin.sym} 1600 3730 0 0 {name=l150 lab=vss}
C {capa.sym} 2000 3700 0 0 {name=CW13 m=1 value=10f}
C {lab_pin.sym} 2000 3670 0 0 {name=l151 lab=clk_logic}
C {lab_pin.sym} 2000 3730 0 0 {name=l152 lab=vss}
C {capa.sym} 0 4000 0 0 {name=CW14 m=1 value=3f}
C {lab_pin.sym} 0 3970 0 0 {name=l153 lab=tail}
C {lab_pin.sym} 0 4030 0 0 {name=l154 lab=vss}
C {capa.sym} 400 4000 0 0 {name=CW15 m=1 value=4f}
C {lab_pin.sym} 400 3970 0 0 {name=l155 lab=ap}
C {lab_pin.sym} 400 4030 0 0 {name=l156 lab=vss}
C {capa.sym} 800 4000 0 0 {name=CW16 m=1 value=4f}
C {lab_pin.sym} 800 3970 0 0 {name=l157 lab=an}
C {lab_pin.sym} 800 4030 0 0 {name=l158 lab=vss}
C {capa.sym} 1200 4000 0 0 {name=CW17 m=1 value=3f}
C {lab_pin.sym} 1200 3970 0 0 {name=l159 lab=ctail}
C {lab_pin.sym} 1200 4030 0 0 {name=l160 lab=vss}
C {capa.sym} 1600 4000 0 0 {name=CW18 m=1 value=5f}
C {lab_pin.sym} 1600 3970 0 0 {name=l161 lab=bn}
C {lab_pin.sym} 1600 4030 0 0 {name=l162 lab=vss}
C {capa.sym} 2000 4000 0 0 {name=CW19 m=1 value=5f}
C {lab_pin.sym} 2000 3970 0 0 {name=l163 lab=cm}
C {lab_pin.sym} 2000 4030 0 0 {name=l164 lab=vss}
