v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sq_div2: CML divide-by-2 on core I, dummy load on core Q} -400 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -320 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -300 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -280 0 0 {name=p3 lab=vbp}
C {ipin.sym} -400 -260 0 0 {name=p4 lab=ip}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=in}
C {ipin.sym} -400 -220 0 0 {name=p6 lab=qp}
C {ipin.sym} -400 -200 0 0 {name=p7 lab=qn}
C {opin.sym} -400 -180 0 0 {name=p8 lab=d2p}
C {opin.sym} -400 -160 0 0 {name=p9 lab=d2n}
C {opin.sym} -400 -140 0 0 {name=p10 lab=d2s}
T {bias} 0 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MB1 L=1 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=vt}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {50 uA mirror of vbp} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MB2 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=vt}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=vt}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
T {tail reference, 50 uA} 360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=MB3 L=1 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 30 0 0 {name=l9 lab=vck}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 660 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vdd}
T {50 uA mirror of vbp} 680 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MB4 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=vck}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=vck}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=vx}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vss}
T {clock-device replica at its balance density} 1000 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 0 0 0 {name=RB1 W=0.35 L=7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l17 lab=vx}
C {lab_pin.sym} 1280 30 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1260 0 0 0 {name=l19 lab=vss}
T {puts the tail node near 0.4 V} 1320 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=CB1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l20 lab=vck}
C {lab_pin.sym} 1600 30 0 0 {name=l21 lab=vss}
T {holds vck against clock feedthrough} 1640 -60 0 0 0.2 0.2 {}
T {clock coupling from core I} 0 550 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 700 0 0 {name=CI1 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 670 0 0 {name=l22 lab=ip}
C {lab_pin.sym} 0 730 0 0 {name=l23 lab=ckp}
T {AC coupling, about 60 fF} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 700 0 0 {name=CI2 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 670 0 0 {name=l24 lab=in}
C {lab_pin.sym} 320 730 0 0 {name=l25 lab=ckn}
T {AC coupling, about 60 fF} 360 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 700 0 0 {name=RI1 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 670 0 0 {name=l26 lab=vck}
C {lab_pin.sym} 640 730 0 0 {name=l27 lab=ckp}
C {lab_pin.sym} 620 700 0 0 {name=l28 lab=vss}
T {gate bias feed, about 29 kohm} 680 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 700 0 0 {name=RI2 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 670 0 0 {name=l29 lab=vck}
C {lab_pin.sym} 960 730 0 0 {name=l30 lab=ckn}
C {lab_pin.sym} 940 700 0 0 {name=l31 lab=vss}
T {gate bias feed, about 29 kohm} 1000 640 0 0 0.2 0.2 {}
T {master latch, transparent while I is high} 0 1250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MA0 L=0.5 W=28 nf=14 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1370 0 0 {name=l32 lab=ta}
C {lab_pin.sym} -20 1400 0 0 {name=l33 lab=vt}
C {lab_pin.sym} 20 1430 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 20 1400 0 0 {name=l35 lab=vss}
T {tail, 350 uA, seven times MB2} 40 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1400 0 0 {name=MA1 L=0.15 W=7 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 1370 0 0 {name=l36 lab=sa}
C {lab_pin.sym} 300 1400 0 0 {name=l37 lab=ckp}
C {lab_pin.sym} 340 1430 0 0 {name=l38 lab=ta}
C {lab_pin.sym} 340 1400 0 0 {name=l39 lab=vss}
T {clock, steers the full tail} 360 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1400 0 0 {name=MA2 L=0.15 W=7 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 1370 0 0 {name=l40 lab=ha}
C {lab_pin.sym} 620 1400 0 0 {name=l41 lab=ckn}
C {lab_pin.sym} 660 1430 0 0 {name=l42 lab=ta}
C {lab_pin.sym} 660 1400 0 0 {name=l43 lab=vss}
T {clock, steers the full tail} 680 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1400 0 0 {name=MA3 L=0.15 W=5 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 1370 0 0 {name=l44 lab=mn}
C {lab_pin.sym} 940 1400 0 0 {name=l45 lab=d2n}
C {lab_pin.sym} 980 1430 0 0 {name=l46 lab=sa}
C {lab_pin.sym} 980 1400 0 0 {name=l47 lab=vss}
T {sense pair, takes the inverted slave} 1000 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1400 0 0 {name=MA4 L=0.15 W=5 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 1370 0 0 {name=l48 lab=mp}
C {lab_pin.sym} 1260 1400 0 0 {name=l49 lab=d2p}
C {lab_pin.sym} 1300 1430 0 0 {name=l50 lab=sa}
C {lab_pin.sym} 1300 1400 0 0 {name=l51 lab=vss}
T {sense pair} 1320 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1400 0 0 {name=MA5 L=0.15 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1370 0 0 {name=l52 lab=mn}
C {lab_pin.sym} 1580 1400 0 0 {name=l53 lab=mp}
C {lab_pin.sym} 1620 1430 0 0 {name=l54 lab=ha}
C {lab_pin.sym} 1620 1400 0 0 {name=l55 lab=vss}
T {hold pair, loop gain about 2} 1640 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1400 0 0 {name=MA6 L=0.15 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1940 1370 0 0 {name=l56 lab=mp}
C {lab_pin.sym} 1900 1400 0 0 {name=l57 lab=mn}
C {lab_pin.sym} 1940 1430 0 0 {name=l58 lab=ha}
C {lab_pin.sym} 1940 1400 0 0 {name=l59 lab=vss}
T {hold pair} 1960 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2240 1400 0 0 {name=RA1 W=1 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2240 1370 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 2240 1430 0 0 {name=l61 lab=mp}
C {lab_pin.sym} 2220 1400 0 0 {name=l62 lab=vss}
T {load, 350 mV swing} 2280 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2560 1400 0 0 {name=RA2 W=1 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2560 1370 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 2560 1430 0 0 {name=l64 lab=mn}
C {lab_pin.sym} 2540 1400 0 0 {name=l65 lab=vss}
T {load, 350 mV swing} 2600 1340 0 0 0.2 0.2 {}
T {slave latch, transparent while I is low} 0 1950 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=MS0 L=0.5 W=28 nf=14 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2070 0 0 {name=l66 lab=tb}
C {lab_pin.sym} -20 2100 0 0 {name=l67 lab=vt}
C {lab_pin.sym} 20 2130 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 20 2100 0 0 {name=l69 lab=vss}
T {tail, 350 uA, seven times MB2} 40 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 2100 0 0 {name=MS1 L=0.15 W=7 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 2070 0 0 {name=l70 lab=sb}
C {lab_pin.sym} 300 2100 0 0 {name=l71 lab=ckn}
C {lab_pin.sym} 340 2130 0 0 {name=l72 lab=tb}
C {lab_pin.sym} 340 2100 0 0 {name=l73 lab=vss}
T {clock} 360 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 2100 0 0 {name=MS2 L=0.15 W=7 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 2070 0 0 {name=l74 lab=hb}
C {lab_pin.sym} 620 2100 0 0 {name=l75 lab=ckp}
C {lab_pin.sym} 660 2130 0 0 {name=l76 lab=tb}
C {lab_pin.sym} 660 2100 0 0 {name=l77 lab=vss}
T {clock} 680 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 2100 0 0 {name=MS3 L=0.15 W=5 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 2070 0 0 {name=l78 lab=d2n}
C {lab_pin.sym} 940 2100 0 0 {name=l79 lab=mp}
C {lab_pin.sym} 980 2130 0 0 {name=l80 lab=sb}
C {lab_pin.sym} 980 2100 0 0 {name=l81 lab=vss}
T {sense pair} 1000 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 2100 0 0 {name=MS4 L=0.15 W=5 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 2070 0 0 {name=l82 lab=d2p}
C {lab_pin.sym} 1260 2100 0 0 {name=l83 lab=mn}
C {lab_pin.sym} 1300 2130 0 0 {name=l84 lab=sb}
C {lab_pin.sym} 1300 2100 0 0 {name=l85 lab=vss}
T {sense pair} 1320 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2100 0 0 {name=MS5 L=0.15 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 2070 0 0 {name=l86 lab=d2n}
C {lab_pin.sym} 1580 2100 0 0 {name=l87 lab=d2p}
C {lab_pin.sym} 1620 2130 0 0 {name=l88 lab=hb}
C {lab_pin.sym} 1620 2100 0 0 {name=l89 lab=vss}
T {hold pair} 1640 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 2100 0 0 {name=MS6 L=0.15 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1940 2070 0 0 {name=l90 lab=d2p}
C {lab_pin.sym} 1900 2100 0 0 {name=l91 lab=d2n}
C {lab_pin.sym} 1940 2130 0 0 {name=l92 lab=hb}
C {lab_pin.sym} 1940 2100 0 0 {name=l93 lab=vss}
T {hold pair} 1960 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2240 2100 0 0 {name=RS1 W=1 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2240 2070 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 2240 2130 0 0 {name=l95 lab=d2p}
C {lab_pin.sym} 2220 2100 0 0 {name=l96 lab=vss}
T {load} 2280 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2560 2100 0 0 {name=RS2 W=1 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2560 2070 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 2560 2130 0 0 {name=l98 lab=d2n}
C {lab_pin.sym} 2540 2100 0 0 {name=l99 lab=vss}
T {load} 2600 2040 0 0 0.2 0.2 {}
T {dummy load on core Q, same coupling and clock devices, drains idle} 0 2650 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2800 0 0 {name=CQ1 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2770 0 0 {name=l100 lab=qp}
C {lab_pin.sym} 0 2830 0 0 {name=l101 lab=dkp}
T {as CI1} 40 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 2800 0 0 {name=CQ2 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 2770 0 0 {name=l102 lab=qn}
C {lab_pin.sym} 320 2830 0 0 {name=l103 lab=dkn}
T {as CI2} 360 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 2800 0 0 {name=RQ1 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 2770 0 0 {name=l104 lab=vck}
C {lab_pin.sym} 640 2830 0 0 {name=l105 lab=dkp}
C {lab_pin.sym} 620 2800 0 0 {name=l106 lab=vss}
T {as RI1} 680 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 2800 0 0 {name=RQ2 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 2770 0 0 {name=l107 lab=vck}
C {lab_pin.sym} 960 2830 0 0 {name=l108 lab=dkn}
C {lab_pin.sym} 940 2800 0 0 {name=l109 lab=vss}
T {as RI2} 1000 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 2800 0 0 {name=MD0 L=0.5 W=28 nf=14 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 2770 0 0 {name=l110 lab=tc}
C {lab_pin.sym} 1260 2800 0 0 {name=l111 lab=vt}
C {lab_pin.sym} 1300 2830 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 1300 2800 0 0 {name=l113 lab=vss}
T {as MA0} 1320 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2800 0 0 {name=MD1 L=0.15 W=7 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 2770 0 0 {name=l114 lab=sc}
C {lab_pin.sym} 1580 2800 0 0 {name=l115 lab=dkp}
C {lab_pin.sym} 1620 2830 0 0 {name=l116 lab=tc}
C {lab_pin.sym} 1620 2800 0 0 {name=l117 lab=vss}
T {as MA1} 1640 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 2800 0 0 {name=MD2 L=0.15 W=7 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1940 2770 0 0 {name=l118 lab=hc}
C {lab_pin.sym} 1900 2800 0 0 {name=l119 lab=dkn}
C {lab_pin.sym} 1940 2830 0 0 {name=l120 lab=tc}
C {lab_pin.sym} 1940 2800 0 0 {name=l121 lab=vss}
T {as MA2} 1960 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 2800 0 0 {name=MD3 L=0.15 W=5 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2260 2770 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 2220 2800 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 2260 2830 0 0 {name=l124 lab=sc}
C {lab_pin.sym} 2260 2800 0 0 {name=l125 lab=vss}
T {holds the clock drain near its level in a latch} 2280 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 2800 0 0 {name=MD4 L=0.15 W=5 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2580 2770 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 2540 2800 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 2580 2830 0 0 {name=l128 lab=hc}
C {lab_pin.sym} 2580 2800 0 0 {name=l129 lab=vss}
T {as MD3} 2600 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 2800 0 0 {name=MD5 L=0.5 W=28 nf=14 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2900 2770 0 0 {name=l130 lab=td}
C {lab_pin.sym} 2860 2800 0 0 {name=l131 lab=vt}
C {lab_pin.sym} 2900 2830 0 0 {name=l132 lab=vss}
C {lab_pin.sym} 2900 2800 0 0 {name=l133 lab=vss}
T {as MS0} 2920 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 2800 0 0 {name=MD6 L=0.15 W=7 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 2770 0 0 {name=l134 lab=sd}
C {lab_pin.sym} 3180 2800 0 0 {name=l135 lab=dkn}
C {lab_pin.sym} 3220 2830 0 0 {name=l136 lab=td}
C {lab_pin.sym} 3220 2800 0 0 {name=l137 lab=vss}
T {as MS1} 3240 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3520 2800 0 0 {name=MD7 L=0.15 W=7 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3540 2770 0 0 {name=l138 lab=hd}
C {lab_pin.sym} 3500 2800 0 0 {name=l139 lab=dkp}
C {lab_pin.sym} 3540 2830 0 0 {name=l140 lab=td}
C {lab_pin.sym} 3540 2800 0 0 {name=l141 lab=vss}
T {as MS2} 3560 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3840 2800 0 0 {name=MD8 L=0.15 W=5 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3860 2770 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} 3820 2800 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 3860 2830 0 0 {name=l144 lab=sd}
C {lab_pin.sym} 3860 2800 0 0 {name=l145 lab=vss}
T {as MD3} 3880 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4160 2800 0 0 {name=MD9 L=0.15 W=5 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4180 2770 0 0 {name=l146 lab=vdd}
C {lab_pin.sym} 4140 2800 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 4180 2830 0 0 {name=l148 lab=hd}
C {lab_pin.sym} 4180 2800 0 0 {name=l149 lab=vss}
T {as MD3} 4200 2740 0 0 0.2 0.2 {}
T {state copy to CMOS, delayed like the Johnson bits of sq_div10} 0 3350 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3500 0 0 {name=CC1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 3470 0 0 {name=l150 lab=d2p}
C {lab_pin.sym} 0 3530 0 0 {name=l151 lab=cp}
T {AC coupling into a self-biased inverter} 40 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 3500 0 0 {name=RC1 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 3470 0 0 {name=l152 lab=cp}
C {lab_pin.sym} 320 3530 0 0 {name=l153 lab=cpo}
C {lab_pin.sym} 300 3500 0 0 {name=l154 lab=vss}
T {feedback bias, about 55 kohm} 360 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 3500 0 0 {name=MC1 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 3530 0 0 {name=l155 lab=cpo}
C {lab_pin.sym} 620 3500 0 0 {name=l156 lab=cp}
C {lab_pin.sym} 660 3470 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 660 3500 0 0 {name=l158 lab=vdd}
T {self-biased inverter} 680 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 3500 0 0 {name=MC2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 3470 0 0 {name=l159 lab=cpo}
C {lab_pin.sym} 940 3500 0 0 {name=l160 lab=cp}
C {lab_pin.sym} 980 3530 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 980 3500 0 0 {name=l162 lab=vss}
T {self-biased inverter} 1000 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 3500 0 0 {name=MC3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 3530 0 0 {name=l163 lab=cs1}
C {lab_pin.sym} 1260 3500 0 0 {name=l164 lab=cpo}
C {lab_pin.sym} 1300 3470 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 1300 3500 0 0 {name=l166 lab=vdd}
T {delay chain, matches the Johnson path of sq_div10} 1320 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3500 0 0 {name=MC4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 3470 0 0 {name=l167 lab=cs1}
C {lab_pin.sym} 1580 3500 0 0 {name=l168 lab=cpo}
C {lab_pin.sym} 1620 3530 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 1620 3500 0 0 {name=l170 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1920 3500 0 0 {name=MC5 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1940 3530 0 0 {name=l171 lab=cs2}
C {lab_pin.sym} 1900 3500 0 0 {name=l172 lab=cs1}
C {lab_pin.sym} 1940 3470 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 1940 3500 0 0 {name=l174 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2240 3500 0 0 {name=MC6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2260 3470 0 0 {name=l175 lab=cs2}
C {lab_pin.sym} 2220 3500 0 0 {name=l176 lab=cs1}
C {lab_pin.sym} 2260 3530 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 2260 3500 0 0 {name=l178 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2560 3500 0 0 {name=MC7 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2580 3530 0 0 {name=l179 lab=cs3}
C {lab_pin.sym} 2540 3500 0 0 {name=l180 lab=cs2}
C {lab_pin.sym} 2580 3470 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 2580 3500 0 0 {name=l182 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2880 3500 0 0 {name=MC8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2900 3470 0 0 {name=l183 lab=cs3}
C {lab_pin.sym} 2860 3500 0 0 {name=l184 lab=cs2}
C {lab_pin.sym} 2900 3530 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 2900 3500 0 0 {name=l186 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 3500 0 0 {name=MC9 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 3530 0 0 {name=l187 lab=cs4}
C {lab_pin.sym} 3180 3500 0 0 {name=l188 lab=cs3}
C {lab_pin.sym} 3220 3470 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 3220 3500 0 0 {name=l190 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3520 3500 0 0 {name=MC10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3540 3470 0 0 {name=l191 lab=cs4}
C {lab_pin.sym} 3500 3500 0 0 {name=l192 lab=cs3}
C {lab_pin.sym} 3540 3530 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 3540 3500 0 0 {name=l194 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3840 3500 0 0 {name=MC15 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3860 3530 0 0 {name=l195 lab=cs5}
C {lab_pin.sym} 3820 3500 0 0 {name=l196 lab=cs4}
C {lab_pin.sym} 3860 3470 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 3860 3500 0 0 {name=l198 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4160 3500 0 0 {name=MC16 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4180 3470 0 0 {name=l199 lab=cs5}
C {lab_pin.sym} 4140 3500 0 0 {name=l200 lab=cs4}
C {lab_pin.sym} 4180 3530 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 4180 3500 0 0 {name=l202 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4480 3500 0 0 {name=MC17 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4500 3530 0 0 {name=l203 lab=cs6}
C {lab_pin.sym} 4460 3500 0 0 {name=l204 lab=cs5}
C {lab_pin.sym} 4500 3470 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 4500 3500 0 0 {name=l206 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4800 3500 0 0 {name=MC18 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4820 3470 0 0 {name=l207 lab=cs6}
C {lab_pin.sym} 4780 3500 0 0 {name=l208 lab=cs5}
C {lab_pin.sym} 4820 3530 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 4820 3500 0 0 {name=l210 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5120 3500 0 0 {name=MC11 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5140 3530 0 0 {name=l211 lab=d2s}
C {lab_pin.sym} 5100 3500 0 0 {name=l212 lab=cs6}
C {lab_pin.sym} 5140 3470 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 5140 3500 0 0 {name=l214 lab=vdd}
T {output inverter} 5160 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5440 3500 0 0 {name=MC12 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5460 3470 0 0 {name=l215 lab=d2s}
C {lab_pin.sym} 5420 3500 0 0 {name=l216 lab=cs6}
C {lab_pin.sym} 5460 3530 0 0 {name=l217 lab=vss}
C {lab_pin.sym} 5460 3500 0 0 {name=l218 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5760 3500 0 0 {name=CC2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 5760 3470 0 0 {name=l219 lab=d2n}
C {lab_pin.sym} 5760 3530 0 0 {name=l220 lab=cn}
T {same load on d2n} 5800 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6080 3500 0 0 {name=RC2 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6080 3470 0 0 {name=l221 lab=cn}
C {lab_pin.sym} 6080 3530 0 0 {name=l222 lab=cno}
C {lab_pin.sym} 6060 3500 0 0 {name=l223 lab=vss}
T {as RC1} 6120 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6400 3500 0 0 {name=MC13 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6420 3530 0 0 {name=l224 lab=cno}
C {lab_pin.sym} 6380 3500 0 0 {name=l225 lab=cn}
C {lab_pin.sym} 6420 3470 0 0 {name=l226 lab=vdd}
C {lab_pin.sym} 6420 3500 0 0 {name=l227 lab=vdd}
T {as MC1} 6440 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6720 3500 0 0 {name=MC14 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6740 3470 0 0 {name=l228 lab=cno}
C {lab_pin.sym} 6700 3500 0 0 {name=l229 lab=cn}
C {lab_pin.sym} 6740 3530 0 0 {name=l230 lab=vss}
C {lab_pin.sym} 6740 3500 0 0 {name=l231 lab=vss}
T {as MC2} 6760 3440 0 0 0.2 0.2 {}
T {estimated wire loads} 0 4300 0 0 0.3 0.3 {}
C {capa.sym} 0 4400 0 0 {name=CW1 m=1 value=5f}
C {lab_pin.sym} 0 4370 0 0 {name=l232 lab=ckp}
C {lab_pin.sym} 0 4430 0 0 {name=l233 lab=vss}
C {capa.sym} 120 4400 0 0 {name=CW2 m=1 value=5f}
C {lab_pin.sym} 120 4370 0 0 {name=l234 lab=ckn}
C {lab_pin.sym} 120 4430 0 0 {name=l235 lab=vss}
C {capa.sym} 240 4400 0 0 {name=CW3 m=1 value=5f}
C {lab_pin.sym} 240 4370 0 0 {name=l236 lab=dkp}
C {lab_pin.sym} 240 4430 0 0 {name=l237 lab=vss}
C {capa.sym} 360 4400 0 0 {name=CW4 m=1 value=5f}
C {lab_pin.sym} 360 4370 0 0 {name=l238 lab=dkn}
C {lab_pin.sym} 360 4430 0 0 {name=l239 lab=vss}
C {capa.sym} 480 4400 0 0 {name=CW5 m=1 value=5f}
C {lab_pin.sym} 480 4370 0 0 {name=l240 lab=vck}
C {lab_pin.sym} 480 4430 0 0 {name=l241 lab=vss}
C {capa.sym} 600 4400 0 0 {name=CW6 m=1 value=10f}
C {lab_pin.sym} 600 4370 0 0 {name=l242 lab=vt}
C {lab_pin.sym} 600 4430 0 0 {name=l243 lab=vss}
C {capa.sym} 720 4400 0 0 {name=CW7 m=1 value=5f}
C {lab_pin.sym} 720 4370 0 0 {name=l244 lab=ta}
C {lab_pin.sym} 720 4430 0 0 {name=l245 lab=vss}
C {capa.sym} 840 4400 0 0 {name=CW8 m=1 value=5f}
C {lab_pin.sym} 840 4370 0 0 {name=l246 lab=tb}
C {lab_pin.sym} 840 4430 0 0 {name=l247 lab=vss}
C {capa.sym} 960 4400 0 0 {name=CW9 m=1 value=5f}
C {lab_pin.sym} 960 4370 0 0 {name=l248 lab=tc}
C {lab_pin.sym} 960 4430 0 0 {name=l249 lab=vss}
C {capa.sym} 1080 4400 0 0 {name=CW10 m=1 value=5f}
C {lab_pin.sym} 1080 4370 0 0 {name=l250 lab=td}
C {lab_pin.sym} 1080 4430 0 0 {name=l251 lab=vss}
C {capa.sym} 1200 4400 0 0 {name=CW11 m=1 value=3f}
C {lab_pin.sym} 1200 4370 0 0 {name=l252 lab=sa}
C {lab_pin.sym} 1200 4430 0 0 {name=l253 lab=vss}
C {capa.sym} 1320 4400 0 0 {name=CW12 m=1 value=3f}
C {lab_pin.sym} 1320 4370 0 0 {name=l254 lab=ha}
C {lab_pin.sym} 1320 4430 0 0 {name=l255 lab=vss}
C {capa.sym} 1440 4400 0 0 {name=CW13 m=1 value=3f}
C {lab_pin.sym} 1440 4370 0 0 {name=l256 lab=sb}
C {lab_pin.sym} 1440 4430 0 0 {name=l257 lab=vss}
C {capa.sym} 1560 4400 0 0 {name=CW14 m=1 value=3f}
C {lab_pin.sym} 1560 4370 0 0 {name=l258 lab=hb}
C {lab_pin.sym} 1560 4430 0 0 {name=l259 lab=vss}
C {capa.sym} 1680 4400 0 0 {name=CW15 m=1 value=3f}
C {lab_pin.sym} 1680 4370 0 0 {name=l260 lab=sc}
C {lab_pin.sym} 1680 4430 0 0 {name=l261 lab=vss}
C {capa.sym} 1800 4400 0 0 {name=CW16 m=1 value=3f}
C {lab_pin.sym} 1800 4370 0 0 {name=l262 lab=hc}
C {lab_pin.sym} 1800 4430 0 0 {name=l263 lab=vss}
C {capa.sym} 1920 4400 0 0 {name=CW17 m=1 value=3f}
C {lab_pin.sym} 1920 4370 0 0 {name=l264 lab=sd}
C {lab_pin.sym} 1920 4430 0 0 {name=l265 lab=vss}
C {capa.sym} 2040 4400 0 0 {name=CW18 m=1 value=3f}
C {lab_pin.sym} 2040 4370 0 0 {name=l266 lab=hd}
C {lab_pin.sym} 2040 4430 0 0 {name=l267 lab=vss}
C {capa.sym} 2160 4400 0 0 {name=CW19 m=1 value=10f}
C {lab_pin.sym} 2160 4370 0 0 {name=l268 lab=mp}
C {lab_pin.sym} 2160 4430 0 0 {name=l269 lab=vss}
C {capa.sym} 2280 4400 0 0 {name=CW20 m=1 value=10f}
C {lab_pin.sym} 2280 4370 0 0 {name=l270 lab=mn}
C {lab_pin.sym} 2280 4430 0 0 {name=l271 lab=vss}
C {capa.sym} 2400 4400 0 0 {name=CW21 m=1 value=10f}
C {lab_pin.sym} 2400 4370 0 0 {name=l272 lab=d2p}
C {lab_pin.sym} 2400 4430 0 0 {name=l273 lab=vss}
C {capa.sym} 2520 4400 0 0 {name=CW22 m=1 value=10f}
C {lab_pin.sym} 2520 4370 0 0 {name=l274 lab=d2n}
C {lab_pin.sym} 2520 4430 0 0 {name=l275 lab=vss}
C {capa.sym} 2640 4400 0 0 {name=CW23 m=1 value=2f}
C {lab_pin.sym} 2640 4370 0 0 {name=l276 lab=vx}
C {lab_pin.sym} 2640 4430 0 0 {name=l277 lab=vss}
C {capa.sym} 2760 4400 0 0 {name=CW24 m=1 value=3f}
C {lab_pin.sym} 2760 4370 0 0 {name=l278 lab=cp}
C {lab_pin.sym} 2760 4430 0 0 {name=l279 lab=vss}
C {capa.sym} 2880 4400 0 0 {name=CW25 m=1 value=3f}
C {lab_pin.sym} 2880 4370 0 0 {name=l280 lab=cn}
C {lab_pin.sym} 2880 4430 0 0 {name=l281 lab=vss}
C {capa.sym} 3000 4400 0 0 {name=CW26 m=1 value=3f}
C {lab_pin.sym} 3000 4370 0 0 {name=l282 lab=cpo}
C {lab_pin.sym} 3000 4430 0 0 {name=l283 lab=vss}
C {capa.sym} 3120 4400 0 0 {name=CW27 m=1 value=3f}
C {lab_pin.sym} 3120 4370 0 0 {name=l284 lab=cno}
C {lab_pin.sym} 3120 4430 0 0 {name=l285 lab=vss}
C {capa.sym} 3240 4400 0 0 {name=CW28 m=1 value=2f}
C {lab_pin.sym} 3240 4370 0 0 {name=l286 lab=cs1}
C {lab_pin.sym} 3240 4430 0 0 {name=l287 lab=vss}
C {capa.sym} 3360 4400 0 0 {name=CW29 m=1 value=2f}
C {lab_pin.sym} 3360 4370 0 0 {name=l288 lab=cs2}
C {lab_pin.sym} 3360 4430 0 0 {name=l289 lab=vss}
C {capa.sym} 3480 4400 0 0 {name=CW30 m=1 value=2f}
C {lab_pin.sym} 3480 4370 0 0 {name=l290 lab=cs3}
C {lab_pin.sym} 3480 4430 0 0 {name=l291 lab=vss}
C {capa.sym} 3600 4400 0 0 {name=CW31 m=1 value=2f}
C {lab_pin.sym} 3600 4370 0 0 {name=l292 lab=cs4}
C {lab_pin.sym} 3600 4430 0 0 {name=l293 lab=vss}
C {capa.sym} 3720 4400 0 0 {name=CW32 m=1 value=2f}
C {lab_pin.sym} 3720 4370 0 0 {name=l294 lab=cs5}
C {lab_pin.sym} 3720 4430 0 0 {name=l295 lab=vss}
C {capa.sym} 3840 4400 0 0 {name=CW33 m=1 value=2f}
C {lab_pin.sym} 3840 4370 0 0 {name=l296 lab=cs6}
C {lab_pin.sym} 3840 4430 0 0 {name=l297 lab=vss}
C {capa.sym} 3960 4400 0 0 {name=CW34 m=1 value=10f}
C {lab_pin.sym} 3960 4370 0 0 {name=l298 lab=d2s}
C {lab_pin.sym} 3960 4430 0 0 {name=l299 lab=vss}
