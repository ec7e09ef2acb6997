v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sq_pulser: charge pulse across the tail resonator and sample clock} -400 -500 0 0 0.4 0.4 {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -420 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -400 0 0 {name=p3 lab=vbp}
C {ipin.sym} -400 -380 0 0 {name=p4 lab=refclk}
C {ipin.sym} -400 -360 0 0 {name=p5 lab=inj_en}
C {ipin.sym} -400 -340 0 0 {name=p6 lab=sd0}
C {ipin.sym} -400 -320 0 0 {name=p7 lab=sd1}
C {ipin.sym} -400 -300 0 0 {name=p8 lab=sd2}
C {ipin.sym} -400 -280 0 0 {name=p9 lab=sd3}
C {ipin.sym} -400 -260 0 0 {name=p10 lab=sd4}
C {ipin.sym} -400 -240 0 0 {name=p11 lab=sd5}
C {iopin.sym} -400 -220 0 0 {name=p12 lab=ti}
C {iopin.sym} -400 -200 0 0 {name=p13 lab=tq}
C {opin.sym} -400 -180 0 0 {name=p14 lab=sclk}
T {input buffer} 0 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=M31 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {small load on refclk} 140 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=rb}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=refclk}
C {lab_pin.sym} 120 130 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=M32 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {input inverter, twice M31} 440 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 130 0 0 {name=l5 lab=rb}
C {lab_pin.sym} 380 100 0 0 {name=l6 lab=refclk}
C {lab_pin.sym} 420 70 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 420 100 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 740 100 0 0 {name=M33 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {sharp edge for the gate and the width delay} 780 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 70 0 0 {name=l9 lab=rc}
C {lab_pin.sym} 720 100 0 0 {name=l10 lab=rb}
C {lab_pin.sym} 760 130 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 760 100 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 100 0 0 {name=M34 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {second inverter, twice M33} 1280 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 130 0 0 {name=l13 lab=rc}
C {lab_pin.sym} 1220 100 0 0 {name=l14 lab=rb}
C {lab_pin.sym} 1260 70 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1260 100 0 0 {name=l16 lab=vdd}
T {pulse width delay} 0 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 600 0 0 {name=M5 L=0.37 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {sets the pulse width, drives M8 and M11} 140 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 570 0 0 {name=l17 lab=w3}
C {lab_pin.sym} 80 600 0 0 {name=l18 lab=rc}
C {lab_pin.sym} 120 630 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 120 600 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 560 600 0 0 {name=M6 L=0.37 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {delay stage, twice M5} 600 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 630 0 0 {name=l21 lab=w3}
C {lab_pin.sym} 540 600 0 0 {name=l22 lab=rc}
C {lab_pin.sym} 580 570 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 580 600 0 0 {name=l24 lab=vdd}
T {gate: rc, delayed rc inverted, inj_en} 0 960 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1100 0 0 {name=M7 L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {rc nearest the output, the timed edge} 140 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 1070 0 0 {name=l25 lab=pb}
C {lab_pin.sym} 80 1100 0 0 {name=l26 lab=rc}
C {lab_pin.sym} 120 1130 0 0 {name=l27 lab=x1}
C {lab_pin.sym} 120 1100 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 1100 0 0 {name=M8 L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {ends the pulse from w3} 580 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 1070 0 0 {name=l29 lab=x1}
C {lab_pin.sym} 520 1100 0 0 {name=l30 lab=w3}
C {lab_pin.sym} 560 1130 0 0 {name=l31 lab=x2}
C {lab_pin.sym} 560 1100 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 1100 0 0 {name=M9 L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {enable} 880 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 1070 0 0 {name=l33 lab=x2}
C {lab_pin.sym} 820 1100 0 0 {name=l34 lab=inj_en}
C {lab_pin.sym} 860 1130 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 860 1100 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1140 1100 0 0 {name=M10 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {gate pull-up on rc} 1180 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 1130 0 0 {name=l37 lab=pb}
C {lab_pin.sym} 1120 1100 0 0 {name=l38 lab=rc}
C {lab_pin.sym} 1160 1070 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1160 1100 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1100 0 0 {name=M11 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {ends the pulse, strong} 1480 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 1130 0 0 {name=l41 lab=pb}
C {lab_pin.sym} 1420 1100 0 0 {name=l42 lab=w3}
C {lab_pin.sym} 1460 1070 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1460 1100 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1740 1100 0 0 {name=M12 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {enable pull-up, switches off when low} 1780 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 1760 1130 0 0 {name=l45 lab=pb}
C {lab_pin.sym} 1720 1100 0 0 {name=l46 lab=inj_en}
C {lab_pin.sym} 1760 1070 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1760 1100 0 0 {name=l48 lab=vdd}
T {switch drivers, complementary with matched delay} 0 1460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1600 0 0 {name=M13 L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {drives M15, M16 and the pass gate} 140 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 1570 0 0 {name=l49 lab=pa}
C {lab_pin.sym} 80 1600 0 0 {name=l50 lab=pb}
C {lab_pin.sym} 120 1630 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 120 1600 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 1600 0 0 {name=M14 L=0.15 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {driver pull-up, twice M13} 540 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 1630 0 0 {name=l53 lab=pa}
C {lab_pin.sym} 480 1600 0 0 {name=l54 lab=pb}
C {lab_pin.sym} 520 1570 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 520 1600 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 1600 0 0 {name=M15 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pulls the source switch gate low} 880 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 1570 0 0 {name=l57 lab=gp}
C {lab_pin.sym} 820 1600 0 0 {name=l58 lab=pa}
C {lab_pin.sym} 860 1630 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 860 1600 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1600 0 0 {name=M16 L=0.15 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {turns the source switch off} 1280 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 1630 0 0 {name=l61 lab=gp}
C {lab_pin.sym} 1220 1600 0 0 {name=l62 lab=pa}
C {lab_pin.sym} 1260 1570 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1260 1600 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1600 0 0 {name=M17 L=0.15 W=3.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {always-on pass gate, about the delay of M15 and M16} 1640 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1570 0 0 {name=l65 lab=gn}
C {lab_pin.sym} 1580 1600 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 1620 1630 0 0 {name=l67 lab=pa}
C {lab_pin.sym} 1620 1600 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2080 1600 0 0 {name=M18 L=0.15 W=7 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pass gate, pfet half, twice M17} 2120 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 1630 0 0 {name=l69 lab=gn}
C {lab_pin.sym} 2060 1600 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 2100 1570 0 0 {name=l71 lab=pa}
C {lab_pin.sym} 2100 1600 0 0 {name=l72 lab=vdd}
T {charge switches} 0 1960 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2100 0 0 {name=M19 L=0.15 W=28 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {sink on TI into the store's bottom plate} 140 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 2070 0 0 {name=l73 lab=ti}
C {lab_pin.sym} 80 2100 0 0 {name=l74 lab=gn}
C {lab_pin.sym} 120 2130 0 0 {name=l75 lab=cbot}
C {lab_pin.sym} 120 2100 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 2100 0 0 {name=M20 L=0.15 W=28 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {source on TQ from the store's top plate, in series with M19} 500 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 2130 0 0 {name=l77 lab=tq}
C {lab_pin.sym} 440 2100 0 0 {name=l78 lab=gp}
C {lab_pin.sym} 480 2070 0 0 {name=l79 lab=ctop}
C {lab_pin.sym} 480 2100 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 2100 0 0 {name=CP1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {charge store, 0.8 pF: one current flows through TQ and TI, so source and sink match} 820 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 2070 0 0 {name=l167 lab=ctop}
C {lab_pin.sym} 800 2130 0 0 {name=l168 lab=cbot}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2100 0 0 {name=M29 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {refills the top plate between pulses; 2 um settles in a reference period at ss_hot} 1240 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2130 0 0 {name=l169 lab=ctop}
C {lab_pin.sym} 1180 2100 0 0 {name=l170 lab=gn}
C {lab_pin.sym} 1220 2070 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 1220 2100 0 0 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 2100 0 0 {name=M28 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {empties the bottom plate, as M29} 1940 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 2070 0 0 {name=l173 lab=cbot}
C {lab_pin.sym} 1880 2100 0 0 {name=l174 lab=gp}
C {lab_pin.sym} 1920 2130 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 1920 2100 0 0 {name=l176 lab=vss}
T {sample clock: ramp on a MIM from vbp, started by rb, read against the code's start level} 0 2460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2600 0 0 {name=MI L=1 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {two vbp units, 100 uA of ramp current; L = 1 um as the bias diode} 140 2590 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 2630 0 0 {name=l81 lab=rs}
C {lab_pin.sym} 80 2600 0 0 {name=l82 lab=vbp}
C {lab_pin.sym} 120 2570 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 120 2600 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 760 2600 0 0 {name=MSW L=0.15 W=2.1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {starts the ramp as rb falls; with MRS it has the gate area that rb drove before} 800 2590 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 2570 0 0 {name=l85 lab=rs}
C {lab_pin.sym} 740 2600 0 0 {name=l86 lab=rb}
C {lab_pin.sym} 780 2630 0 0 {name=l87 lab=rx}
C {lab_pin.sym} 780 2600 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1420 2600 0 0 {name=MRS L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {sets rx to the start level while rb is high; carries no current then, so it is the smallest} 1460 2590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1440 2570 0 0 {name=l89 lab=rx}
C {lab_pin.sym} 1400 2600 0 0 {name=l90 lab=rb}
C {lab_pin.sym} 1440 2630 0 0 {name=l91 lab=vs}
C {lab_pin.sym} 1440 2600 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 2600 0 0 {name=CR model=cap_mim_m3_1 W=3.25 L=3.25 MF=1 spiceprefix=X}
T {ramp load, about 24 fF: 0.19 ps per mV of start level at tt with 100 uA and the parasitics on rx} 1820 2590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 2570 0 0 {name=l93 lab=rx}
C {lab_pin.sym} 1800 2630 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 2600 0 0 {name=CV model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {1 pF on the start level against the charge that rx returns at each reset} 2520 2590 0 0 0.2 0.2 {}
C {lab_pin.sym} 2500 2570 0 0 {name=l95 lab=vs}
C {lab_pin.sym} 2500 2630 0 0 {name=l96 lab=vss}
T {threshold on rx, gated by sd, and the sclk driver} 0 2760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 2900 0 0 {name=MNX L=0.15 W=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {low-threshold pull-down on rx, so the crossing falls early on the linear part of the ramp} 140 2890 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 2870 0 0 {name=l97 lab=sb}
C {lab_pin.sym} 80 2900 0 0 {name=l98 lab=rx}
C {lab_pin.sym} 120 2930 0 0 {name=l99 lab=y1}
C {lab_pin.sym} 120 2900 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 760 2900 0 0 {name=MNS L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {held on by sd until sclk ends, as wide as MNX} 800 2890 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 2870 0 0 {name=l101 lab=y1}
C {lab_pin.sym} 740 2900 0 0 {name=l102 lab=sd}
C {lab_pin.sym} 780 2930 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 780 2900 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1420 2900 0 0 {name=MPX L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {weakest pull-up on rx, so the threshold stays low} 1460 2890 0 0 0.2 0.2 {}
C {lab_pin.sym} 1440 2930 0 0 {name=l105 lab=sb}
C {lab_pin.sym} 1400 2900 0 0 {name=l106 lab=rx}
C {lab_pin.sym} 1440 2870 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1440 2900 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2900 0 0 {name=MPS L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pulls sb up once sd falls} 1840 2890 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 2930 0 0 {name=l109 lab=sb}
C {lab_pin.sym} 1780 2900 0 0 {name=l110 lab=sd}
C {lab_pin.sym} 1820 2870 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1820 2900 0 0 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2900 0 0 {name=M25 L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {sclk driver as before, drives the sq_bbd clock buffer} 2140 2890 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 2870 0 0 {name=l113 lab=sclk}
C {lab_pin.sym} 2080 2900 0 0 {name=l114 lab=sb}
C {lab_pin.sym} 2120 2930 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 2120 2900 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2660 2900 0 0 {name=M26 L=0.15 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {sclk pull-up, twice M25} 2700 2890 0 0 0.2 0.2 {}
C {lab_pin.sym} 2680 2930 0 0 {name=l117 lab=sclk}
C {lab_pin.sym} 2640 2900 0 0 {name=l118 lab=sb}
C {lab_pin.sym} 2680 2870 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 2680 2900 0 0 {name=l120 lab=vdd}
T {sclk length: rc inverted by the old replica devices and delayed into sd} 0 3060 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 3200 0 0 {name=M21 L=0.15 W=8.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {the old replica's device on rc, same gate as before; first inverter of the sd chain} 140 3190 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 3170 0 0 {name=l201 lab=rcb}
C {lab_pin.sym} 80 3200 0 0 {name=l202 lab=rc}
C {lab_pin.sym} 120 3230 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 120 3200 0 0 {name=l204 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 3200 0 0 {name=M24 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {the old replica's pull-up on rc, same gate as before} 540 3190 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 3230 0 0 {name=l205 lab=rcb}
C {lab_pin.sym} 480 3200 0 0 {name=l206 lab=rc}
C {lab_pin.sym} 520 3170 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 520 3200 0 0 {name=l208 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 3200 0 0 {name=M42 L=0.2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {L = 0.2 um: sclk high 0.26 to 0.43 ns at tt; at 0.15 um sd cut into the last codes} 940 3190 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 3170 0 0 {name=l209 lab=d2}
C {lab_pin.sym} 880 3200 0 0 {name=l210 lab=rcb}
C {lab_pin.sym} 920 3230 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 920 3200 0 0 {name=l212 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 3200 0 0 {name=M43 L=0.2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {twice M42} 1340 3190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 3230 0 0 {name=l213 lab=d2}
C {lab_pin.sym} 1280 3200 0 0 {name=l214 lab=rcb}
C {lab_pin.sym} 1320 3170 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 1320 3200 0 0 {name=l216 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 3200 0 0 {name=M44 L=0.2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {delay stage, as M42} 1740 3190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 3170 0 0 {name=l217 lab=d3}
C {lab_pin.sym} 1680 3200 0 0 {name=l218 lab=d2}
C {lab_pin.sym} 1720 3230 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 1720 3200 0 0 {name=l220 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 3200 0 0 {name=M45 L=0.2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {twice M44} 2140 3190 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 3230 0 0 {name=l221 lab=d3}
C {lab_pin.sym} 2080 3200 0 0 {name=l222 lab=d2}
C {lab_pin.sym} 2120 3170 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} 2120 3200 0 0 {name=l224 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 3500 0 0 {name=M46 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {short channel, sharpens the slow d3 edge} 140 3490 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 3470 0 0 {name=l225 lab=d4}
C {lab_pin.sym} 80 3500 0 0 {name=l226 lab=d3}
C {lab_pin.sym} 120 3530 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 120 3500 0 0 {name=l228 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 3500 0 0 {name=M47 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {twice M46} 540 3490 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 3530 0 0 {name=l229 lab=d4}
C {lab_pin.sym} 480 3500 0 0 {name=l230 lab=d3}
C {lab_pin.sym} 520 3470 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} 520 3500 0 0 {name=l232 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 3500 0 0 {name=M48 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {drives MNS and MPS, a sharp sd edge} 940 3490 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 3470 0 0 {name=l233 lab=sd}
C {lab_pin.sym} 880 3500 0 0 {name=l234 lab=d4}
C {lab_pin.sym} 920 3530 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 920 3500 0 0 {name=l236 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 3500 0 0 {name=M49 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {twice M48} 1340 3490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 3530 0 0 {name=l237 lab=sd}
C {lab_pin.sym} 1280 3500 0 0 {name=l238 lab=d4}
C {lab_pin.sym} 1320 3470 0 0 {name=l239 lab=vdd}
C {lab_pin.sym} 1320 3500 0 0 {name=l240 lab=vdd}
T {start level: inverted code into an R-2R ladder of res_xhigh_po, 100 kohm legs, divided by RC} 0 3700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 3840 0 0 {name=MB0N L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {bit inverter; 4 um keeps its on-resistance near 0.15 % of a 100 kohm leg} 140 3830 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 3810 0 0 {name=l241 lab=bt0}
C {lab_pin.sym} 80 3840 0 0 {name=l242 lab=sd0}
C {lab_pin.sym} 120 3870 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 120 3840 0 0 {name=l244 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 3840 0 0 {name=MB0P L=0.15 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {10 um, about the on-resistance of MB0N} 540 3830 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 3870 0 0 {name=l245 lab=bt0}
C {lab_pin.sym} 480 3840 0 0 {name=l246 lab=sd0}
C {lab_pin.sym} 520 3810 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 520 3840 0 0 {name=l248 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 3840 0 0 {name=MB1N L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MB0N, bit 1} 940 3830 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 3810 0 0 {name=l249 lab=bt1}
C {lab_pin.sym} 880 3840 0 0 {name=l250 lab=sd1}
C {lab_pin.sym} 920 3870 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 920 3840 0 0 {name=l252 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 3840 0 0 {name=MB1P L=0.15 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MB0P, bit 1} 1340 3830 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 3870 0 0 {name=l253 lab=bt1}
C {lab_pin.sym} 1280 3840 0 0 {name=l254 lab=sd1}
C {lab_pin.sym} 1320 3810 0 0 {name=l255 lab=vdd}
C {lab_pin.sym} 1320 3840 0 0 {name=l256 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 3840 0 0 {name=MB2N L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MB0N, bit 2} 1740 3830 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 3810 0 0 {name=l257 lab=bt2}
C {lab_pin.sym} 1680 3840 0 0 {name=l258 lab=sd2}
C {lab_pin.sym} 1720 3870 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 1720 3840 0 0 {name=l260 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 3840 0 0 {name=MB2P L=0.15 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MB0P, bit 2} 2140 3830 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 3870 0 0 {name=l261 lab=bt2}
C {lab_pin.sym} 2080 3840 0 0 {name=l262 lab=sd2}
C {lab_pin.sym} 2120 3810 0 0 {name=l263 lab=vdd}
C {lab_pin.sym} 2120 3840 0 0 {name=l264 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 3840 0 0 {name=MB3N L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MB0N, bit 3} 2540 3830 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 3810 0 0 {name=l265 lab=bt3}
C {lab_pin.sym} 2480 3840 0 0 {name=l266 lab=sd3}
C {lab_pin.sym} 2520 3870 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 2520 3840 0 0 {name=l268 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2900 3840 0 0 {name=MB3P L=0.15 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MB0P, bit 3} 2940 3830 0 0 0.2 0.2 {}
C {lab_pin.sym} 2920 3870 0 0 {name=l269 lab=bt3}
C {lab_pin.sym} 2880 3840 0 0 {name=l270 lab=sd3}
C {lab_pin.sym} 2920 3810 0 0 {name=l271 lab=vdd}
C {lab_pin.sym} 2920 3840 0 0 {name=l272 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3300 3840 0 0 {name=MB4N L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MB0N, bit 4} 3340 3830 0 0 0.2 0.2 {}
C {lab_pin.sym} 3320 3810 0 0 {name=l273 lab=bt4}
C {lab_pin.sym} 3280 3840 0 0 {name=l274 lab=sd4}
C {lab_pin.sym} 3320 3870 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 3320 3840 0 0 {name=l276 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3700 3840 0 0 {name=MB4P L=0.15 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MB0P, bit 4} 3740 3830 0 0 0.2 0.2 {}
C {lab_pin.sym} 3720 3870 0 0 {name=l277 lab=bt4}
C {lab_pin.sym} 3680 3840 0 0 {name=l278 lab=sd4}
C {lab_pin.sym} 3720 3810 0 0 {name=l279 lab=vdd}
C {lab_pin.sym} 3720 3840 0 0 {name=l280 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4100 3840 0 0 {name=MB5N L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MB0N, bit 5} 4140 3830 0 0 0.2 0.2 {}
C {lab_pin.sym} 4120 3810 0 0 {name=l281 lab=bt5}
C {lab_pin.sym} 4080 3840 0 0 {name=l282 lab=sd5}
C {lab_pin.sym} 4120 3870 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 4120 3840 0 0 {name=l284 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4500 3840 0 0 {name=MB5P L=0.15 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MB0P, bit 5} 4540 3830 0 0 0.2 0.2 {}
C {lab_pin.sym} 4520 3870 0 0 {name=l285 lab=bt5}
C {lab_pin.sym} 4480 3840 0 0 {name=l286 lab=sd5}
C {lab_pin.sym} 4520 3810 0 0 {name=l287 lab=vdd}
C {lab_pin.sym} 4520 3840 0 0 {name=l288 lab=vdd}
C {sky130_fd_pr/res_xhigh_po.sym} 100 4140 0 0 {name=RT W=0.35 L=17.5 model=res_xhigh_po spiceprefix=X mult=1}
T {ladder termination, one 100 kohm unit} 120 4130 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 4110 0 0 {name=l289 lab=n0}
C {lab_pin.sym} 100 4170 0 0 {name=l290 lab=vss}
C {lab_pin.sym} 80 4140 0 0 {name=l291 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 500 4140 0 0 {name=RL0 W=0.35 L=17.5 model=res_xhigh_po spiceprefix=X mult=1}
T {2R leg, one unit} 520 4130 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 4110 0 0 {name=l292 lab=n0}
C {lab_pin.sym} 500 4170 0 0 {name=l293 lab=bt0}
C {lab_pin.sym} 480 4140 0 0 {name=l294 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 900 4140 0 0 {name=RL1 W=0.35 L=17.5 model=res_xhigh_po spiceprefix=X mult=1}
T {2R leg of bit 1} 920 4130 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 4110 0 0 {name=l295 lab=n1}
C {lab_pin.sym} 900 4170 0 0 {name=l296 lab=bt1}
C {lab_pin.sym} 880 4140 0 0 {name=l297 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1300 4140 0 0 {name=RL2 W=0.35 L=17.5 model=res_xhigh_po spiceprefix=X mult=1}
T {2R leg of bit 2} 1320 4130 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 4110 0 0 {name=l298 lab=n2}
C {lab_pin.sym} 1300 4170 0 0 {name=l299 lab=bt2}
C {lab_pin.sym} 1280 4140 0 0 {name=l300 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1700 4140 0 0 {name=RL3 W=0.35 L=17.5 model=res_xhigh_po spiceprefix=X mult=1}
T {2R leg of bit 3} 1720 4130 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 4110 0 0 {name=l301 lab=n3}
C {lab_pin.sym} 1700 4170 0 0 {name=l302 lab=bt3}
C {lab_pin.sym} 1680 4140 0 0 {name=l303 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 2100 4140 0 0 {name=RL4 W=0.35 L=17.5 model=res_xhigh_po spiceprefix=X mult=1}
T {2R leg of bit 4} 2120 4130 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 4110 0 0 {name=l304 lab=n4}
C {lab_pin.sym} 2100 4170 0 0 {name=l305 lab=bt4}
C {lab_pin.sym} 2080 4140 0 0 {name=l306 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 2500 4140 0 0 {name=RL5 W=0.35 L=17.5 model=res_xhigh_po spiceprefix=X mult=1}
T {2R leg of bit 5} 2520 4130 0 0 0.2 0.2 {}
C {lab_pin.sym} 2500 4110 0 0 {name=l307 lab=vs}
C {lab_pin.sym} 2500 4170 0 0 {name=l308 lab=bt5}
C {lab_pin.sym} 2480 4140 0 0 {name=l309 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 100 4440 0 0 {name=RS0 W=0.35 L=17.5 model=res_xhigh_po spiceprefix=X mult=2}
T {series R, two units in parallel} 120 4430 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 4410 0 0 {name=l310 lab=n1}
C {lab_pin.sym} 100 4470 0 0 {name=l311 lab=n0}
C {lab_pin.sym} 80 4440 0 0 {name=l312 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 500 4440 0 0 {name=RS1 W=0.35 L=17.5 model=res_xhigh_po spiceprefix=X mult=2}
T {series R, as RS0} 520 4430 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 4410 0 0 {name=l313 lab=n2}
C {lab_pin.sym} 500 4470 0 0 {name=l314 lab=n1}
C {lab_pin.sym} 480 4440 0 0 {name=l315 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 900 4440 0 0 {name=RS2 W=0.35 L=17.5 model=res_xhigh_po spiceprefix=X mult=2}
T {series R, as RS0} 920 4430 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 4410 0 0 {name=l316 lab=n3}
C {lab_pin.sym} 900 4470 0 0 {name=l317 lab=n2}
C {lab_pin.sym} 880 4440 0 0 {name=l318 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1300 4440 0 0 {name=RS3 W=0.35 L=17.5 model=res_xhigh_po spiceprefix=X mult=2}
T {series R, as RS0} 1320 4430 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 4410 0 0 {name=l319 lab=n4}
C {lab_pin.sym} 1300 4470 0 0 {name=l320 lab=n3}
C {lab_pin.sym} 1280 4440 0 0 {name=l321 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1700 4440 0 0 {name=RS4 W=0.35 L=17.5 model=res_xhigh_po spiceprefix=X mult=2}
T {series R, as RS0} 1720 4430 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 4410 0 0 {name=l322 lab=vs}
C {lab_pin.sym} 1700 4470 0 0 {name=l323 lab=n4}
C {lab_pin.sym} 1680 4440 0 0 {name=l324 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 2300 4440 0 0 {name=RC W=0.35 L=17.5 model=res_xhigh_po spiceprefix=X mult=6}
T {six units in parallel: 0.25 of the ladder, 7.0 mV a code at 1.8 V} 2320 4430 0 0 0.2 0.2 {}
C {lab_pin.sym} 2300 4410 0 0 {name=l325 lab=vs}
C {lab_pin.sym} 2300 4470 0 0 {name=l326 lab=vss}
C {lab_pin.sym} 2280 4440 0 0 {name=l327 lab=vss}
T {estimated wire loads} 0 4760 0 0 0.3 0.3 {}
C {capa.sym} 100 4900 0 0 {name=CW1 m=1 value=2f}
C {lab_pin.sym} 100 4870 0 0 {name=l105 lab=rb}
C {lab_pin.sym} 100 4930 0 0 {name=l106 lab=vss}
C {capa.sym} 200 4900 0 0 {name=CW2 m=1 value=4f}
C {lab_pin.sym} 200 4870 0 0 {name=l107 lab=rc}
C {lab_pin.sym} 200 4930 0 0 {name=l108 lab=vss}
C {capa.sym} 300 4900 0 0 {name=CW3 m=1 value=1f}
C {lab_pin.sym} 300 4870 0 0 {name=l109 lab=w3}
C {lab_pin.sym} 300 4930 0 0 {name=l110 lab=vss}
C {capa.sym} 400 4900 0 0 {name=CW4 m=1 value=3f}
C {lab_pin.sym} 400 4870 0 0 {name=l111 lab=pb}
C {lab_pin.sym} 400 4930 0 0 {name=l112 lab=vss}
C {capa.sym} 500 4900 0 0 {name=CW5 m=1 value=4f}
C {lab_pin.sym} 500 4870 0 0 {name=l113 lab=pa}
C {lab_pin.sym} 500 4930 0 0 {name=l114 lab=vss}
C {capa.sym} 600 4900 0 0 {name=CW6 m=1 value=8f}
C {lab_pin.sym} 600 4870 0 0 {name=l115 lab=gp}
C {lab_pin.sym} 600 4930 0 0 {name=l116 lab=vss}
C {capa.sym} 700 4900 0 0 {name=CW7 m=1 value=6f}
C {lab_pin.sym} 700 4870 0 0 {name=l117 lab=gn}
C {lab_pin.sym} 700 4930 0 0 {name=l118 lab=vss}
C {capa.sym} 800 4900 0 0 {name=CW8 m=1 value=20f}
C {lab_pin.sym} 800 4870 0 0 {name=l119 lab=ti}
C {lab_pin.sym} 800 4930 0 0 {name=l120 lab=vss}
C {capa.sym} 900 4900 0 0 {name=CW9 m=1 value=20f}
C {lab_pin.sym} 900 4870 0 0 {name=l121 lab=tq}
C {lab_pin.sym} 900 4930 0 0 {name=l122 lab=vss}
C {capa.sym} 1000 4900 0 0 {name=CW10 m=1 value=3f}
C {lab_pin.sym} 1000 4870 0 0 {name=l123 lab=sb}
C {lab_pin.sym} 1000 4930 0 0 {name=l124 lab=vss}
C {capa.sym} 1100 4900 0 0 {name=CW11 m=1 value=15f}
C {lab_pin.sym} 1100 4870 0 0 {name=l125 lab=sclk}
C {lab_pin.sym} 1100 4930 0 0 {name=l126 lab=vss}
C {capa.sym} 1200 4900 0 0 {name=CW12 m=1 value=1f}
C {lab_pin.sym} 1200 4870 0 0 {name=l401 lab=rx}
C {lab_pin.sym} 1200 4930 0 0 {name=l402 lab=vss}
C {capa.sym} 1300 4900 0 0 {name=CW13 m=1 value=3f}
C {lab_pin.sym} 1300 4870 0 0 {name=l403 lab=vs}
C {lab_pin.sym} 1300 4930 0 0 {name=l404 lab=vss}
C {capa.sym} 1400 4900 0 0 {name=CW14 m=1 value=2f}
C {lab_pin.sym} 1400 4870 0 0 {name=l405 lab=rcb}
C {lab_pin.sym} 1400 4930 0 0 {name=l406 lab=vss}
C {capa.sym} 1500 4900 0 0 {name=CW15 m=1 value=2f}
C {lab_pin.sym} 1500 4870 0 0 {name=l407 lab=sd}
C {lab_pin.sym} 1500 4930 0 0 {name=l408 lab=vss}
C {capa.sym} 1600 4900 0 0 {name=CW16 m=1 value=1f}
C {lab_pin.sym} 1600 4870 0 0 {name=l409 lab=rs}
C {lab_pin.sym} 1600 4930 0 0 {name=l410 lab=vss}
