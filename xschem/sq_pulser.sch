v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sq_pulser: charge pulse across the tail resonator and sample clock} -400 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -340 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -320 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -300 0 0 {name=p3 lab=refclk}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=inj_en}
C {iopin.sym} -400 -260 0 0 {name=p5 lab=ti}
C {iopin.sym} -400 -240 0 0 {name=p6 lab=tq}
C {opin.sym} -400 -220 0 0 {name=p7 lab=sclk}
T {input buffer} -100 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M31 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {small load on refclk} 40 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=rb}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=refclk}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M32 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -170 0 0 {name=l5 lab=rb}
C {lab_pin.sym} 380 -200 0 0 {name=l6 lab=refclk}
C {lab_pin.sym} 420 -230 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 420 -200 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=M33 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {sharp edge for the gate and the width delay} 840 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -230 0 0 {name=l9 lab=rc}
C {lab_pin.sym} 780 -200 0 0 {name=l10 lab=rb}
C {lab_pin.sym} 820 -170 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 -200 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=M34 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -170 0 0 {name=l13 lab=rc}
C {lab_pin.sym} 1180 -200 0 0 {name=l14 lab=rb}
C {lab_pin.sym} 1220 -230 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1220 -200 0 0 {name=l16 lab=vdd}
T {pulse width delay} -100 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M5 L=0.38 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {sets the pulse width, drives M8 and M11} 40 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 70 0 0 {name=l17 lab=w3}
C {lab_pin.sym} -20 100 0 0 {name=l18 lab=rc}
C {lab_pin.sym} 20 130 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=M6 L=0.38 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 130 0 0 {name=l21 lab=w3}
C {lab_pin.sym} 380 100 0 0 {name=l22 lab=rc}
C {lab_pin.sym} 420 70 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 420 100 0 0 {name=l24 lab=vdd}
T {gate: rc, delayed rc inverted, inj_en} -100 280 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M7 L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {rc nearest the output, the timed edge} 40 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 0 {name=l25 lab=pb}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=rc}
C {lab_pin.sym} 20 430 0 0 {name=l27 lab=x1}
C {lab_pin.sym} 20 400 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M8 L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {ends the pulse from w3} 440 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 370 0 0 {name=l29 lab=x1}
C {lab_pin.sym} 380 400 0 0 {name=l30 lab=w3}
C {lab_pin.sym} 420 430 0 0 {name=l31 lab=x2}
C {lab_pin.sym} 420 400 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M9 L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {enable} 840 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 370 0 0 {name=l33 lab=x2}
C {lab_pin.sym} 780 400 0 0 {name=l34 lab=inj_en}
C {lab_pin.sym} 820 430 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 820 400 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=M10 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 430 0 0 {name=l37 lab=pb}
C {lab_pin.sym} 1180 400 0 0 {name=l38 lab=rc}
C {lab_pin.sym} 1220 370 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1220 400 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=M11 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {ends the pulse, strong} 1640 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 430 0 0 {name=l41 lab=pb}
C {lab_pin.sym} 1580 400 0 0 {name=l42 lab=w3}
C {lab_pin.sym} 1620 370 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1620 400 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=M12 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 430 0 0 {name=l45 lab=pb}
C {lab_pin.sym} 1980 400 0 0 {name=l46 lab=inj_en}
C {lab_pin.sym} 2020 370 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 2020 400 0 0 {name=l48 lab=vdd}
T {switch drivers, complementary with matched delay} -100 580 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=M13 L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {drives M15, M16 and the pass gate} 40 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 670 0 0 {name=l49 lab=pa}
C {lab_pin.sym} -20 700 0 0 {name=l50 lab=pb}
C {lab_pin.sym} 20 730 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 700 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 700 0 0 {name=M14 L=0.15 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 730 0 0 {name=l53 lab=pa}
C {lab_pin.sym} 380 700 0 0 {name=l54 lab=pb}
C {lab_pin.sym} 420 670 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 420 700 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=M15 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pulls the source switch gate low} 840 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 670 0 0 {name=l57 lab=gp}
C {lab_pin.sym} 780 700 0 0 {name=l58 lab=pa}
C {lab_pin.sym} 820 730 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 820 700 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 700 0 0 {name=M16 L=0.15 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 730 0 0 {name=l61 lab=gp}
C {lab_pin.sym} 1180 700 0 0 {name=l62 lab=pa}
C {lab_pin.sym} 1220 670 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1220 700 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 700 0 0 {name=M17 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {always-on pass gate, delay of one inverter} 1640 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 670 0 0 {name=l65 lab=gn}
C {lab_pin.sym} 1580 700 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 1620 730 0 0 {name=l67 lab=pa}
C {lab_pin.sym} 1620 700 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 700 0 0 {name=M18 L=0.15 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 730 0 0 {name=l69 lab=gn}
C {lab_pin.sym} 1980 700 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 2020 670 0 0 {name=l71 lab=pa}
C {lab_pin.sym} 2020 700 0 0 {name=l72 lab=vdd}
T {charge switches} -100 880 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M19 L=0.15 W=28 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {sink on TI, sets the charge} 40 990 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 970 0 0 {name=l73 lab=ti}
C {lab_pin.sym} -20 1000 0 0 {name=l74 lab=gn}
C {lab_pin.sym} 20 1030 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=M20 L=0.15 W=28 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {source on TQ, same current as M19} 440 990 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1030 0 0 {name=l77 lab=tq}
C {lab_pin.sym} 380 1000 0 0 {name=l78 lab=gp}
C {lab_pin.sym} 420 970 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 420 1000 0 0 {name=l80 lab=vdd}
T {sample clock, a replica of the pulse path} -100 1180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=M21 L=0.15 W=8.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {copy of the gate M7 to M12, 8.5 um stack puts the sample on the lock point} 40 1290 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1270 0 0 {name=l81 lab=sb}
C {lab_pin.sym} -20 1300 0 0 {name=l82 lab=rc}
C {lab_pin.sym} 20 1330 0 0 {name=l83 lab=y1}
C {lab_pin.sym} 20 1300 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1300 0 0 {name=M22 L=0.15 W=8.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 1270 0 0 {name=l85 lab=y1}
C {lab_pin.sym} 380 1300 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 420 1330 0 0 {name=l87 lab=y2}
C {lab_pin.sym} 420 1300 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1300 0 0 {name=M23 L=0.15 W=8.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 1270 0 0 {name=l89 lab=y2}
C {lab_pin.sym} 780 1300 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 820 1330 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 820 1300 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1300 0 0 {name=M24 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1330 0 0 {name=l93 lab=sb}
C {lab_pin.sym} 1180 1300 0 0 {name=l94 lab=rc}
C {lab_pin.sym} 1220 1270 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1220 1300 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1300 0 0 {name=M25 L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {replica of M13, M14, drives the sq_bbd clock buffer} 1640 1290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1270 0 0 {name=l97 lab=sclk}
C {lab_pin.sym} 1580 1300 0 0 {name=l98 lab=sb}
C {lab_pin.sym} 1620 1330 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 1620 1300 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1300 0 0 {name=M26 L=0.15 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 1330 0 0 {name=l101 lab=sclk}
C {lab_pin.sym} 1980 1300 0 0 {name=l102 lab=sb}
C {lab_pin.sym} 2020 1270 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 2020 1300 0 0 {name=l104 lab=vdd}
T {estimated wire loads} -100 1780 0 0 0.3 0.3 {}
C {capa.sym} 0 1900 0 0 {name=CW1 m=1 value=2f}
C {lab_pin.sym} 0 1870 0 0 {name=l121 lab=rb}
C {lab_pin.sym} 0 1930 0 0 {name=l122 lab=vss}
C {capa.sym} 400 1900 0 0 {name=CW2 m=1 value=4f}
C {lab_pin.sym} 400 1870 0 0 {name=l123 lab=rc}
C {lab_pin.sym} 400 1930 0 0 {name=l124 lab=vss}
C {capa.sym} 800 1900 0 0 {name=CW3 m=1 value=1f}
C {lab_pin.sym} 800 1870 0 0 {name=l125 lab=w3}
C {lab_pin.sym} 800 1930 0 0 {name=l126 lab=vss}
C {capa.sym} 1200 1900 0 0 {name=CW4 m=1 value=3f}
C {lab_pin.sym} 1200 1870 0 0 {name=l127 lab=pb}
C {lab_pin.sym} 1200 1930 0 0 {name=l128 lab=vss}
C {capa.sym} 1600 1900 0 0 {name=CW5 m=1 value=4f}
C {lab_pin.sym} 1600 1870 0 0 {name=l129 lab=pa}
C {lab_pin.sym} 1600 1930 0 0 {name=l130 lab=vss}
C {capa.sym} 2000 1900 0 0 {name=CW6 m=1 value=8f}
C {lab_pin.sym} 2000 1870 0 0 {name=l131 lab=gp}
C {lab_pin.sym} 2000 1930 0 0 {name=l132 lab=vss}
C {capa.sym} 0 2200 0 0 {name=CW7 m=1 value=6f}
C {lab_pin.sym} 0 2170 0 0 {name=l133 lab=gn}
C {lab_pin.sym} 0 2230 0 0 {name=l134 lab=vss}
C {capa.sym} 400 2200 0 0 {name=CW8 m=1 value=20f}
C {lab_pin.sym} 400 2170 0 0 {name=l135 lab=ti}
C {lab_pin.sym} 400 2230 0 0 {name=l136 lab=vss}
C {capa.sym} 800 2200 0 0 {name=CW9 m=1 value=20f}
C {lab_pin.sym} 800 2170 0 0 {name=l137 lab=tq}
C {lab_pin.sym} 800 2230 0 0 {name=l138 lab=vss}
C {capa.sym} 1200 2200 0 0 {name=CW10 m=1 value=3f}
C {lab_pin.sym} 1200 2170 0 0 {name=l139 lab=sb}
C {lab_pin.sym} 1200 2230 0 0 {name=l140 lab=vss}
C {capa.sym} 0 2500 0 0 {name=CW11 m=1 value=15f}
C {lab_pin.sym} 0 2470 0 0 {name=l145 lab=sclk}
C {lab_pin.sym} 0 2530 0 0 {name=l146 lab=vss}
