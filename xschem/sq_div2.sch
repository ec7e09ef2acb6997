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
T {50 uA mirror of vbp} 40 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MB2 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=vt}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=vt}
C {lab_pin.sym} 440 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=vss}
T {tail reference, 50 uA} 460 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MB3 L=1 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 30 0 0 {name=l9 lab=vck}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 860 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=vdd}
T {50 uA mirror of vbp} 880 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MB4 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=vck}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=vck}
C {lab_pin.sym} 1280 30 0 0 {name=l15 lab=vx}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=vss}
T {clock-device replica at its balance density} 1300 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 0 0 0 {name=RB1 W=0.35 L=7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 -30 0 0 {name=l17 lab=vx}
C {lab_pin.sym} 1680 30 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1660 0 0 0 {name=l19 lab=vss}
T {puts the tail nodes near 0.3 V} 1720 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=CB1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l20 lab=vck}
C {lab_pin.sym} 2100 30 0 0 {name=l21 lab=vss}
T {holds vck against clock feedthrough} 2140 -80 0 0 0.2 0.2 {}
T {clock coupling from core I} 0 550 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 700 0 0 {name=CI1 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 670 0 0 {name=l22 lab=ip}
C {lab_pin.sym} 0 730 0 0 {name=l23 lab=ckp}
T {AC coupling, about 60 fF} 40 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 700 0 0 {name=CI2 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l24 lab=in}
C {lab_pin.sym} 420 730 0 0 {name=l25 lab=ckn}
T {AC coupling, about 60 fF} 460 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 700 0 0 {name=RI1 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 670 0 0 {name=l26 lab=vck}
C {lab_pin.sym} 840 730 0 0 {name=l27 lab=ckp}
C {lab_pin.sym} 820 700 0 0 {name=l28 lab=vss}
T {gate bias feed, about 29 kohm} 880 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 700 0 0 {name=RI2 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 670 0 0 {name=l29 lab=vck}
C {lab_pin.sym} 1260 730 0 0 {name=l30 lab=ckn}
C {lab_pin.sym} 1240 700 0 0 {name=l31 lab=vss}
T {gate bias feed, about 29 kohm} 1300 620 0 0 0.2 0.2 {}
T {master latch, transparent while I is high} 0 1250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MA0 L=0.5 W=28 nf=14 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1370 0 0 {name=l32 lab=ta}
C {lab_pin.sym} -20 1400 0 0 {name=l33 lab=vt}
C {lab_pin.sym} 20 1430 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 20 1400 0 0 {name=l35 lab=vss}
T {tail, 350 uA, seven times MB2} 40 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1400 0 0 {name=MA1 L=0.15 W=7 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 1370 0 0 {name=l36 lab=sa}
C {lab_pin.sym} 400 1400 0 0 {name=l37 lab=ckp}
C {lab_pin.sym} 440 1430 0 0 {name=l38 lab=ta}
C {lab_pin.sym} 440 1400 0 0 {name=l39 lab=vss}
T {clock, steers the full tail} 460 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1400 0 0 {name=MA2 L=0.15 W=7 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 1370 0 0 {name=l40 lab=ha}
C {lab_pin.sym} 820 1400 0 0 {name=l41 lab=ckn}
C {lab_pin.sym} 860 1430 0 0 {name=l42 lab=ta}
C {lab_pin.sym} 860 1400 0 0 {name=l43 lab=vss}
T {clock, steers the full tail} 880 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1400 0 0 {name=MA3 L=0.15 W=5 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 1370 0 0 {name=l44 lab=mn}
C {lab_pin.sym} 1240 1400 0 0 {name=l45 lab=d2n}
C {lab_pin.sym} 1280 1430 0 0 {name=l46 lab=sa}
C {lab_pin.sym} 1280 1400 0 0 {name=l47 lab=vss}
T {sense pair, takes the inverted slave} 1300 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1400 0 0 {name=MA4 L=0.15 W=5 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 1370 0 0 {name=l48 lab=mp}
C {lab_pin.sym} 1660 1400 0 0 {name=l49 lab=d2p}
C {lab_pin.sym} 1700 1430 0 0 {name=l50 lab=sa}
C {lab_pin.sym} 1700 1400 0 0 {name=l51 lab=vss}
T {sense pair} 1720 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1400 0 0 {name=MA5 L=0.15 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 1370 0 0 {name=l52 lab=mn}
C {lab_pin.sym} 2080 1400 0 0 {name=l53 lab=mp}
C {lab_pin.sym} 2120 1430 0 0 {name=l54 lab=ha}
C {lab_pin.sym} 2120 1400 0 0 {name=l55 lab=vss}
T {hold pair, loop gain about 2.5} 2140 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1400 0 0 {name=MA6 L=0.15 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2540 1370 0 0 {name=l56 lab=mp}
C {lab_pin.sym} 2500 1400 0 0 {name=l57 lab=mn}
C {lab_pin.sym} 2540 1430 0 0 {name=l58 lab=ha}
C {lab_pin.sym} 2540 1400 0 0 {name=l59 lab=vss}
T {hold pair} 2560 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2940 1400 0 0 {name=RA1 W=1 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2940 1370 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 2940 1430 0 0 {name=l61 lab=mp}
C {lab_pin.sym} 2920 1400 0 0 {name=l62 lab=vss}
T {load, 300 mV swing} 2980 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3360 1400 0 0 {name=RA2 W=1 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3360 1370 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 3360 1430 0 0 {name=l64 lab=mn}
C {lab_pin.sym} 3340 1400 0 0 {name=l65 lab=vss}
T {load, 300 mV swing} 3400 1290 0 0 0.2 0.2 {}
T {slave latch, transparent while I is low} 0 1950 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=MS0 L=0.5 W=28 nf=14 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2070 0 0 {name=l66 lab=tb}
C {lab_pin.sym} -20 2100 0 0 {name=l67 lab=vt}
C {lab_pin.sym} 20 2130 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 20 2100 0 0 {name=l69 lab=vss}
T {tail, 350 uA, seven times MB2} 40 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2100 0 0 {name=MS1 L=0.15 W=7 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 2070 0 0 {name=l70 lab=sb}
C {lab_pin.sym} 400 2100 0 0 {name=l71 lab=ckn}
C {lab_pin.sym} 440 2130 0 0 {name=l72 lab=tb}
C {lab_pin.sym} 440 2100 0 0 {name=l73 lab=vss}
T {clock} 460 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2100 0 0 {name=MS2 L=0.15 W=7 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 2070 0 0 {name=l74 lab=hb}
C {lab_pin.sym} 820 2100 0 0 {name=l75 lab=ckp}
C {lab_pin.sym} 860 2130 0 0 {name=l76 lab=tb}
C {lab_pin.sym} 860 2100 0 0 {name=l77 lab=vss}
T {clock} 880 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2100 0 0 {name=MS3 L=0.15 W=5 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 2070 0 0 {name=l78 lab=d2n}
C {lab_pin.sym} 1240 2100 0 0 {name=l79 lab=mp}
C {lab_pin.sym} 1280 2130 0 0 {name=l80 lab=sb}
C {lab_pin.sym} 1280 2100 0 0 {name=l81 lab=vss}
T {sense pair} 1300 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2100 0 0 {name=MS4 L=0.15 W=5 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 2070 0 0 {name=l82 lab=d2p}
C {lab_pin.sym} 1660 2100 0 0 {name=l83 lab=mn}
C {lab_pin.sym} 1700 2130 0 0 {name=l84 lab=sb}
C {lab_pin.sym} 1700 2100 0 0 {name=l85 lab=vss}
T {sense pair} 1720 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2100 0 0 {name=MS5 L=0.15 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 2070 0 0 {name=l86 lab=d2n}
C {lab_pin.sym} 2080 2100 0 0 {name=l87 lab=d2p}
C {lab_pin.sym} 2120 2130 0 0 {name=l88 lab=hb}
C {lab_pin.sym} 2120 2100 0 0 {name=l89 lab=vss}
T {hold pair} 2140 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 2100 0 0 {name=MS6 L=0.15 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2540 2070 0 0 {name=l90 lab=d2p}
C {lab_pin.sym} 2500 2100 0 0 {name=l91 lab=d2n}
C {lab_pin.sym} 2540 2130 0 0 {name=l92 lab=hb}
C {lab_pin.sym} 2540 2100 0 0 {name=l93 lab=vss}
T {hold pair} 2560 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2940 2100 0 0 {name=RS1 W=1 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2940 2070 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 2940 2130 0 0 {name=l95 lab=d2p}
C {lab_pin.sym} 2920 2100 0 0 {name=l96 lab=vss}
T {load} 2980 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3360 2100 0 0 {name=RS2 W=1 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3360 2070 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 3360 2130 0 0 {name=l98 lab=d2n}
C {lab_pin.sym} 3340 2100 0 0 {name=l99 lab=vss}
T {load} 3400 1990 0 0 0.2 0.2 {}
T {dummy load on core Q, same coupling and clock devices, drains idle} 0 2650 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2800 0 0 {name=CQ1 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2770 0 0 {name=l100 lab=qp}
C {lab_pin.sym} 0 2830 0 0 {name=l101 lab=dkp}
T {as CI1} 40 2690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 2800 0 0 {name=CQ2 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 2770 0 0 {name=l102 lab=qn}
C {lab_pin.sym} 420 2830 0 0 {name=l103 lab=dkn}
T {as CI2} 460 2720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 2800 0 0 {name=RQ1 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 2770 0 0 {name=l104 lab=vck}
C {lab_pin.sym} 840 2830 0 0 {name=l105 lab=dkp}
C {lab_pin.sym} 820 2800 0 0 {name=l106 lab=vss}
T {as RI1} 880 2690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 2800 0 0 {name=RQ2 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 2770 0 0 {name=l107 lab=vck}
C {lab_pin.sym} 1260 2830 0 0 {name=l108 lab=dkn}
C {lab_pin.sym} 1240 2800 0 0 {name=l109 lab=vss}
T {as RI2} 1300 2720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2800 0 0 {name=MD0 L=0.5 W=28 nf=14 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 2770 0 0 {name=l110 lab=tc}
C {lab_pin.sym} 1660 2800 0 0 {name=l111 lab=vt}
C {lab_pin.sym} 1700 2830 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 1700 2800 0 0 {name=l113 lab=vss}
T {as MA0} 1720 2690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2800 0 0 {name=MD1 L=0.15 W=7 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 2770 0 0 {name=l114 lab=sc}
C {lab_pin.sym} 2080 2800 0 0 {name=l115 lab=dkp}
C {lab_pin.sym} 2120 2830 0 0 {name=l116 lab=tc}
C {lab_pin.sym} 2120 2800 0 0 {name=l117 lab=vss}
T {as MA1} 2140 2720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 2800 0 0 {name=MD2 L=0.15 W=7 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2540 2770 0 0 {name=l118 lab=hc}
C {lab_pin.sym} 2500 2800 0 0 {name=l119 lab=dkn}
C {lab_pin.sym} 2540 2830 0 0 {name=l120 lab=tc}
C {lab_pin.sym} 2540 2800 0 0 {name=l121 lab=vss}
T {as MA2} 2560 2690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 2800 0 0 {name=MD3 L=0.15 W=5 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2960 2770 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 2920 2800 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 2960 2830 0 0 {name=l124 lab=sc}
C {lab_pin.sym} 2960 2800 0 0 {name=l125 lab=vss}
T {holds the clock drain near its level in a latch} 2980 2720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 2800 0 0 {name=MD4 L=0.15 W=5 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3380 2770 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 3340 2800 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 3380 2830 0 0 {name=l128 lab=hc}
C {lab_pin.sym} 3380 2800 0 0 {name=l129 lab=vss}
T {as MD3} 3400 2690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3780 2800 0 0 {name=MD5 L=0.5 W=28 nf=14 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3800 2770 0 0 {name=l130 lab=td}
C {lab_pin.sym} 3760 2800 0 0 {name=l131 lab=vt}
C {lab_pin.sym} 3800 2830 0 0 {name=l132 lab=vss}
C {lab_pin.sym} 3800 2800 0 0 {name=l133 lab=vss}
T {as MS0} 3820 2720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 2800 0 0 {name=MD6 L=0.15 W=7 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 2770 0 0 {name=l134 lab=sd}
C {lab_pin.sym} 4180 2800 0 0 {name=l135 lab=dkn}
C {lab_pin.sym} 4220 2830 0 0 {name=l136 lab=td}
C {lab_pin.sym} 4220 2800 0 0 {name=l137 lab=vss}
T {as MS1} 4240 2690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4620 2800 0 0 {name=MD7 L=0.15 W=7 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4640 2770 0 0 {name=l138 lab=hd}
C {lab_pin.sym} 4600 2800 0 0 {name=l139 lab=dkp}
C {lab_pin.sym} 4640 2830 0 0 {name=l140 lab=td}
C {lab_pin.sym} 4640 2800 0 0 {name=l141 lab=vss}
T {as MS2} 4660 2720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5040 2800 0 0 {name=MD8 L=0.15 W=5 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5060 2770 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} 5020 2800 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 5060 2830 0 0 {name=l144 lab=sd}
C {lab_pin.sym} 5060 2800 0 0 {name=l145 lab=vss}
T {as MD3} 5080 2690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5460 2800 0 0 {name=MD9 L=0.15 W=5 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5480 2770 0 0 {name=l146 lab=vdd}
C {lab_pin.sym} 5440 2800 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 5480 2830 0 0 {name=l148 lab=hd}
C {lab_pin.sym} 5480 2800 0 0 {name=l149 lab=vss}
T {as MD3} 5500 2720 0 0 0.2 0.2 {}
T {state copy to CMOS, delayed like the Johnson bits of sq_div10} 0 3350 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3500 0 0 {name=CC1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 3470 0 0 {name=l150 lab=d2p}
C {lab_pin.sym} 0 3530 0 0 {name=l151 lab=cp}
T {AC coupling into a self-biased inverter} 40 3390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 3500 0 0 {name=RC1 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 3470 0 0 {name=l152 lab=cp}
C {lab_pin.sym} 420 3530 0 0 {name=l153 lab=cpo}
C {lab_pin.sym} 400 3500 0 0 {name=l154 lab=vss}
T {feedback bias, about 55 kohm} 460 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 3500 0 0 {name=MC1 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 3530 0 0 {name=l155 lab=cpo}
C {lab_pin.sym} 820 3500 0 0 {name=l156 lab=cp}
C {lab_pin.sym} 860 3470 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 860 3500 0 0 {name=l158 lab=vdd}
T {self-biased inverter, sits at its threshold} 880 3390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 3500 0 0 {name=MC2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 3470 0 0 {name=l159 lab=cpo}
C {lab_pin.sym} 1240 3500 0 0 {name=l160 lab=cp}
C {lab_pin.sym} 1280 3530 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 1280 3500 0 0 {name=l162 lab=vss}
T {a third of the p, pfet threshold near 1 V} 1300 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 3500 0 0 {name=MC3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 3530 0 0 {name=l163 lab=cs1}
C {lab_pin.sym} 1660 3500 0 0 {name=l164 lab=cpo}
C {lab_pin.sym} 1700 3470 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 1700 3500 0 0 {name=l166 lab=vdd}
T {delay chain, matches the Johnson path of sq_div10} 1720 3390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3500 0 0 {name=MC4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 3470 0 0 {name=l167 lab=cs1}
C {lab_pin.sym} 2080 3500 0 0 {name=l168 lab=cpo}
C {lab_pin.sym} 2120 3530 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 2120 3500 0 0 {name=l170 lab=vss}
T {minimum} 2140 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 3500 0 0 {name=MC5 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2540 3530 0 0 {name=l171 lab=cs2}
C {lab_pin.sym} 2500 3500 0 0 {name=l172 lab=cs1}
C {lab_pin.sym} 2540 3470 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 2540 3500 0 0 {name=l174 lab=vdd}
T {delay stage} 2560 3390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 3500 0 0 {name=MC6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2960 3470 0 0 {name=l175 lab=cs2}
C {lab_pin.sym} 2920 3500 0 0 {name=l176 lab=cs1}
C {lab_pin.sym} 2960 3530 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 2960 3500 0 0 {name=l178 lab=vss}
T {minimum} 2980 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3360 3500 0 0 {name=MC7 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3380 3530 0 0 {name=l179 lab=cs3}
C {lab_pin.sym} 3340 3500 0 0 {name=l180 lab=cs2}
C {lab_pin.sym} 3380 3470 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 3380 3500 0 0 {name=l182 lab=vdd}
T {delay stage} 3400 3390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3780 3500 0 0 {name=MC8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3800 3470 0 0 {name=l183 lab=cs3}
C {lab_pin.sym} 3760 3500 0 0 {name=l184 lab=cs2}
C {lab_pin.sym} 3800 3530 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 3800 3500 0 0 {name=l186 lab=vss}
T {minimum} 3820 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 3500 0 0 {name=MC9 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 3530 0 0 {name=l187 lab=cs4}
C {lab_pin.sym} 4180 3500 0 0 {name=l188 lab=cs3}
C {lab_pin.sym} 4220 3470 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 4220 3500 0 0 {name=l190 lab=vdd}
T {delay stage} 4240 3390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4620 3500 0 0 {name=MC10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4640 3470 0 0 {name=l191 lab=cs4}
C {lab_pin.sym} 4600 3500 0 0 {name=l192 lab=cs3}
C {lab_pin.sym} 4640 3530 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 4640 3500 0 0 {name=l194 lab=vss}
T {minimum} 4660 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5040 3500 0 0 {name=MC15 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5060 3530 0 0 {name=l195 lab=cs5}
C {lab_pin.sym} 5020 3500 0 0 {name=l196 lab=cs4}
C {lab_pin.sym} 5060 3470 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 5060 3500 0 0 {name=l198 lab=vdd}
T {delay stage} 5080 3390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5460 3500 0 0 {name=MC16 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5480 3470 0 0 {name=l199 lab=cs5}
C {lab_pin.sym} 5440 3500 0 0 {name=l200 lab=cs4}
C {lab_pin.sym} 5480 3530 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 5480 3500 0 0 {name=l202 lab=vss}
T {minimum} 5500 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5880 3500 0 0 {name=MC17 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5900 3530 0 0 {name=l203 lab=cs6}
C {lab_pin.sym} 5860 3500 0 0 {name=l204 lab=cs5}
C {lab_pin.sym} 5900 3470 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 5900 3500 0 0 {name=l206 lab=vdd}
T {delay stage} 5920 3390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 3500 0 0 {name=MC18 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6320 3470 0 0 {name=l207 lab=cs6}
C {lab_pin.sym} 6280 3500 0 0 {name=l208 lab=cs5}
C {lab_pin.sym} 6320 3530 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 6320 3500 0 0 {name=l210 lab=vss}
T {minimum} 6340 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6720 3500 0 0 {name=MC11 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6740 3530 0 0 {name=l211 lab=d2s}
C {lab_pin.sym} 6700 3500 0 0 {name=l212 lab=cs6}
C {lab_pin.sym} 6740 3470 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 6740 3500 0 0 {name=l214 lab=vdd}
T {output inverter} 6760 3390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7140 3500 0 0 {name=MC12 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 7160 3470 0 0 {name=l215 lab=d2s}
C {lab_pin.sym} 7120 3500 0 0 {name=l216 lab=cs6}
C {lab_pin.sym} 7160 3530 0 0 {name=l217 lab=vss}
C {lab_pin.sym} 7160 3500 0 0 {name=l218 lab=vss}
T {half the p} 7180 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7560 3500 0 0 {name=CC2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 7560 3470 0 0 {name=l219 lab=d2n}
C {lab_pin.sym} 7560 3530 0 0 {name=l220 lab=cn}
T {same load on d2n} 7600 3390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 7980 3500 0 0 {name=RC2 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 7980 3470 0 0 {name=l221 lab=cn}
C {lab_pin.sym} 7980 3530 0 0 {name=l222 lab=cno}
C {lab_pin.sym} 7960 3500 0 0 {name=l223 lab=vss}
T {as RC1} 8020 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8400 3500 0 0 {name=MC13 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 8420 3530 0 0 {name=l224 lab=cno}
C {lab_pin.sym} 8380 3500 0 0 {name=l225 lab=cn}
C {lab_pin.sym} 8420 3470 0 0 {name=l226 lab=vdd}
C {lab_pin.sym} 8420 3500 0 0 {name=l227 lab=vdd}
T {as MC1} 8440 3390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8820 3500 0 0 {name=MC14 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 8840 3470 0 0 {name=l228 lab=cno}
C {lab_pin.sym} 8800 3500 0 0 {name=l229 lab=cn}
C {lab_pin.sym} 8840 3530 0 0 {name=l230 lab=vss}
C {lab_pin.sym} 8840 3500 0 0 {name=l231 lab=vss}
T {as MC2} 8860 3420 0 0 0.2 0.2 {}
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
