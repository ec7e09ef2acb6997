v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sq_outbuf: two-stage limiting CML buffer of the 2 f0 tail signal} -400 -500 0 0 0.4 0.4 {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -420 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -400 0 0 {name=p3 lab=vbp}
C {ipin.sym} -400 -380 0 0 {name=p4 lab=ti}
C {ipin.sym} -400 -360 0 0 {name=p5 lab=tq}
C {opin.sym} -400 -340 0 0 {name=p6 lab=out_p}
C {opin.sym} -400 -320 0 0 {name=p7 lab=out_n}
T {first stage, gain into the limiter} 0 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_generic_po.sym} 100 100 0 0 {name=R1 W=2 L=16.2 model=res_generic_po spiceprefix=X mult=1}
T {load, 400 ohm, a_n at 1.48 V feeds the second stage directly} 120 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 130 0 0 {name=l1 lab=a_n}
C {lab_pin.sym} 100 70 0 0 {name=l2 lab=vdd}
C {sky130_fd_pr/res_generic_po.sym} 560 100 0 0 {name=R2 W=2 L=16.2 model=res_generic_po spiceprefix=X mult=1}
T {load, equal to R1} 580 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 130 0 0 {name=l3 lab=a_p}
C {lab_pin.sym} 560 70 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 860 100 0 0 {name=M1 L=0.15 W=20 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {input pair, 0.8 mA a side, a light load on the tail} 900 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 70 0 0 {name=l5 lab=a_n}
C {lab_pin.sym} 840 100 0 0 {name=l6 lab=gate_p}
C {lab_pin.sym} 880 130 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 880 100 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1420 100 0 0 {name=M2 L=0.15 W=20 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {input pair, equal to M1} 1460 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1440 70 0 0 {name=l9 lab=a_p}
C {lab_pin.sym} 1400 100 0 0 {name=l10 lab=gate_n}
C {lab_pin.sym} 1440 130 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 1440 100 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1740 100 0 0 {name=M3 L=0.5 W=64 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {tail, 16 fingers of M4, 1.6 mA} 1780 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1760 70 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 1720 100 0 0 {name=l14 lab=mirror}
C {lab_pin.sym} 1760 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1760 100 0 0 {name=l16 lab=vss}
T {second stage, limiter into the injection-stage load} 0 210 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_generic_po.sym} 100 350 0 0 {name=R7 W=2 L=4.5 model=res_generic_po spiceprefix=X mult=1}
T {load, about 110 ohm: the output is the tail current times the load} 120 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 380 0 0 {name=l59 lab=out_n}
C {lab_pin.sym} 100 320 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/res_generic_po.sym} 560 350 0 0 {name=R8 W=2 L=4.5 model=res_generic_po spiceprefix=X mult=1}
T {load, equal to R7} 580 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 380 0 0 {name=l61 lab=out_p}
C {lab_pin.sym} 560 320 0 0 {name=l62 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 860 350 0 0 {name=M7 L=0.15 W=40 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {limiting pair, steers its whole tail on the first stage's swing} 900 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 320 0 0 {name=l63 lab=out_n}
C {lab_pin.sym} 840 350 0 0 {name=l64 lab=a_p}
C {lab_pin.sym} 880 380 0 0 {name=l65 lab=tail2}
C {lab_pin.sym} 880 350 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1420 350 0 0 {name=M8 L=0.15 W=40 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {limiting pair, equal to M7} 1460 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1440 320 0 0 {name=l67 lab=out_p}
C {lab_pin.sym} 1400 350 0 0 {name=l68 lab=a_n}
C {lab_pin.sym} 1440 380 0 0 {name=l69 lab=tail2}
C {lab_pin.sym} 1440 350 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1740 350 0 0 {name=M9 L=0.5 W=104 nf=26 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {tail, 26 fingers of M4, 2.6 mA} 1780 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1760 320 0 0 {name=l71 lab=tail2}
C {lab_pin.sym} 1720 350 0 0 {name=l72 lab=mirror}
C {lab_pin.sym} 1760 380 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 1760 350 0 0 {name=l74 lab=vss}
T {input coupling and gate feeds} 0 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 600 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {AC coupling from ti, 200 fF, several times the gate} 120 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 570 0 0 {name=l17 lab=ti}
C {lab_pin.sym} 100 630 0 0 {name=l18 lab=gate_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 600 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {AC coupling from tq, equal to C1} 680 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 570 0 0 {name=l19 lab=tq}
C {lab_pin.sym} 660 630 0 0 {name=l20 lab=gate_n}
C {sky130_fd_pr/res_high_po.sym} 1060 600 0 0 {name=R3 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
T {gate bias feed, 21 kohm, corner near 35 MHz with C1} 1080 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 630 0 0 {name=l21 lab=gate_p}
C {lab_pin.sym} 1060 570 0 0 {name=l22 lab=gate_bias}
C {lab_pin.sym} 1040 600 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1620 600 0 0 {name=R4 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
T {gate bias feed, equal to R3} 1640 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 630 0 0 {name=l24 lab=gate_n}
C {lab_pin.sym} 1620 570 0 0 {name=l25 lab=gate_bias}
C {lab_pin.sym} 1600 600 0 0 {name=l26 lab=vss}
T {tail mirror and gate bias} 0 960 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1100 0 0 {name=M6 L=1 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {two bias units from vbp, 100 uA} 140 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 1130 0 0 {name=l27 lab=mirror}
C {lab_pin.sym} 80 1100 0 0 {name=l28 lab=vbp}
C {lab_pin.sym} 120 1070 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 120 1100 0 0 {name=l30 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 1100 0 0 {name=M4 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {mirror diode, one finger of M3} 520 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 1070 0 0 {name=l31 lab=mirror}
C {lab_pin.sym} 460 1100 0 0 {name=l32 lab=mirror}
C {lab_pin.sym} 500 1130 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 500 1100 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 860 1100 0 0 {name=R5 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
T {gate bias divider top, 15 kohm} 880 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 1130 0 0 {name=l35 lab=gate_bias}
C {lab_pin.sym} 860 1070 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 840 1100 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1240 1100 0 0 {name=R6 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
T {gate bias divider bottom, 83 kohm, 1.52 V keeps a 400 mV input under 1.95 V} 1260 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 1240 1130 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1240 1070 0 0 {name=l39 lab=gate_bias}
C {lab_pin.sym} 1220 1100 0 0 {name=l40 lab=vss}
T {estimated wire loads} 0 1460 0 0 0.3 0.3 {}
C {capa.sym} 100 1600 0 0 {name=CW1 m=1 value=10f}
C {lab_pin.sym} 100 1570 0 0 {name=l41 lab=out_p}
C {lab_pin.sym} 100 1630 0 0 {name=l42 lab=vss}
C {capa.sym} 200 1600 0 0 {name=CW2 m=1 value=10f}
C {lab_pin.sym} 200 1570 0 0 {name=l43 lab=out_n}
C {lab_pin.sym} 200 1630 0 0 {name=l44 lab=vss}
C {capa.sym} 300 1600 0 0 {name=CW3 m=1 value=3f}
C {lab_pin.sym} 300 1570 0 0 {name=l45 lab=gate_p}
C {lab_pin.sym} 300 1630 0 0 {name=l46 lab=vss}
C {capa.sym} 400 1600 0 0 {name=CW4 m=1 value=3f}
C {lab_pin.sym} 400 1570 0 0 {name=l47 lab=gate_n}
C {lab_pin.sym} 400 1630 0 0 {name=l48 lab=vss}
C {capa.sym} 500 1600 0 0 {name=CW5 m=1 value=5f}
C {lab_pin.sym} 500 1570 0 0 {name=l49 lab=ti}
C {lab_pin.sym} 500 1630 0 0 {name=l50 lab=vss}
C {capa.sym} 600 1600 0 0 {name=CW6 m=1 value=5f}
C {lab_pin.sym} 600 1570 0 0 {name=l51 lab=tq}
C {lab_pin.sym} 600 1630 0 0 {name=l52 lab=vss}
C {capa.sym} 700 1600 0 0 {name=CW7 m=1 value=20f}
C {lab_pin.sym} 700 1570 0 0 {name=l53 lab=tail}
C {lab_pin.sym} 700 1630 0 0 {name=l54 lab=vss}
C {capa.sym} 800 1600 0 0 {name=CW8 m=1 value=5f}
C {lab_pin.sym} 800 1570 0 0 {name=l55 lab=mirror}
C {lab_pin.sym} 800 1630 0 0 {name=l56 lab=vss}
C {capa.sym} 900 1600 0 0 {name=CW9 m=1 value=5f}
C {lab_pin.sym} 900 1570 0 0 {name=l57 lab=gate_bias}
C {lab_pin.sym} 900 1630 0 0 {name=l58 lab=vss}
C {capa.sym} 1000 1600 0 0 {name=CW10 m=1 value=5f}
C {lab_pin.sym} 1000 1570 0 0 {name=l75 lab=a_p}
C {lab_pin.sym} 1000 1630 0 0 {name=l76 lab=vss}
C {capa.sym} 1100 1600 0 0 {name=CW11 m=1 value=5f}
C {lab_pin.sym} 1100 1570 0 0 {name=l77 lab=a_n}
C {lab_pin.sym} 1100 1630 0 0 {name=l78 lab=vss}
C {capa.sym} 1200 1600 0 0 {name=CW12 m=1 value=10f}
C {lab_pin.sym} 1200 1570 0 0 {name=l79 lab=tail2}
C {lab_pin.sym} 1200 1630 0 0 {name=l80 lab=vss}
