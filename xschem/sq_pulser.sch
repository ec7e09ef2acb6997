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
T {sample clock: a ramp on a MIM from the code's start level, read by a precharged node} 0 2460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2600 0 0 {name=M21 L=0.15 W=8.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {old replica gate on rc, kept so rc keeps its load} 140 2590 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 2570 0 0 {name=l400 lab=rcb}
C {lab_pin.sym} 80 2600 0 0 {name=l401 lab=rc}
C {lab_pin.sym} 120 2630 0 0 {name=l402 lab=vss}
C {lab_pin.sym} 120 2600 0 0 {name=l403 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 2600 0 0 {name=M24 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as M21} 540 2590 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 2630 0 0 {name=l404 lab=rcb}
C {lab_pin.sym} 480 2600 0 0 {name=l405 lab=rc}
C {lab_pin.sym} 520 2570 0 0 {name=l406 lab=vdd}
C {lab_pin.sym} 520 2600 0 0 {name=l407 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 2600 0 0 {name=M40 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {start of the sample path from rb; with M41 and MRS the old gate area on rb} 940 2590 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 2570 0 0 {name=l408 lab=d1}
C {lab_pin.sym} 880 2600 0 0 {name=l409 lab=rb}
C {lab_pin.sym} 920 2630 0 0 {name=l410 lab=vss}
C {lab_pin.sym} 920 2600 0 0 {name=l411 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 2600 0 0 {name=M41 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {three times M40, a fast d1 rise} 1340 2590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 2630 0 0 {name=l412 lab=d1}
C {lab_pin.sym} 1280 2600 0 0 {name=l413 lab=rb}
C {lab_pin.sym} 1320 2570 0 0 {name=l414 lab=vdd}
C {lab_pin.sym} 1320 2600 0 0 {name=l415 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2600 0 0 {name=MRS L=0.15 W=0.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {holds rx at the start level while rb is high, released long before MTS1 opens} 1740 2590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 2570 0 0 {name=l416 lab=rx}
C {lab_pin.sym} 1680 2600 0 0 {name=l417 lab=rb}
C {lab_pin.sym} 1720 2630 0 0 {name=l418 lab=vs}
C {lab_pin.sym} 1720 2600 0 0 {name=l419 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2600 0 0 {name=MD1 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {d1 inverted; a strong pull-down, since d1b opens MTS1} 2140 2590 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 2570 0 0 {name=l420 lab=d1b}
C {lab_pin.sym} 2080 2600 0 0 {name=l421 lab=d1}
C {lab_pin.sym} 2120 2630 0 0 {name=l422 lab=vss}
C {lab_pin.sym} 2120 2600 0 0 {name=l423 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 2600 0 0 {name=MD2 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {d1b is high while refclk is low} 2540 2590 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 2630 0 0 {name=l424 lab=d1b}
C {lab_pin.sym} 2480 2600 0 0 {name=l425 lab=d1}
C {lab_pin.sym} 2520 2570 0 0 {name=l426 lab=vdd}
C {lab_pin.sym} 2520 2600 0 0 {name=l427 lab=vdd}
T {evaluate window: ev = NOR(d1b, qd) drives the footer and the precharge} 0 2760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2900 0 0 {name=MGP1 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NOR pull-up, refclk high; 8 um for a fast footer turn-on} 140 2890 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 2930 0 0 {name=l430 lab=ex}
C {lab_pin.sym} 80 2900 0 0 {name=l431 lab=d1b}
C {lab_pin.sym} 120 2870 0 0 {name=l432 lab=vdd}
C {lab_pin.sym} 120 2900 0 0 {name=l433 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 2900 0 0 {name=MGP2 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NOR pull-up, sclk not yet ended, as MGP1} 540 2890 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 2930 0 0 {name=l434 lab=ev}
C {lab_pin.sym} 480 2900 0 0 {name=l435 lab=qd}
C {lab_pin.sym} 520 2870 0 0 {name=l436 lab=ex}
C {lab_pin.sym} 520 2900 0 0 {name=l437 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 2900 0 0 {name=MGN1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {closes the window while refclk is low} 940 2890 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 2870 0 0 {name=l438 lab=ev}
C {lab_pin.sym} 880 2900 0 0 {name=l439 lab=d1b}
C {lab_pin.sym} 920 2930 0 0 {name=l440 lab=vss}
C {lab_pin.sym} 920 2900 0 0 {name=l441 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2900 0 0 {name=MGN2 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {ends sclk once qd rises; 4 um keeps sclk under 0.5 ns at ss_hot} 1340 2890 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 2870 0 0 {name=l442 lab=ev}
C {lab_pin.sym} 1280 2900 0 0 {name=l443 lab=qd}
C {lab_pin.sym} 1320 2930 0 0 {name=l444 lab=vss}
C {lab_pin.sym} 1320 2900 0 0 {name=l445 lab=vss}
T {ramp current: a local mirror of one vbp unit, switched at its source} 0 3060 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 3200 0 0 {name=MU L=1 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {one vbp unit, the size of the bias diode; the only load the trim puts on vbp} 140 3190 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 3230 0 0 {name=l470 lab=nb}
C {lab_pin.sym} 80 3200 0 0 {name=l471 lab=vbp}
C {lab_pin.sym} 120 3170 0 0 {name=l472 lab=vdd}
C {lab_pin.sym} 120 3200 0 0 {name=l473 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 3200 0 0 {name=MND L=1 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {diode for MU's current} 540 3190 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 3170 0 0 {name=l474 lab=nb}
C {lab_pin.sym} 480 3200 0 0 {name=l475 lab=nb}
C {lab_pin.sym} 520 3230 0 0 {name=l476 lab=vss}
C {lab_pin.sym} 520 3200 0 0 {name=l477 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 3200 0 0 {name=MNM L=1 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {copy of MND into the local pfet diode} 940 3190 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 3170 0 0 {name=l478 lab=vpl}
C {lab_pin.sym} 880 3200 0 0 {name=l479 lab=nb}
C {lab_pin.sym} 920 3230 0 0 {name=l480 lab=vss}
C {lab_pin.sym} 920 3200 0 0 {name=l481 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 3200 0 0 {name=MDS1 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {always on, MTS1 over the mirror ratio, so MPD sees its drop} 1340 3190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 3230 0 0 {name=l482 lab=dm1}
C {lab_pin.sym} 1280 3200 0 0 {name=l483 lab=vss}
C {lab_pin.sym} 1320 3170 0 0 {name=l484 lab=vdd}
C {lab_pin.sym} 1320 3200 0 0 {name=l485 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 3200 0 0 {name=MDS2 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {always on, MTS2 scaled as MDS1} 1740 3190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 3230 0 0 {name=l486 lab=dm2}
C {lab_pin.sym} 1680 3200 0 0 {name=l487 lab=vss}
C {lab_pin.sym} 1720 3170 0 0 {name=l488 lab=dm1}
C {lab_pin.sym} 1720 3200 0 0 {name=l489 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 3200 0 0 {name=MPD L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {local diode; L = 0.5 um keeps MPR saturated up to the trip at ss_hot} 2140 3190 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 3230 0 0 {name=l490 lab=vpl}
C {lab_pin.sym} 2080 3200 0 0 {name=l491 lab=vpl}
C {lab_pin.sym} 2120 3170 0 0 {name=l492 lab=dm2}
C {lab_pin.sym} 2120 3200 0 0 {name=l493 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 3200 0 0 {name=CV model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
T {holds vpl against the kick of MPR's source at each start} 2520 3190 0 0 0.2 0.2 {}
C {lab_pin.sym} 2500 3170 0 0 {name=l494 lab=vpl}
C {lab_pin.sym} 2500 3230 0 0 {name=l495 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 3500 0 0 {name=MTS1 L=0.15 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {starts the ramp; at its source, so the start does not depend on the start level} 140 3490 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 3530 0 0 {name=l500 lab=r1}
C {lab_pin.sym} 80 3500 0 0 {name=l501 lab=d1b}
C {lab_pin.sym} 120 3470 0 0 {name=l502 lab=vdd}
C {lab_pin.sym} 120 3500 0 0 {name=l503 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 3500 0 0 {name=MTS2 L=0.15 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {stops the ramp once sb falls and keeps it off for the cycle, as MTS1} 540 3490 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 3530 0 0 {name=l504 lab=rt}
C {lab_pin.sym} 480 3500 0 0 {name=l505 lab=qq}
C {lab_pin.sym} 520 3470 0 0 {name=l506 lab=r1}
C {lab_pin.sym} 520 3500 0 0 {name=l507 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 3500 0 0 {name=MPR L=0.5 W=16 nf=3 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {ramp current, four times MPD, about 0.2 mA} 940 3490 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 3530 0 0 {name=l508 lab=rx}
C {lab_pin.sym} 880 3500 0 0 {name=l509 lab=vpl}
C {lab_pin.sym} 920 3470 0 0 {name=l510 lab=rt}
C {lab_pin.sym} 920 3500 0 0 {name=l511 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 3500 0 0 {name=CR model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
T {ramp load beside the gate of MNX and the drain of MPR; sets the step with the ladder} 1320 3490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 3470 0 0 {name=l512 lab=rx}
C {lab_pin.sym} 1300 3530 0 0 {name=l513 lab=vss}
T {trip detector and end of sclk} 0 3660 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 3800 0 0 {name=MNX L=0.15 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {low threshold, wide: discharges sb as the ramp passes} 140 3790 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 3770 0 0 {name=l520 lab=sb}
C {lab_pin.sym} 80 3800 0 0 {name=l521 lab=rx}
C {lab_pin.sym} 120 3830 0 0 {name=l522 lab=xf}
C {lab_pin.sym} 120 3800 0 0 {name=l523 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 3800 0 0 {name=MNF L=0.15 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {footer, off outside the window so sb fires once a cycle} 540 3790 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 3770 0 0 {name=l524 lab=xf}
C {lab_pin.sym} 480 3800 0 0 {name=l525 lab=ev}
C {lab_pin.sym} 520 3830 0 0 {name=l526 lab=vss}
C {lab_pin.sym} 520 3800 0 0 {name=l527 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 3800 0 0 {name=MPC L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {precharges sb outside the window; 4 um ends sclk within 0.4 ns at ss_hot} 940 3790 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 3830 0 0 {name=l528 lab=sb}
C {lab_pin.sym} 880 3800 0 0 {name=l529 lab=ev}
C {lab_pin.sym} 920 3770 0 0 {name=l530 lab=vdd}
C {lab_pin.sym} 920 3800 0 0 {name=l531 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 3800 0 0 {name=M25 L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {sclk driver as before, drives the sq_bbd clock buffer} 1340 3790 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 3770 0 0 {name=l532 lab=sclk}
C {lab_pin.sym} 1280 3800 0 0 {name=l533 lab=sb}
C {lab_pin.sym} 1320 3830 0 0 {name=l534 lab=vss}
C {lab_pin.sym} 1320 3800 0 0 {name=l535 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 3800 0 0 {name=M26 L=0.15 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {sclk pull-up, twice M25} 1740 3790 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 3830 0 0 {name=l536 lab=sclk}
C {lab_pin.sym} 1680 3800 0 0 {name=l537 lab=sb}
C {lab_pin.sym} 1720 3770 0 0 {name=l538 lab=vdd}
C {lab_pin.sym} 1720 3800 0 0 {name=l539 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 3800 0 0 {name=MSA L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {qq = NAND(sb, qb): raises qq, and so shuts MTS2, as sb falls} 2140 3790 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 3830 0 0 {name=l540 lab=qq}
C {lab_pin.sym} 2080 3800 0 0 {name=l541 lab=sb}
C {lab_pin.sym} 2120 3770 0 0 {name=l542 lab=vdd}
C {lab_pin.sym} 2120 3800 0 0 {name=l543 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2500 3800 0 0 {name=MSB L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {holds qq high once q is set, so the ramp stays off after sb is precharged} 2540 3790 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 3830 0 0 {name=l544 lab=qq}
C {lab_pin.sym} 2480 3800 0 0 {name=l545 lab=qb}
C {lab_pin.sym} 2520 3770 0 0 {name=l546 lab=vdd}
C {lab_pin.sym} 2520 3800 0 0 {name=l547 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2900 3800 0 0 {name=MSC L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NAND pull-down; small, as qq only falls while refclk is low} 2940 3790 0 0 0.2 0.2 {}
C {lab_pin.sym} 2920 3770 0 0 {name=l548 lab=qq}
C {lab_pin.sym} 2880 3800 0 0 {name=l549 lab=sb}
C {lab_pin.sym} 2920 3830 0 0 {name=l614 lab=sx}
C {lab_pin.sym} 2920 3800 0 0 {name=l615 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3300 3800 0 0 {name=MSD L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MSC} 3340 3790 0 0 0.2 0.2 {}
C {lab_pin.sym} 3320 3770 0 0 {name=l616 lab=sx}
C {lab_pin.sym} 3280 3800 0 0 {name=l617 lab=qb}
C {lab_pin.sym} 3320 3830 0 0 {name=l618 lab=vss}
C {lab_pin.sym} 3320 3800 0 0 {name=l619 lab=vss}
T {fired latch q: set as sb falls, cleared while refclk is low} 0 3960 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 4100 0 0 {name=MQS L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {sets q as sb falls} 140 4090 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 4130 0 0 {name=l550 lab=q}
C {lab_pin.sym} 80 4100 0 0 {name=l551 lab=sb}
C {lab_pin.sym} 120 4070 0 0 {name=l552 lab=vdd}
C {lab_pin.sym} 120 4100 0 0 {name=l553 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 4100 0 0 {name=MQR L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clears q while refclk is low} 540 4090 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 4070 0 0 {name=l554 lab=q}
C {lab_pin.sym} 480 4100 0 0 {name=l555 lab=d1b}
C {lab_pin.sym} 520 4130 0 0 {name=l556 lab=vss}
C {lab_pin.sym} 520 4100 0 0 {name=l557 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 4100 0 0 {name=MQI L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {q inverted} 940 4090 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 4070 0 0 {name=l558 lab=qb}
C {lab_pin.sym} 880 4100 0 0 {name=l559 lab=q}
C {lab_pin.sym} 920 4130 0 0 {name=l560 lab=vss}
C {lab_pin.sym} 920 4100 0 0 {name=l561 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 4100 0 0 {name=MQJ L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {twice MQI} 1340 4090 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 4130 0 0 {name=l562 lab=qb}
C {lab_pin.sym} 1280 4100 0 0 {name=l563 lab=q}
C {lab_pin.sym} 1320 4070 0 0 {name=l564 lab=vdd}
C {lab_pin.sym} 1320 4100 0 0 {name=l565 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 4100 0 0 {name=MQK L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {weak keeper, holds q for the rest of the cycle; MQR overrides it} 1740 4090 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 4130 0 0 {name=l566 lab=q}
C {lab_pin.sym} 1680 4100 0 0 {name=l567 lab=qb}
C {lab_pin.sym} 1720 4070 0 0 {name=l568 lab=vdd}
C {lab_pin.sym} 1720 4100 0 0 {name=l569 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 4400 0 0 {name=ME1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {qd follows q; the loop through q, qd, ev and MPC sets the length of sclk} 140 4390 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 4370 0 0 {name=l570 lab=qd}
C {lab_pin.sym} 80 4400 0 0 {name=l571 lab=qb}
C {lab_pin.sym} 120 4430 0 0 {name=l572 lab=vss}
C {lab_pin.sym} 120 4400 0 0 {name=l573 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 4400 0 0 {name=ME2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {twice ME1} 540 4390 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 4430 0 0 {name=l574 lab=qd}
C {lab_pin.sym} 480 4400 0 0 {name=l575 lab=qb}
C {lab_pin.sym} 520 4370 0 0 {name=l576 lab=vdd}
C {lab_pin.sym} 520 4400 0 0 {name=l577 lab=vdd}
T {start level: inverted code into an R-2R ladder of res_xhigh_po, 50 kohm legs, divided by RC} 0 4560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 4740 0 0 {name=MB0N L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {bit inverter; 4 um keeps its on-resistance near 0.3 % of a 50 kohm leg} 140 4730 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 4710 0 0 {name=l241 lab=bt0}
C {lab_pin.sym} 80 4740 0 0 {name=l242 lab=sd0}
C {lab_pin.sym} 120 4770 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 120 4740 0 0 {name=l244 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 4740 0 0 {name=MB0P L=0.15 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {10 um, about the on-resistance of MB0N} 540 4730 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 4770 0 0 {name=l245 lab=bt0}
C {lab_pin.sym} 480 4740 0 0 {name=l246 lab=sd0}
C {lab_pin.sym} 520 4710 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 520 4740 0 0 {name=l248 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 4740 0 0 {name=MB1N L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MB0N, bit 1} 940 4730 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 4710 0 0 {name=l249 lab=bt1}
C {lab_pin.sym} 880 4740 0 0 {name=l250 lab=sd1}
C {lab_pin.sym} 920 4770 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 920 4740 0 0 {name=l252 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 4740 0 0 {name=MB1P L=0.15 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MB0P, bit 1} 1340 4730 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 4770 0 0 {name=l253 lab=bt1}
C {lab_pin.sym} 1280 4740 0 0 {name=l254 lab=sd1}
C {lab_pin.sym} 1320 4710 0 0 {name=l255 lab=vdd}
C {lab_pin.sym} 1320 4740 0 0 {name=l256 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 4740 0 0 {name=MB2N L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MB0N, bit 2} 1740 4730 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 4710 0 0 {name=l257 lab=bt2}
C {lab_pin.sym} 1680 4740 0 0 {name=l258 lab=sd2}
C {lab_pin.sym} 1720 4770 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 1720 4740 0 0 {name=l260 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 4740 0 0 {name=MB2P L=0.15 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MB0P, bit 2} 2140 4730 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 4770 0 0 {name=l261 lab=bt2}
C {lab_pin.sym} 2080 4740 0 0 {name=l262 lab=sd2}
C {lab_pin.sym} 2120 4710 0 0 {name=l263 lab=vdd}
C {lab_pin.sym} 2120 4740 0 0 {name=l264 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 4740 0 0 {name=MB3N L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MB0N, bit 3} 2540 4730 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 4710 0 0 {name=l265 lab=bt3}
C {lab_pin.sym} 2480 4740 0 0 {name=l266 lab=sd3}
C {lab_pin.sym} 2520 4770 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 2520 4740 0 0 {name=l268 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2900 4740 0 0 {name=MB3P L=0.15 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MB0P, bit 3} 2940 4730 0 0 0.2 0.2 {}
C {lab_pin.sym} 2920 4770 0 0 {name=l269 lab=bt3}
C {lab_pin.sym} 2880 4740 0 0 {name=l270 lab=sd3}
C {lab_pin.sym} 2920 4710 0 0 {name=l271 lab=vdd}
C {lab_pin.sym} 2920 4740 0 0 {name=l272 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3300 4740 0 0 {name=MB4N L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MB0N, bit 4} 3340 4730 0 0 0.2 0.2 {}
C {lab_pin.sym} 3320 4710 0 0 {name=l273 lab=bt4}
C {lab_pin.sym} 3280 4740 0 0 {name=l274 lab=sd4}
C {lab_pin.sym} 3320 4770 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 3320 4740 0 0 {name=l276 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3700 4740 0 0 {name=MB4P L=0.15 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MB0P, bit 4} 3740 4730 0 0 0.2 0.2 {}
C {lab_pin.sym} 3720 4770 0 0 {name=l277 lab=bt4}
C {lab_pin.sym} 3680 4740 0 0 {name=l278 lab=sd4}
C {lab_pin.sym} 3720 4710 0 0 {name=l279 lab=vdd}
C {lab_pin.sym} 3720 4740 0 0 {name=l280 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4100 4740 0 0 {name=MB5N L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MB0N, bit 5} 4140 4730 0 0 0.2 0.2 {}
C {lab_pin.sym} 4120 4710 0 0 {name=l281 lab=bt5}
C {lab_pin.sym} 4080 4740 0 0 {name=l282 lab=sd5}
C {lab_pin.sym} 4120 4770 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 4120 4740 0 0 {name=l284 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4500 4740 0 0 {name=MB5P L=0.15 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MB0P, bit 5} 4540 4730 0 0 0.2 0.2 {}
C {lab_pin.sym} 4520 4770 0 0 {name=l285 lab=bt5}
C {lab_pin.sym} 4480 4740 0 0 {name=l286 lab=sd5}
C {lab_pin.sym} 4520 4710 0 0 {name=l287 lab=vdd}
C {lab_pin.sym} 4520 4740 0 0 {name=l288 lab=vdd}
C {sky130_fd_pr/res_xhigh_po.sym} 100 5040 0 0 {name=RT W=0.35 L=8.75 model=res_xhigh_po spiceprefix=X mult=1}
T {ladder termination, one 50 kohm unit} 120 5030 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 5010 0 0 {name=l289 lab=n0}
C {lab_pin.sym} 100 5070 0 0 {name=l290 lab=vss}
C {lab_pin.sym} 80 5040 0 0 {name=l291 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 500 5040 0 0 {name=RL0 W=0.35 L=8.75 model=res_xhigh_po spiceprefix=X mult=1}
T {2R leg, one unit} 520 5030 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 5010 0 0 {name=l292 lab=n0}
C {lab_pin.sym} 500 5070 0 0 {name=l293 lab=bt0}
C {lab_pin.sym} 480 5040 0 0 {name=l294 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 900 5040 0 0 {name=RL1 W=0.35 L=8.75 model=res_xhigh_po spiceprefix=X mult=1}
T {2R leg of bit 1} 920 5030 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 5010 0 0 {name=l295 lab=n1}
C {lab_pin.sym} 900 5070 0 0 {name=l296 lab=bt1}
C {lab_pin.sym} 880 5040 0 0 {name=l297 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1300 5040 0 0 {name=RL2 W=0.35 L=8.75 model=res_xhigh_po spiceprefix=X mult=1}
T {2R leg of bit 2} 1320 5030 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 5010 0 0 {name=l298 lab=n2}
C {lab_pin.sym} 1300 5070 0 0 {name=l299 lab=bt2}
C {lab_pin.sym} 1280 5040 0 0 {name=l300 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1700 5040 0 0 {name=RL3 W=0.35 L=8.75 model=res_xhigh_po spiceprefix=X mult=1}
T {2R leg of bit 3} 1720 5030 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 5010 0 0 {name=l301 lab=n3}
C {lab_pin.sym} 1700 5070 0 0 {name=l302 lab=bt3}
C {lab_pin.sym} 1680 5040 0 0 {name=l303 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 2100 5040 0 0 {name=RL4 W=0.35 L=8.75 model=res_xhigh_po spiceprefix=X mult=1}
T {2R leg of bit 4} 2120 5030 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 5010 0 0 {name=l304 lab=n4}
C {lab_pin.sym} 2100 5070 0 0 {name=l305 lab=bt4}
C {lab_pin.sym} 2080 5040 0 0 {name=l306 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 2500 5040 0 0 {name=RL5 W=0.35 L=8.75 model=res_xhigh_po spiceprefix=X mult=1}
T {2R leg of bit 5} 2520 5030 0 0 0.2 0.2 {}
C {lab_pin.sym} 2500 5010 0 0 {name=l307 lab=vs}
C {lab_pin.sym} 2500 5070 0 0 {name=l308 lab=bt5}
C {lab_pin.sym} 2480 5040 0 0 {name=l309 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 100 5340 0 0 {name=RS0 W=0.35 L=8.75 model=res_xhigh_po spiceprefix=X mult=2}
T {series R, two units in parallel} 120 5330 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 5310 0 0 {name=l310 lab=n1}
C {lab_pin.sym} 100 5370 0 0 {name=l311 lab=n0}
C {lab_pin.sym} 80 5340 0 0 {name=l312 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 500 5340 0 0 {name=RS1 W=0.35 L=8.75 model=res_xhigh_po spiceprefix=X mult=2}
T {series R, as RS0} 520 5330 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 5310 0 0 {name=l313 lab=n2}
C {lab_pin.sym} 500 5370 0 0 {name=l314 lab=n1}
C {lab_pin.sym} 480 5340 0 0 {name=l315 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 900 5340 0 0 {name=RS2 W=0.35 L=8.75 model=res_xhigh_po spiceprefix=X mult=2}
T {series R, as RS0} 920 5330 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 5310 0 0 {name=l316 lab=n3}
C {lab_pin.sym} 900 5370 0 0 {name=l317 lab=n2}
C {lab_pin.sym} 880 5340 0 0 {name=l318 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1300 5340 0 0 {name=RS3 W=0.35 L=8.75 model=res_xhigh_po spiceprefix=X mult=2}
T {series R, as RS0} 1320 5330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 5310 0 0 {name=l319 lab=n4}
C {lab_pin.sym} 1300 5370 0 0 {name=l320 lab=n3}
C {lab_pin.sym} 1280 5340 0 0 {name=l321 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1700 5340 0 0 {name=RS4 W=0.35 L=8.75 model=res_xhigh_po spiceprefix=X mult=2}
T {series R, as RS0} 1720 5330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 5310 0 0 {name=l322 lab=vs}
C {lab_pin.sym} 1700 5370 0 0 {name=l323 lab=n4}
C {lab_pin.sym} 1680 5340 0 0 {name=l324 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 2300 5340 0 0 {name=RC W=0.35 L=8.75 model=res_xhigh_po spiceprefix=X mult=5}
T {five units in parallel: 2/7 of the ladder, 8.0 mV a code at 1.8 V} 2320 5330 0 0 0.2 0.2 {}
C {lab_pin.sym} 2300 5310 0 0 {name=l325 lab=vs}
C {lab_pin.sym} 2300 5370 0 0 {name=l326 lab=vss}
C {lab_pin.sym} 2280 5340 0 0 {name=l327 lab=vss}
T {estimated wire loads} 0 5560 0 0 0.3 0.3 {}
C {capa.sym} 100 5700 0 0 {name=CW1 m=1 value=2f}
C {lab_pin.sym} 100 5670 0 0 {name=l105 lab=rb}
C {lab_pin.sym} 100 5730 0 0 {name=l106 lab=vss}
C {capa.sym} 200 5700 0 0 {name=CW2 m=1 value=4f}
C {lab_pin.sym} 200 5670 0 0 {name=l107 lab=rc}
C {lab_pin.sym} 200 5730 0 0 {name=l108 lab=vss}
C {capa.sym} 300 5700 0 0 {name=CW3 m=1 value=1f}
C {lab_pin.sym} 300 5670 0 0 {name=l109 lab=w3}
C {lab_pin.sym} 300 5730 0 0 {name=l110 lab=vss}
C {capa.sym} 400 5700 0 0 {name=CW4 m=1 value=3f}
C {lab_pin.sym} 400 5670 0 0 {name=l111 lab=pb}
C {lab_pin.sym} 400 5730 0 0 {name=l112 lab=vss}
C {capa.sym} 500 5700 0 0 {name=CW5 m=1 value=4f}
C {lab_pin.sym} 500 5670 0 0 {name=l113 lab=pa}
C {lab_pin.sym} 500 5730 0 0 {name=l114 lab=vss}
C {capa.sym} 600 5700 0 0 {name=CW6 m=1 value=8f}
C {lab_pin.sym} 600 5670 0 0 {name=l115 lab=gp}
C {lab_pin.sym} 600 5730 0 0 {name=l116 lab=vss}
C {capa.sym} 700 5700 0 0 {name=CW7 m=1 value=6f}
C {lab_pin.sym} 700 5670 0 0 {name=l117 lab=gn}
C {lab_pin.sym} 700 5730 0 0 {name=l118 lab=vss}
C {capa.sym} 800 5700 0 0 {name=CW8 m=1 value=20f}
C {lab_pin.sym} 800 5670 0 0 {name=l119 lab=ti}
C {lab_pin.sym} 800 5730 0 0 {name=l120 lab=vss}
C {capa.sym} 900 5700 0 0 {name=CW9 m=1 value=20f}
C {lab_pin.sym} 900 5670 0 0 {name=l121 lab=tq}
C {lab_pin.sym} 900 5730 0 0 {name=l122 lab=vss}
C {capa.sym} 1000 5700 0 0 {name=CW10 m=1 value=3f}
C {lab_pin.sym} 1000 5670 0 0 {name=l123 lab=sb}
C {lab_pin.sym} 1000 5730 0 0 {name=l124 lab=vss}
C {capa.sym} 1100 5700 0 0 {name=CW11 m=1 value=15f}
C {lab_pin.sym} 1100 5670 0 0 {name=l125 lab=sclk}
C {lab_pin.sym} 1100 5730 0 0 {name=l126 lab=vss}
C {capa.sym} 1200 5700 0 0 {name=CW12 m=1 value=1f}
C {lab_pin.sym} 1200 5670 0 0 {name=l600 lab=rx}
C {lab_pin.sym} 1200 5730 0 0 {name=l601 lab=vss}
C {capa.sym} 1300 5700 0 0 {name=CW13 m=1 value=2f}
C {lab_pin.sym} 1300 5670 0 0 {name=l602 lab=vs}
C {lab_pin.sym} 1300 5730 0 0 {name=l603 lab=vss}
C {capa.sym} 1400 5700 0 0 {name=CW14 m=1 value=1f}
C {lab_pin.sym} 1400 5670 0 0 {name=l604 lab=q}
C {lab_pin.sym} 1400 5730 0 0 {name=l605 lab=vss}
C {capa.sym} 1500 5700 0 0 {name=CW15 m=1 value=3f}
C {lab_pin.sym} 1500 5670 0 0 {name=l606 lab=ev}
C {lab_pin.sym} 1500 5730 0 0 {name=l607 lab=vss}
C {capa.sym} 1600 5700 0 0 {name=CW16 m=1 value=3f}
C {lab_pin.sym} 1600 5670 0 0 {name=l608 lab=rcb}
C {lab_pin.sym} 1600 5730 0 0 {name=l609 lab=vss}
C {capa.sym} 1700 5700 0 0 {name=CW17 m=1 value=2f}
C {lab_pin.sym} 1700 5670 0 0 {name=l610 lab=d1b}
C {lab_pin.sym} 1700 5730 0 0 {name=l611 lab=vss}
C {capa.sym} 1800 5700 0 0 {name=CW18 m=1 value=2f}
C {lab_pin.sym} 1800 5670 0 0 {name=l612 lab=rt}
C {lab_pin.sym} 1800 5730 0 0 {name=l613 lab=vss}
