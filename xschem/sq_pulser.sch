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
T {sample clock, a replica of the pulse path} 0 2460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2600 0 0 {name=M21 L=0.15 W=8.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {copy of M7, 8.5 um, the load on rc is part of the pulse timing} 140 2590 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 2570 0 0 {name=l81 lab=sb}
C {lab_pin.sym} 80 2600 0 0 {name=l82 lab=rc}
C {lab_pin.sym} 120 2630 0 0 {name=l83 lab=y1}
C {lab_pin.sym} 120 2600 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 760 2600 0 0 {name=M22 L=0.15 W=4.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {replica of M8, on at the edge; 4.7 um places the null about 5 ps before the stable zero (tt); sd ends sclk} 800 2590 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 2570 0 0 {name=l85 lab=y1}
C {lab_pin.sym} 740 2600 0 0 {name=l86 lab=sd}
C {lab_pin.sym} 780 2630 0 0 {name=l87 lab=y2}
C {lab_pin.sym} 780 2600 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1420 2600 0 0 {name=M23 L=0.15 W=4.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {replica of M9, held on, as M22} 1460 2590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1440 2570 0 0 {name=l89 lab=y2}
C {lab_pin.sym} 1400 2600 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 1440 2630 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1440 2600 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2600 0 0 {name=M24 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {replica of M10} 1840 2590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 2630 0 0 {name=l93 lab=sb}
C {lab_pin.sym} 1780 2600 0 0 {name=l94 lab=rc}
C {lab_pin.sym} 1820 2570 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1820 2600 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2600 0 0 {name=M25 L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {replica of M13, M14, drives the sq_bbd clock buffer} 2140 2590 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 2570 0 0 {name=l97 lab=sclk}
C {lab_pin.sym} 2080 2600 0 0 {name=l98 lab=sb}
C {lab_pin.sym} 2120 2630 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 2120 2600 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2660 2600 0 0 {name=M26 L=0.15 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {sclk pull-up, twice M25} 2700 2590 0 0 0.2 0.2 {}
C {lab_pin.sym} 2680 2630 0 0 {name=l101 lab=sclk}
C {lab_pin.sym} 2640 2600 0 0 {name=l102 lab=sb}
C {lab_pin.sym} 2680 2570 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 2680 2600 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3000 2600 0 0 {name=M27 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pulls sb up once sd falls, as M24} 3040 2590 0 0 0.2 0.2 {}
C {lab_pin.sym} 3020 2630 0 0 {name=l131 lab=sb}
C {lab_pin.sym} 2980 2600 0 0 {name=l132 lab=sd}
C {lab_pin.sym} 3020 2570 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 3020 2600 0 0 {name=l134 lab=vdd}
T {sample clock length: rb delayed into sd, which ends sclk} 0 2760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2900 0 0 {name=M40 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.3 um: 0.32 ns of sclk at tt, a light load on rb} 140 2890 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 2870 0 0 {name=l135 lab=d1}
C {lab_pin.sym} 80 2900 0 0 {name=l136 lab=rb}
C {lab_pin.sym} 120 2930 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 120 2900 0 0 {name=l138 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 2900 0 0 {name=M41 L=0.3 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {twice M40} 440 2890 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2930 0 0 {name=l139 lab=d1}
C {lab_pin.sym} 380 2900 0 0 {name=l140 lab=rb}
C {lab_pin.sym} 420 2870 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 420 2900 0 0 {name=l142 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 2900 0 0 {name=M42 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {delay stage, as M40} 740 2890 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 2870 0 0 {name=l143 lab=d2}
C {lab_pin.sym} 680 2900 0 0 {name=l144 lab=d1}
C {lab_pin.sym} 720 2930 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 720 2900 0 0 {name=l146 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2900 0 0 {name=M43 L=0.3 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {twice M42} 1040 2890 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 2930 0 0 {name=l147 lab=d2}
C {lab_pin.sym} 980 2900 0 0 {name=l148 lab=d1}
C {lab_pin.sym} 1020 2870 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 1020 2900 0 0 {name=l150 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2900 0 0 {name=M44 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {delay stage, as M40} 1340 2890 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 2870 0 0 {name=l151 lab=d3}
C {lab_pin.sym} 1280 2900 0 0 {name=l152 lab=d2}
C {lab_pin.sym} 1320 2930 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 1320 2900 0 0 {name=l154 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2900 0 0 {name=M45 L=0.3 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {twice M44} 1640 2890 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 2930 0 0 {name=l155 lab=d3}
C {lab_pin.sym} 1580 2900 0 0 {name=l156 lab=d2}
C {lab_pin.sym} 1620 2870 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 1620 2900 0 0 {name=l158 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 2900 0 0 {name=M46 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {short channel, a sharp sd edge into M22 and M27} 1940 2890 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 2870 0 0 {name=l159 lab=sd}
C {lab_pin.sym} 1880 2900 0 0 {name=l160 lab=d3}
C {lab_pin.sym} 1920 2930 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 1920 2900 0 0 {name=l162 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 2900 0 0 {name=M47 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {twice M46} 2240 2890 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 2930 0 0 {name=l163 lab=sd}
C {lab_pin.sym} 2180 2900 0 0 {name=l164 lab=d3}
C {lab_pin.sym} 2220 2870 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 2220 2900 0 0 {name=l166 lab=vdd}
T {estimated wire loads} 0 2960 0 0 0.3 0.3 {}
C {capa.sym} 100 3100 0 0 {name=CW1 m=1 value=2f}
C {lab_pin.sym} 100 3070 0 0 {name=l105 lab=rb}
C {lab_pin.sym} 100 3130 0 0 {name=l106 lab=vss}
C {capa.sym} 200 3100 0 0 {name=CW2 m=1 value=4f}
C {lab_pin.sym} 200 3070 0 0 {name=l107 lab=rc}
C {lab_pin.sym} 200 3130 0 0 {name=l108 lab=vss}
C {capa.sym} 300 3100 0 0 {name=CW3 m=1 value=1f}
C {lab_pin.sym} 300 3070 0 0 {name=l109 lab=w3}
C {lab_pin.sym} 300 3130 0 0 {name=l110 lab=vss}
C {capa.sym} 400 3100 0 0 {name=CW4 m=1 value=3f}
C {lab_pin.sym} 400 3070 0 0 {name=l111 lab=pb}
C {lab_pin.sym} 400 3130 0 0 {name=l112 lab=vss}
C {capa.sym} 500 3100 0 0 {name=CW5 m=1 value=4f}
C {lab_pin.sym} 500 3070 0 0 {name=l113 lab=pa}
C {lab_pin.sym} 500 3130 0 0 {name=l114 lab=vss}
C {capa.sym} 600 3100 0 0 {name=CW6 m=1 value=8f}
C {lab_pin.sym} 600 3070 0 0 {name=l115 lab=gp}
C {lab_pin.sym} 600 3130 0 0 {name=l116 lab=vss}
C {capa.sym} 700 3100 0 0 {name=CW7 m=1 value=6f}
C {lab_pin.sym} 700 3070 0 0 {name=l117 lab=gn}
C {lab_pin.sym} 700 3130 0 0 {name=l118 lab=vss}
C {capa.sym} 800 3100 0 0 {name=CW8 m=1 value=20f}
C {lab_pin.sym} 800 3070 0 0 {name=l119 lab=ti}
C {lab_pin.sym} 800 3130 0 0 {name=l120 lab=vss}
C {capa.sym} 900 3100 0 0 {name=CW9 m=1 value=20f}
C {lab_pin.sym} 900 3070 0 0 {name=l121 lab=tq}
C {lab_pin.sym} 900 3130 0 0 {name=l122 lab=vss}
C {capa.sym} 1000 3100 0 0 {name=CW10 m=1 value=3f}
C {lab_pin.sym} 1000 3070 0 0 {name=l123 lab=sb}
C {lab_pin.sym} 1000 3130 0 0 {name=l124 lab=vss}
C {capa.sym} 1100 3100 0 0 {name=CW11 m=1 value=15f}
C {lab_pin.sym} 1100 3070 0 0 {name=l125 lab=sclk}
C {lab_pin.sym} 1100 3130 0 0 {name=l126 lab=vss}
