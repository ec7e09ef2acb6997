v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sq_bias: constant-gm reference with start-up} -400 -500 0 0 0.4 0.4 {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -420 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -400 0 0 {name=p3 lab=vbn}
C {opin.sym} -400 -380 0 0 {name=p4 lab=vbp}
T {beta multiplier, 25 uA a branch} 0 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MP1 L=2 W=48 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {diode, long for supply rejection} 140 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 130 0 0 {name=l1 lab=pg}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 120 70 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 100 0 0 {name=MP2 L=2 W=48 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {mirror into MN1} 540 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 130 0 0 {name=l5 lab=ng}
C {lab_pin.sym} 480 100 0 0 {name=l6 lab=pg}
C {lab_pin.sym} 520 70 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 520 100 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MN1 L=4 W=32 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {diode, moderate inversion} 840 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 70 0 0 {name=l9 lab=ng}
C {lab_pin.sym} 780 100 0 0 {name=l10 lab=ng}
C {lab_pin.sym} 820 130 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 100 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 100 0 0 {name=MN2 L=4 W=32 nf=4 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {four units, K = 4} 1180 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 70 0 0 {name=l13 lab=nc}
C {lab_pin.sym} 1120 100 0 0 {name=l14 lab=ng}
C {lab_pin.sym} 1160 130 0 0 {name=l15 lab=rs}
C {lab_pin.sym} 1160 100 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 100 0 0 {name=MN5 L=1 W=32 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {cascode, holds MN2 drain near 0.2 V} 1480 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 70 0 0 {name=l17 lab=pg}
C {lab_pin.sym} 1420 100 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 1460 130 0 0 {name=l19 lab=nc}
C {lab_pin.sym} 1460 100 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1860 100 0 0 {name=R1 W=1 L=7.3 model=res_high_po spiceprefix=X mult=1}
T {sets 25 uA with the K = 4 pair} 1880 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1860 130 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1860 70 0 0 {name=l22 lab=rs}
C {lab_pin.sym} 1840 100 0 0 {name=l23 lab=vss}
T {outputs, 50 uA each} 0 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 600 0 0 {name=MP3 L=2 W=48 nf=8 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {two MP1 units} 140 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 630 0 0 {name=l24 lab=vbn}
C {lab_pin.sym} 80 600 0 0 {name=l25 lab=pg}
C {lab_pin.sym} 120 570 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 120 600 0 0 {name=l27 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MN4 L=1 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {exactly the vbn unit} 440 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 570 0 0 {name=l28 lab=vbn}
C {lab_pin.sym} 380 600 0 0 {name=l29 lab=vbn}
C {lab_pin.sym} 420 630 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 600 0 0 {name=MP4 L=1 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {exactly the vbp unit} 740 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 630 0 0 {name=l32 lab=vbp}
C {lab_pin.sym} 680 600 0 0 {name=l33 lab=vbp}
C {lab_pin.sym} 720 570 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 720 600 0 0 {name=l35 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MN3 L=4 W=32 nf=4 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {two MN1 units, no room for a cascode under vbp} 1040 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 570 0 0 {name=l36 lab=vbp}
C {lab_pin.sym} 980 600 0 0 {name=l37 lab=ng}
C {lab_pin.sym} 1020 630 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1020 600 0 0 {name=l39 lab=vss}
T {start-up} 0 960 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1100 0 0 {name=MS1 L=15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {weak pull-up, about 1 uA; W = 0.5 um off the bin that the model check rejects at ss, L = 15 um as 20 um lost the DC sweep at ff_cold} 140 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 1130 0 0 {name=l40 lab=su}
C {lab_pin.sym} 80 1100 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 120 1070 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 120 1100 0 0 {name=l43 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 1100 0 0 {name=MS2 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clears su once ng rises} 460 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 1070 0 0 {name=l44 lab=su}
C {lab_pin.sym} 400 1100 0 0 {name=l45 lab=ng}
C {lab_pin.sym} 440 1130 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 440 1100 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 740 1100 0 0 {name=MS3 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {kick from pg into ng while su is high} 780 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 1070 0 0 {name=l48 lab=pg}
C {lab_pin.sym} 720 1100 0 0 {name=l49 lab=su}
C {lab_pin.sym} 760 1130 0 0 {name=l50 lab=ng}
C {lab_pin.sym} 760 1100 0 0 {name=l51 lab=vss}
T {decoupling} 0 1460 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1600 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {vbp to vdd, 1.8 pF} 120 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 1570 0 0 {name=l52 lab=vbp}
C {lab_pin.sym} 100 1630 0 0 {name=l53 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1600 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {vbn to vss, 1.8 pF} 420 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 1570 0 0 {name=l54 lab=vbn}
C {lab_pin.sym} 400 1630 0 0 {name=l55 lab=vss}
T {estimated wire loads} 0 1960 0 0 0.3 0.3 {}
C {capa.sym} 100 2100 0 0 {name=CW1 m=1 value=20f}
C {lab_pin.sym} 100 2070 0 0 {name=l56 lab=vbp}
C {lab_pin.sym} 100 2130 0 0 {name=l57 lab=vss}
C {capa.sym} 200 2100 0 0 {name=CW2 m=1 value=10f}
C {lab_pin.sym} 200 2070 0 0 {name=l58 lab=vbn}
C {lab_pin.sym} 200 2130 0 0 {name=l59 lab=vss}
C {capa.sym} 300 2100 0 0 {name=CW3 m=1 value=5f}
C {lab_pin.sym} 300 2070 0 0 {name=l60 lab=rs}
C {lab_pin.sym} 300 2130 0 0 {name=l61 lab=vss}
C {capa.sym} 400 2100 0 0 {name=CW4 m=1 value=5f}
C {lab_pin.sym} 400 2070 0 0 {name=l62 lab=su}
C {lab_pin.sym} 400 2130 0 0 {name=l63 lab=vss}
C {capa.sym} 500 2100 0 0 {name=CW5 m=1 value=5f}
C {lab_pin.sym} 500 2070 0 0 {name=l64 lab=pg}
C {lab_pin.sym} 500 2130 0 0 {name=l65 lab=vss}
C {capa.sym} 600 2100 0 0 {name=CW6 m=1 value=5f}
C {lab_pin.sym} 600 2070 0 0 {name=l66 lab=ng}
C {lab_pin.sym} 600 2130 0 0 {name=l67 lab=vss}
C {capa.sym} 700 2100 0 0 {name=CW7 m=1 value=5f}
C {lab_pin.sym} 700 2070 0 0 {name=l68 lab=nc}
C {lab_pin.sym} 700 2130 0 0 {name=l69 lab=vss}
