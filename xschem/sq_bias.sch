v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sq_bias: constant-gm reference with start-up} -400 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -340 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -320 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -300 0 0 {name=p3 lab=vbn}
C {opin.sym} -400 -280 0 0 {name=p4 lab=vbp}
T {beta multiplier, 25 uA a branch} 0 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP1 L=2 W=48 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {diode, long for supply rejection} 40 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -170 0 0 {name=l1 lab=pg}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MP2 L=2 W=48 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {mirror into MN1} 340 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -170 0 0 {name=l5 lab=ng}
C {lab_pin.sym} 280 -200 0 0 {name=l6 lab=pg}
C {lab_pin.sym} 320 -230 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 320 -200 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MN1 L=4 W=32 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {diode, moderate inversion} 340 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 70 0 0 {name=l9 lab=ng}
C {lab_pin.sym} 280 100 0 0 {name=l10 lab=ng}
C {lab_pin.sym} 320 130 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 320 100 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN2 L=4 W=32 nf=4 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {four units, K = 4} 40 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 70 0 0 {name=l13 lab=nc}
C {lab_pin.sym} -20 100 0 0 {name=l14 lab=ng}
C {lab_pin.sym} 20 130 0 0 {name=l15 lab=rs}
C {lab_pin.sym} 20 100 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 100 0 0 {name=MN5 L=1 W=32 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {cascode, holds MN2 drain at 0.25 V} -260 90 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 70 0 0 {name=l17 lab=pg}
C {lab_pin.sym} -320 100 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} -280 130 0 0 {name=l19 lab=nc}
C {lab_pin.sym} -280 100 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=R1 W=1 L=7.3 model=res_high_po spiceprefix=X mult=1}
T {sets 25 uA, gm of MN1 = 1/R} 20 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 270 0 0 {name=l21 lab=rs}
C {lab_pin.sym} 0 330 0 0 {name=l22 lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l23 lab=vss}
T {outputs, 50 uA each} 0 450 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP3 L=2 W=48 nf=8 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {two MP1 units} 40 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 630 0 0 {name=l24 lab=vbn}
C {lab_pin.sym} -20 600 0 0 {name=l25 lab=pg}
C {lab_pin.sym} 20 570 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l27 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MN4 L=1 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {exactly the vbn unit} 40 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 870 0 0 {name=l28 lab=vbn}
C {lab_pin.sym} -20 900 0 0 {name=l29 lab=vbn}
C {lab_pin.sym} 20 930 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MP4 L=1 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {exactly the vbp unit} 340 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 630 0 0 {name=l32 lab=vbp}
C {lab_pin.sym} 280 600 0 0 {name=l33 lab=vbp}
C {lab_pin.sym} 320 570 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 320 600 0 0 {name=l35 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=MN3 L=4 W=32 nf=4 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {two MN1 units, no room for a cascode under vbp} 340 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 870 0 0 {name=l36 lab=vbp}
C {lab_pin.sym} 280 900 0 0 {name=l37 lab=ng}
C {lab_pin.sym} 320 930 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 320 900 0 0 {name=l39 lab=vss}
T {start-up} 700 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=MS1 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {weak pull-up, under 1 uA} 740 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -170 0 0 {name=l40 lab=su}
C {lab_pin.sym} 680 -200 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 720 -230 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 720 -200 0 0 {name=l43 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MS2 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clears su once ng rises} 740 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 70 0 0 {name=l44 lab=su}
C {lab_pin.sym} 680 100 0 0 {name=l45 lab=ng}
C {lab_pin.sym} 720 130 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 720 100 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -50 0 0 {name=MS3 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {kick from pg into ng while su is high} 1040 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -80 0 0 {name=l48 lab=pg}
C {lab_pin.sym} 980 -50 0 0 {name=l49 lab=su}
C {lab_pin.sym} 1020 -20 0 0 {name=l50 lab=ng}
C {lab_pin.sym} 1020 -50 0 0 {name=l51 lab=vss}
T {decoupling} 1300 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -200 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {vbp to vdd, 1.8 pF} 1320 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 -230 0 0 {name=l52 lab=vbp}
C {lab_pin.sym} 1300 -170 0 0 {name=l53 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 100 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {vbn to vss, 1.8 pF} 1320 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 70 0 0 {name=l54 lab=vbn}
C {lab_pin.sym} 1300 130 0 0 {name=l55 lab=vss}
T {estimated wire loads} 1600 -320 0 0 0.3 0.3 {}
C {capa.sym} 1600 -200 0 0 {name=CW1 m=1 value=20f}
C {lab_pin.sym} 1600 -230 0 0 {name=l56 lab=vbp}
C {lab_pin.sym} 1600 -170 0 0 {name=l57 lab=vss}
C {capa.sym} 1700 -200 0 0 {name=CW2 m=1 value=10f}
C {lab_pin.sym} 1700 -230 0 0 {name=l58 lab=vbn}
C {lab_pin.sym} 1700 -170 0 0 {name=l59 lab=vss}
C {capa.sym} 1800 -200 0 0 {name=CW3 m=1 value=5f}
C {lab_pin.sym} 1800 -230 0 0 {name=l60 lab=rs}
C {lab_pin.sym} 1800 -170 0 0 {name=l61 lab=vss}
C {capa.sym} 1900 -200 0 0 {name=CW4 m=1 value=5f}
C {lab_pin.sym} 1900 -230 0 0 {name=l62 lab=su}
C {lab_pin.sym} 1900 -170 0 0 {name=l63 lab=vss}
C {capa.sym} 2000 -200 0 0 {name=CW5 m=1 value=5f}
C {lab_pin.sym} 2000 -230 0 0 {name=l64 lab=pg}
C {lab_pin.sym} 2000 -170 0 0 {name=l65 lab=vss}
C {capa.sym} 2100 -200 0 0 {name=CW6 m=1 value=5f}
C {lab_pin.sym} 2100 -230 0 0 {name=l66 lab=ng}
C {lab_pin.sym} 2100 -170 0 0 {name=l67 lab=vss}
C {capa.sym} 2200 -200 0 0 {name=CW7 m=1 value=5f}
C {lab_pin.sym} 2200 -230 0 0 {name=l68 lab=nc}
C {lab_pin.sym} 2200 -170 0 0 {name=l69 lab=vss}
