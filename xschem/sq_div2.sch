v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sq_div2: CML divide-by-2 on core I, dummy load on core Q} -400 -500 0 0 0.4 0.4 {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -420 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -400 0 0 {name=p3 lab=vbp}
C {ipin.sym} -400 -380 0 0 {name=p4 lab=ip}
C {ipin.sym} -400 -360 0 0 {name=p5 lab=in}
C {ipin.sym} -400 -340 0 0 {name=p6 lab=qp}
C {ipin.sym} -400 -320 0 0 {name=p7 lab=qn}
C {opin.sym} -400 -300 0 0 {name=p8 lab=d2p}
C {opin.sym} -400 -280 0 0 {name=p9 lab=d2n}
C {opin.sym} -400 -260 0 0 {name=p10 lab=d2s}
T {bias} 0 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MB1 L=1 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {50 uA mirror of vbp} 140 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 130 0 0 {name=l1 lab=vt}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 120 70 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MB2 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {tail reference, 50 uA} 440 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 70 0 0 {name=l5 lab=vt}
C {lab_pin.sym} 380 100 0 0 {name=l6 lab=vt}
C {lab_pin.sym} 420 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 100 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 100 0 0 {name=MB3 L=1 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {50 uA mirror of vbp} 740 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 130 0 0 {name=l9 lab=vck}
C {lab_pin.sym} 680 100 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 720 70 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 720 100 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MB4 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clock-device replica at its balance density} 1040 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 70 0 0 {name=l13 lab=vck}
C {lab_pin.sym} 980 100 0 0 {name=l14 lab=vck}
C {lab_pin.sym} 1020 130 0 0 {name=l15 lab=vx}
C {lab_pin.sym} 1020 100 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 100 0 0 {name=RB1 W=0.35 L=7 model=res_high_po spiceprefix=X mult=1}
T {puts the tail nodes near 0.3 V} 1520 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 130 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 1500 70 0 0 {name=l18 lab=vx}
C {lab_pin.sym} 1480 100 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 100 0 0 {name=CB1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
T {holds vck against clock feedthrough} 1900 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1880 70 0 0 {name=l20 lab=vck}
C {lab_pin.sym} 1880 130 0 0 {name=l21 lab=vss}
T {clock coupling from core I} 0 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 600 0 0 {name=CI1 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
T {AC coupling, about 60 fF} 120 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 570 0 0 {name=l22 lab=ip}
C {lab_pin.sym} 100 630 0 0 {name=l23 lab=ckp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 600 0 0 {name=CI2 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
T {AC coupling, about 60 fF} 440 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 570 0 0 {name=l24 lab=in}
C {lab_pin.sym} 420 630 0 0 {name=l25 lab=ckn}
C {sky130_fd_pr/res_high_po.sym} 740 600 0 0 {name=RI1 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
T {gate bias feed, about 29 kohm} 760 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 630 0 0 {name=l26 lab=ckp}
C {lab_pin.sym} 740 570 0 0 {name=l27 lab=vck}
C {lab_pin.sym} 720 600 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1120 600 0 0 {name=RI2 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
T {gate bias feed, about 29 kohm} 1140 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 630 0 0 {name=l29 lab=ckn}
C {lab_pin.sym} 1120 570 0 0 {name=l30 lab=vck}
C {lab_pin.sym} 1100 600 0 0 {name=l31 lab=vss}
T {master latch, transparent while I is high} 0 960 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1100 0 0 {name=MA0 L=0.5 W=28 nf=14 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {tail, 350 uA, seven times MB2} 140 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 1070 0 0 {name=l32 lab=ta}
C {lab_pin.sym} 80 1100 0 0 {name=l33 lab=vt}
C {lab_pin.sym} 120 1130 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 120 1100 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 1100 0 0 {name=MA1 L=0.15 W=7 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clock, steers the full tail} 520 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 1070 0 0 {name=l36 lab=sa}
C {lab_pin.sym} 460 1100 0 0 {name=l37 lab=ckp}
C {lab_pin.sym} 500 1130 0 0 {name=l38 lab=ta}
C {lab_pin.sym} 500 1100 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 1100 0 0 {name=MA2 L=0.15 W=7 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clock, steers the full tail} 880 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 1070 0 0 {name=l40 lab=ha}
C {lab_pin.sym} 820 1100 0 0 {name=l41 lab=ckn}
C {lab_pin.sym} 860 1130 0 0 {name=l42 lab=ta}
C {lab_pin.sym} 860 1100 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1100 0 0 {name=MA3 L=0.15 W=5 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {sense pair, takes the inverted slave} 1240 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1070 0 0 {name=l44 lab=mn}
C {lab_pin.sym} 1180 1100 0 0 {name=l45 lab=d2n}
C {lab_pin.sym} 1220 1130 0 0 {name=l46 lab=sa}
C {lab_pin.sym} 1220 1100 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1100 0 0 {name=MA4 L=0.15 W=5 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {sense pair} 1680 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 1660 1070 0 0 {name=l48 lab=mp}
C {lab_pin.sym} 1620 1100 0 0 {name=l49 lab=d2p}
C {lab_pin.sym} 1660 1130 0 0 {name=l50 lab=sa}
C {lab_pin.sym} 1660 1100 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1940 1100 0 0 {name=MA5 L=0.15 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {hold pair, loop gain about 2.5} 1980 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 1960 1070 0 0 {name=l52 lab=mn}
C {lab_pin.sym} 1920 1100 0 0 {name=l53 lab=mp}
C {lab_pin.sym} 1960 1130 0 0 {name=l54 lab=ha}
C {lab_pin.sym} 1960 1100 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2320 1100 0 0 {name=MA6 L=0.15 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {hold pair} 2360 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 2340 1070 0 0 {name=l56 lab=mp}
C {lab_pin.sym} 2300 1100 0 0 {name=l57 lab=mn}
C {lab_pin.sym} 2340 1130 0 0 {name=l58 lab=ha}
C {lab_pin.sym} 2340 1100 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2620 1100 0 0 {name=RA1 W=1 L=2 model=res_high_po spiceprefix=X mult=1}
T {load, 300 mV swing} 2640 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 2620 1130 0 0 {name=l60 lab=mp}
C {lab_pin.sym} 2620 1070 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 2600 1100 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2920 1100 0 0 {name=RA2 W=1 L=2 model=res_high_po spiceprefix=X mult=1}
T {load, 300 mV swing} 2940 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 2920 1130 0 0 {name=l63 lab=mn}
C {lab_pin.sym} 2920 1070 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 2900 1100 0 0 {name=l65 lab=vss}
T {slave latch, transparent while I is low} 0 1460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1600 0 0 {name=MS0 L=0.5 W=28 nf=14 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {tail, 350 uA, seven times MB2} 140 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 1570 0 0 {name=l66 lab=tb}
C {lab_pin.sym} 80 1600 0 0 {name=l67 lab=vt}
C {lab_pin.sym} 120 1630 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 120 1600 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 1600 0 0 {name=MS1 L=0.15 W=7 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clock} 520 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 1570 0 0 {name=l70 lab=sb}
C {lab_pin.sym} 460 1600 0 0 {name=l71 lab=ckn}
C {lab_pin.sym} 500 1630 0 0 {name=l72 lab=tb}
C {lab_pin.sym} 500 1600 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 1600 0 0 {name=MS2 L=0.15 W=7 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clock} 820 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 1570 0 0 {name=l74 lab=hb}
C {lab_pin.sym} 760 1600 0 0 {name=l75 lab=ckp}
C {lab_pin.sym} 800 1630 0 0 {name=l76 lab=tb}
C {lab_pin.sym} 800 1600 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1600 0 0 {name=MS3 L=0.15 W=5 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {sense pair} 1120 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 1570 0 0 {name=l78 lab=d2n}
C {lab_pin.sym} 1060 1600 0 0 {name=l79 lab=mp}
C {lab_pin.sym} 1100 1630 0 0 {name=l80 lab=sb}
C {lab_pin.sym} 1100 1600 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1600 0 0 {name=MS4 L=0.15 W=5 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {sense pair} 1420 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 1570 0 0 {name=l82 lab=d2p}
C {lab_pin.sym} 1360 1600 0 0 {name=l83 lab=mn}
C {lab_pin.sym} 1400 1630 0 0 {name=l84 lab=sb}
C {lab_pin.sym} 1400 1600 0 0 {name=l85 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1600 0 0 {name=MS5 L=0.15 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {hold pair} 1720 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 1570 0 0 {name=l86 lab=d2n}
C {lab_pin.sym} 1660 1600 0 0 {name=l87 lab=d2p}
C {lab_pin.sym} 1700 1630 0 0 {name=l88 lab=hb}
C {lab_pin.sym} 1700 1600 0 0 {name=l89 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1980 1600 0 0 {name=MS6 L=0.15 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {hold pair} 2020 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 1570 0 0 {name=l90 lab=d2p}
C {lab_pin.sym} 1960 1600 0 0 {name=l91 lab=d2n}
C {lab_pin.sym} 2000 1630 0 0 {name=l92 lab=hb}
C {lab_pin.sym} 2000 1600 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2280 1600 0 0 {name=RS1 W=1 L=2 model=res_high_po spiceprefix=X mult=1}
T {load} 2300 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 2280 1630 0 0 {name=l94 lab=d2p}
C {lab_pin.sym} 2280 1570 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 2260 1600 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2580 1600 0 0 {name=RS2 W=1 L=2 model=res_high_po spiceprefix=X mult=1}
T {load} 2600 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 2580 1630 0 0 {name=l97 lab=d2n}
C {lab_pin.sym} 2580 1570 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 2560 1600 0 0 {name=l99 lab=vss}
T {dummy load on core Q, same coupling and clock devices, drains idle} 0 1960 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 2100 0 0 {name=CQ1 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
T {as CI1} 120 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 2070 0 0 {name=l100 lab=qp}
C {lab_pin.sym} 100 2130 0 0 {name=l101 lab=dkp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2100 0 0 {name=CQ2 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
T {as CI2} 420 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 2070 0 0 {name=l102 lab=qn}
C {lab_pin.sym} 400 2130 0 0 {name=l103 lab=dkn}
C {sky130_fd_pr/res_high_po.sym} 700 2100 0 0 {name=RQ1 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
T {as RI1} 720 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 2130 0 0 {name=l104 lab=dkp}
C {lab_pin.sym} 700 2070 0 0 {name=l105 lab=vck}
C {lab_pin.sym} 680 2100 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 2100 0 0 {name=RQ2 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
T {as RI2} 1020 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 2130 0 0 {name=l107 lab=dkn}
C {lab_pin.sym} 1000 2070 0 0 {name=l108 lab=vck}
C {lab_pin.sym} 980 2100 0 0 {name=l109 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2100 0 0 {name=MD0 L=0.5 W=28 nf=14 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MA0} 1340 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 2070 0 0 {name=l110 lab=tc}
C {lab_pin.sym} 1280 2100 0 0 {name=l111 lab=vt}
C {lab_pin.sym} 1320 2130 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 1320 2100 0 0 {name=l113 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2100 0 0 {name=MD1 L=0.15 W=7 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MA1} 1640 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 2070 0 0 {name=l114 lab=sc}
C {lab_pin.sym} 1580 2100 0 0 {name=l115 lab=dkp}
C {lab_pin.sym} 1620 2130 0 0 {name=l116 lab=tc}
C {lab_pin.sym} 1620 2100 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 2100 0 0 {name=MD2 L=0.15 W=7 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MA2} 1940 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 2070 0 0 {name=l118 lab=hc}
C {lab_pin.sym} 1880 2100 0 0 {name=l119 lab=dkn}
C {lab_pin.sym} 1920 2130 0 0 {name=l120 lab=tc}
C {lab_pin.sym} 1920 2100 0 0 {name=l121 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2100 0 0 {name=MD3 L=0.15 W=5 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {holds the clock drain near its level in a latch} 2240 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 2070 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 2180 2100 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 2220 2130 0 0 {name=l124 lab=sc}
C {lab_pin.sym} 2220 2100 0 0 {name=l125 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2740 2100 0 0 {name=MD4 L=0.15 W=5 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MD3} 2780 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 2760 2070 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 2720 2100 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 2760 2130 0 0 {name=l128 lab=hc}
C {lab_pin.sym} 2760 2100 0 0 {name=l129 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3040 2100 0 0 {name=MD5 L=0.5 W=28 nf=14 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MS0} 3080 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 3060 2070 0 0 {name=l130 lab=td}
C {lab_pin.sym} 3020 2100 0 0 {name=l131 lab=vt}
C {lab_pin.sym} 3060 2130 0 0 {name=l132 lab=vss}
C {lab_pin.sym} 3060 2100 0 0 {name=l133 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3340 2100 0 0 {name=MD6 L=0.15 W=7 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MS1} 3380 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 3360 2070 0 0 {name=l134 lab=sd}
C {lab_pin.sym} 3320 2100 0 0 {name=l135 lab=dkn}
C {lab_pin.sym} 3360 2130 0 0 {name=l136 lab=td}
C {lab_pin.sym} 3360 2100 0 0 {name=l137 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 2400 0 0 {name=MD7 L=0.15 W=7 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MS2} 140 2390 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 2370 0 0 {name=l138 lab=hd}
C {lab_pin.sym} 80 2400 0 0 {name=l139 lab=dkp}
C {lab_pin.sym} 120 2430 0 0 {name=l140 lab=td}
C {lab_pin.sym} 120 2400 0 0 {name=l141 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 2400 0 0 {name=MD8 L=0.15 W=5 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MD3} 440 2390 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2370 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} 380 2400 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 420 2430 0 0 {name=l144 lab=sd}
C {lab_pin.sym} 420 2400 0 0 {name=l145 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 2400 0 0 {name=MD9 L=0.15 W=5 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MD3} 740 2390 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 2370 0 0 {name=l146 lab=vdd}
C {lab_pin.sym} 680 2400 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 720 2430 0 0 {name=l148 lab=hd}
C {lab_pin.sym} 720 2400 0 0 {name=l149 lab=vss}
T {state copy to CMOS, delayed like the Johnson bits of sq_div10} 0 2760 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 2900 0 0 {name=CC1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {AC coupling into a self-biased inverter} 120 2890 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 2870 0 0 {name=l150 lab=d2p}
C {lab_pin.sym} 100 2930 0 0 {name=l151 lab=cp}
C {sky130_fd_pr/res_high_po.sym} 560 2900 0 0 {name=RC1 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
T {feedback bias, about 55 kohm} 580 2890 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 2930 0 0 {name=l152 lab=cpo}
C {lab_pin.sym} 560 2870 0 0 {name=l153 lab=cp}
C {lab_pin.sym} 540 2900 0 0 {name=l154 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 2900 0 0 {name=MC1 L=0.35 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {self-biased inverter at its threshold, low-threshold devices so it stays on at ss, -40 C, 1.71 V} 960 2890 0 0 0.2 0.2 {}
C {lab_pin.sym} 940 2930 0 0 {name=l155 lab=cpo}
C {lab_pin.sym} 900 2900 0 0 {name=l156 lab=cp}
C {lab_pin.sym} 940 2870 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 940 2900 0 0 {name=l158 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 2900 0 0 {name=MC2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {a third of the p, low threshold as MC1} 1460 2890 0 0 0.2 0.2 {}
C {lab_pin.sym} 1440 2870 0 0 {name=l159 lab=cpo}
C {lab_pin.sym} 1400 2900 0 0 {name=l160 lab=cp}
C {lab_pin.sym} 1440 2930 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 1440 2900 0 0 {name=l162 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 2900 0 0 {name=MC3 L=0.35 W=1.26 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {delay chain, matches the Johnson path of sq_div10, first two stages low threshold as its converter} 1940 2890 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 2930 0 0 {name=l163 lab=cs1}
C {lab_pin.sym} 1880 2900 0 0 {name=l164 lab=cpo}
C {lab_pin.sym} 1920 2870 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 1920 2900 0 0 {name=l166 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2460 2900 0 0 {name=MC4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum, a third of the p, so it trips at the bias of cpo} 2500 2890 0 0 0.2 0.2 {}
C {lab_pin.sym} 2480 2870 0 0 {name=l167 lab=cs1}
C {lab_pin.sym} 2440 2900 0 0 {name=l168 lab=cpo}
C {lab_pin.sym} 2480 2930 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 2480 2900 0 0 {name=l170 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2760 2900 0 0 {name=MC5 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {delay stage} 2800 2890 0 0 0.2 0.2 {}
C {lab_pin.sym} 2780 2930 0 0 {name=l171 lab=cs2}
C {lab_pin.sym} 2740 2900 0 0 {name=l172 lab=cs1}
C {lab_pin.sym} 2780 2870 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 2780 2900 0 0 {name=l174 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3060 2900 0 0 {name=MC6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum} 3100 2890 0 0 0.2 0.2 {}
C {lab_pin.sym} 3080 2870 0 0 {name=l175 lab=cs2}
C {lab_pin.sym} 3040 2900 0 0 {name=l176 lab=cs1}
C {lab_pin.sym} 3080 2930 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 3080 2900 0 0 {name=l178 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3360 2900 0 0 {name=MC7 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {delay stage} 3400 2890 0 0 0.2 0.2 {}
C {lab_pin.sym} 3380 2930 0 0 {name=l179 lab=cs3}
C {lab_pin.sym} 3340 2900 0 0 {name=l180 lab=cs2}
C {lab_pin.sym} 3380 2870 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 3380 2900 0 0 {name=l182 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 3200 0 0 {name=MC8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum} 140 3190 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 3170 0 0 {name=l183 lab=cs3}
C {lab_pin.sym} 80 3200 0 0 {name=l184 lab=cs2}
C {lab_pin.sym} 120 3230 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 120 3200 0 0 {name=l186 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 3200 0 0 {name=MC9 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {delay stage} 440 3190 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 3230 0 0 {name=l187 lab=cs4}
C {lab_pin.sym} 380 3200 0 0 {name=l188 lab=cs3}
C {lab_pin.sym} 420 3170 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 420 3200 0 0 {name=l190 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 3200 0 0 {name=MC10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum} 740 3190 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 3170 0 0 {name=l191 lab=cs4}
C {lab_pin.sym} 680 3200 0 0 {name=l192 lab=cs3}
C {lab_pin.sym} 720 3230 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 720 3200 0 0 {name=l194 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3200 0 0 {name=MC15 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {delay stage} 1040 3190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 3230 0 0 {name=l195 lab=cs5}
C {lab_pin.sym} 980 3200 0 0 {name=l196 lab=cs4}
C {lab_pin.sym} 1020 3170 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 1020 3200 0 0 {name=l198 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 3200 0 0 {name=MC16 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum} 1340 3190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 3170 0 0 {name=l199 lab=cs5}
C {lab_pin.sym} 1280 3200 0 0 {name=l200 lab=cs4}
C {lab_pin.sym} 1320 3230 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 1320 3200 0 0 {name=l202 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 3200 0 0 {name=MC17 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {delay stage} 1640 3190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 3230 0 0 {name=l203 lab=cs6}
C {lab_pin.sym} 1580 3200 0 0 {name=l204 lab=cs5}
C {lab_pin.sym} 1620 3170 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 1620 3200 0 0 {name=l206 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 3200 0 0 {name=MC18 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum} 1940 3190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 3170 0 0 {name=l207 lab=cs6}
C {lab_pin.sym} 1880 3200 0 0 {name=l208 lab=cs5}
C {lab_pin.sym} 1920 3230 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 1920 3200 0 0 {name=l210 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 3200 0 0 {name=MC11 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {output inverter} 2240 3190 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 3230 0 0 {name=l211 lab=d2s}
C {lab_pin.sym} 2180 3200 0 0 {name=l212 lab=cs6}
C {lab_pin.sym} 2220 3170 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 2220 3200 0 0 {name=l214 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 3200 0 0 {name=MC12 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {half the p} 2540 3190 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 3170 0 0 {name=l215 lab=d2s}
C {lab_pin.sym} 2480 3200 0 0 {name=l216 lab=cs6}
C {lab_pin.sym} 2520 3230 0 0 {name=l217 lab=vss}
C {lab_pin.sym} 2520 3200 0 0 {name=l218 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 3200 0 0 {name=CC2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {same load on d2n} 2820 3190 0 0 0.2 0.2 {}
C {lab_pin.sym} 2800 3170 0 0 {name=l219 lab=d2n}
C {lab_pin.sym} 2800 3230 0 0 {name=l220 lab=cn}
C {sky130_fd_pr/res_high_po.sym} 3100 3200 0 0 {name=RC2 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
T {as RC1} 3120 3190 0 0 0.2 0.2 {}
C {lab_pin.sym} 3100 3230 0 0 {name=l221 lab=cno}
C {lab_pin.sym} 3100 3170 0 0 {name=l222 lab=cn}
C {lab_pin.sym} 3080 3200 0 0 {name=l223 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 3200 0 0 {name=MC13 L=0.35 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MC1} 3440 3190 0 0 0.2 0.2 {}
C {lab_pin.sym} 3420 3230 0 0 {name=l224 lab=cno}
C {lab_pin.sym} 3380 3200 0 0 {name=l225 lab=cn}
C {lab_pin.sym} 3420 3170 0 0 {name=l226 lab=vdd}
C {lab_pin.sym} 3420 3200 0 0 {name=l227 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 3500 0 0 {name=MC14 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MC2} 140 3490 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 3470 0 0 {name=l228 lab=cno}
C {lab_pin.sym} 80 3500 0 0 {name=l229 lab=cn}
C {lab_pin.sym} 120 3530 0 0 {name=l230 lab=vss}
C {lab_pin.sym} 120 3500 0 0 {name=l231 lab=vss}
T {estimated wire loads} 0 3860 0 0 0.3 0.3 {}
C {capa.sym} 100 4000 0 0 {name=CW1 m=1 value=5f}
C {lab_pin.sym} 100 3970 0 0 {name=l232 lab=ckp}
C {lab_pin.sym} 100 4030 0 0 {name=l233 lab=vss}
C {capa.sym} 200 4000 0 0 {name=CW2 m=1 value=5f}
C {lab_pin.sym} 200 3970 0 0 {name=l234 lab=ckn}
C {lab_pin.sym} 200 4030 0 0 {name=l235 lab=vss}
C {capa.sym} 300 4000 0 0 {name=CW3 m=1 value=5f}
C {lab_pin.sym} 300 3970 0 0 {name=l236 lab=dkp}
C {lab_pin.sym} 300 4030 0 0 {name=l237 lab=vss}
C {capa.sym} 400 4000 0 0 {name=CW4 m=1 value=5f}
C {lab_pin.sym} 400 3970 0 0 {name=l238 lab=dkn}
C {lab_pin.sym} 400 4030 0 0 {name=l239 lab=vss}
C {capa.sym} 500 4000 0 0 {name=CW5 m=1 value=5f}
C {lab_pin.sym} 500 3970 0 0 {name=l240 lab=vck}
C {lab_pin.sym} 500 4030 0 0 {name=l241 lab=vss}
C {capa.sym} 600 4000 0 0 {name=CW6 m=1 value=10f}
C {lab_pin.sym} 600 3970 0 0 {name=l242 lab=vt}
C {lab_pin.sym} 600 4030 0 0 {name=l243 lab=vss}
C {capa.sym} 700 4000 0 0 {name=CW7 m=1 value=5f}
C {lab_pin.sym} 700 3970 0 0 {name=l244 lab=ta}
C {lab_pin.sym} 700 4030 0 0 {name=l245 lab=vss}
C {capa.sym} 800 4000 0 0 {name=CW8 m=1 value=5f}
C {lab_pin.sym} 800 3970 0 0 {name=l246 lab=tb}
C {lab_pin.sym} 800 4030 0 0 {name=l247 lab=vss}
C {capa.sym} 900 4000 0 0 {name=CW9 m=1 value=5f}
C {lab_pin.sym} 900 3970 0 0 {name=l248 lab=tc}
C {lab_pin.sym} 900 4030 0 0 {name=l249 lab=vss}
C {capa.sym} 1000 4000 0 0 {name=CW10 m=1 value=5f}
C {lab_pin.sym} 1000 3970 0 0 {name=l250 lab=td}
C {lab_pin.sym} 1000 4030 0 0 {name=l251 lab=vss}
C {capa.sym} 1100 4000 0 0 {name=CW11 m=1 value=3f}
C {lab_pin.sym} 1100 3970 0 0 {name=l252 lab=sa}
C {lab_pin.sym} 1100 4030 0 0 {name=l253 lab=vss}
C {capa.sym} 1200 4000 0 0 {name=CW12 m=1 value=3f}
C {lab_pin.sym} 1200 3970 0 0 {name=l254 lab=ha}
C {lab_pin.sym} 1200 4030 0 0 {name=l255 lab=vss}
C {capa.sym} 100 4150 0 0 {name=CW13 m=1 value=3f}
C {lab_pin.sym} 100 4120 0 0 {name=l256 lab=sb}
C {lab_pin.sym} 100 4180 0 0 {name=l257 lab=vss}
C {capa.sym} 200 4150 0 0 {name=CW14 m=1 value=3f}
C {lab_pin.sym} 200 4120 0 0 {name=l258 lab=hb}
C {lab_pin.sym} 200 4180 0 0 {name=l259 lab=vss}
C {capa.sym} 300 4150 0 0 {name=CW15 m=1 value=3f}
C {lab_pin.sym} 300 4120 0 0 {name=l260 lab=sc}
C {lab_pin.sym} 300 4180 0 0 {name=l261 lab=vss}
C {capa.sym} 400 4150 0 0 {name=CW16 m=1 value=3f}
C {lab_pin.sym} 400 4120 0 0 {name=l262 lab=hc}
C {lab_pin.sym} 400 4180 0 0 {name=l263 lab=vss}
C {capa.sym} 500 4150 0 0 {name=CW17 m=1 value=3f}
C {lab_pin.sym} 500 4120 0 0 {name=l264 lab=sd}
C {lab_pin.sym} 500 4180 0 0 {name=l265 lab=vss}
C {capa.sym} 600 4150 0 0 {name=CW18 m=1 value=3f}
C {lab_pin.sym} 600 4120 0 0 {name=l266 lab=hd}
C {lab_pin.sym} 600 4180 0 0 {name=l267 lab=vss}
C {capa.sym} 700 4150 0 0 {name=CW19 m=1 value=10f}
C {lab_pin.sym} 700 4120 0 0 {name=l268 lab=mp}
C {lab_pin.sym} 700 4180 0 0 {name=l269 lab=vss}
C {capa.sym} 800 4150 0 0 {name=CW20 m=1 value=10f}
C {lab_pin.sym} 800 4120 0 0 {name=l270 lab=mn}
C {lab_pin.sym} 800 4180 0 0 {name=l271 lab=vss}
C {capa.sym} 900 4150 0 0 {name=CW21 m=1 value=10f}
C {lab_pin.sym} 900 4120 0 0 {name=l272 lab=d2p}
C {lab_pin.sym} 900 4180 0 0 {name=l273 lab=vss}
C {capa.sym} 1000 4150 0 0 {name=CW22 m=1 value=10f}
C {lab_pin.sym} 1000 4120 0 0 {name=l274 lab=d2n}
C {lab_pin.sym} 1000 4180 0 0 {name=l275 lab=vss}
C {capa.sym} 1100 4150 0 0 {name=CW23 m=1 value=2f}
C {lab_pin.sym} 1100 4120 0 0 {name=l276 lab=vx}
C {lab_pin.sym} 1100 4180 0 0 {name=l277 lab=vss}
C {capa.sym} 1200 4150 0 0 {name=CW24 m=1 value=3f}
C {lab_pin.sym} 1200 4120 0 0 {name=l278 lab=cp}
C {lab_pin.sym} 1200 4180 0 0 {name=l279 lab=vss}
C {capa.sym} 100 4300 0 0 {name=CW25 m=1 value=3f}
C {lab_pin.sym} 100 4270 0 0 {name=l280 lab=cn}
C {lab_pin.sym} 100 4330 0 0 {name=l281 lab=vss}
C {capa.sym} 200 4300 0 0 {name=CW26 m=1 value=3f}
C {lab_pin.sym} 200 4270 0 0 {name=l282 lab=cpo}
C {lab_pin.sym} 200 4330 0 0 {name=l283 lab=vss}
C {capa.sym} 300 4300 0 0 {name=CW27 m=1 value=3f}
C {lab_pin.sym} 300 4270 0 0 {name=l284 lab=cno}
C {lab_pin.sym} 300 4330 0 0 {name=l285 lab=vss}
C {capa.sym} 400 4300 0 0 {name=CW28 m=1 value=2f}
C {lab_pin.sym} 400 4270 0 0 {name=l286 lab=cs1}
C {lab_pin.sym} 400 4330 0 0 {name=l287 lab=vss}
C {capa.sym} 500 4300 0 0 {name=CW29 m=1 value=2f}
C {lab_pin.sym} 500 4270 0 0 {name=l288 lab=cs2}
C {lab_pin.sym} 500 4330 0 0 {name=l289 lab=vss}
C {capa.sym} 600 4300 0 0 {name=CW30 m=1 value=2f}
C {lab_pin.sym} 600 4270 0 0 {name=l290 lab=cs3}
C {lab_pin.sym} 600 4330 0 0 {name=l291 lab=vss}
C {capa.sym} 700 4300 0 0 {name=CW31 m=1 value=2f}
C {lab_pin.sym} 700 4270 0 0 {name=l292 lab=cs4}
C {lab_pin.sym} 700 4330 0 0 {name=l293 lab=vss}
C {capa.sym} 800 4300 0 0 {name=CW32 m=1 value=2f}
C {lab_pin.sym} 800 4270 0 0 {name=l294 lab=cs5}
C {lab_pin.sym} 800 4330 0 0 {name=l295 lab=vss}
C {capa.sym} 900 4300 0 0 {name=CW33 m=1 value=2f}
C {lab_pin.sym} 900 4270 0 0 {name=l296 lab=cs6}
C {lab_pin.sym} 900 4330 0 0 {name=l297 lab=vss}
C {capa.sym} 1000 4300 0 0 {name=CW34 m=1 value=10f}
C {lab_pin.sym} 1000 4270 0 0 {name=l298 lab=d2s}
C {lab_pin.sym} 1000 4330 0 0 {name=l299 lab=vss}
