v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sq_div10: CML-to-CMOS converter, TSPC Johnson divide-by-10, state latches} -400 -500 0 0 0.4 0.4 {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -420 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -400 0 0 {name=p3 lab=vbp}
C {ipin.sym} -400 -380 0 0 {name=p4 lab=d2p}
C {ipin.sym} -400 -360 0 0 {name=p5 lab=d2n}
C {ipin.sym} -400 -340 0 0 {name=p6 lab=d2s}
C {ipin.sym} -400 -320 0 0 {name=p7 lab=refclk}
C {opin.sym} -400 -300 0 0 {name=p8 lab=div20}
C {opin.sym} -400 -280 0 0 {name=p9 lab=j0}
C {opin.sym} -400 -260 0 0 {name=p10 lab=j1}
C {opin.sym} -400 -240 0 0 {name=p11 lab=j2}
C {opin.sym} -400 -220 0 0 {name=p12 lab=j3}
C {opin.sym} -400 -200 0 0 {name=p13 lab=j4}
C {opin.sym} -400 -180 0 0 {name=p14 lab=l2}
T {CML to CMOS converter, vbp unused} 0 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 100 0 0 {name=CC1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {AC coupling into a self-biased inverter} 120 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 70 0 0 {name=l1 lab=d2n}
C {lab_pin.sym} 100 130 0 0 {name=l2 lab=cn}
C {sky130_fd_pr/res_high_po.sym} 560 100 0 0 {name=RC1 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
T {feedback bias, about 55 kohm} 580 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 130 0 0 {name=l3 lab=cno}
C {lab_pin.sym} 560 70 0 0 {name=l4 lab=cn}
C {lab_pin.sym} 540 100 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 100 0 0 {name=MC1 L=0.35 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {self-biased inverter at its threshold, low-threshold devices so it stays on at ss, -40 C, 1.71 V} 960 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 940 130 0 0 {name=l6 lab=cno}
C {lab_pin.sym} 900 100 0 0 {name=l7 lab=cn}
C {lab_pin.sym} 940 70 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 940 100 0 0 {name=l9 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 100 0 0 {name=MC2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {a third of the p, low threshold as MC1} 1460 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1440 70 0 0 {name=l10 lab=cno}
C {lab_pin.sym} 1400 100 0 0 {name=l11 lab=cn}
C {lab_pin.sym} 1440 130 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 1440 100 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 100 0 0 {name=MC3 L=0.35 W=2.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {squares the edge, trips just below the bias of cno, so with d2p and d2n level clk rests high and the counter stays still} 1940 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 130 0 0 {name=l14 lab=cb}
C {lab_pin.sym} 1880 100 0 0 {name=l15 lab=cno}
C {lab_pin.sym} 1920 70 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 1920 100 0 0 {name=l17 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 100 0 0 {name=MC4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {low threshold, 1 um against 2.5 um in MC3} 2240 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 70 0 0 {name=l18 lab=cb}
C {lab_pin.sym} 2180 100 0 0 {name=l19 lab=cno}
C {lab_pin.sym} 2220 130 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 2220 100 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 100 0 0 {name=MC5 L=0.35 W=4 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clock driver, 20 gates, rises with d2p, low threshold for full swing at ss, 25 C, res low} 2540 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 130 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 2480 100 0 0 {name=l23 lab=cb}
C {lab_pin.sym} 2520 70 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 2520 100 0 0 {name=l25 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2960 100 0 0 {name=MC6 L=0.15 W=2 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {half the p} 3000 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 2980 70 0 0 {name=l26 lab=clk}
C {lab_pin.sym} 2940 100 0 0 {name=l27 lab=cb}
C {lab_pin.sym} 2980 130 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 2980 100 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3260 100 0 0 {name=CC2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {same load on d2p} 3280 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 3260 70 0 0 {name=l30 lab=d2p}
C {lab_pin.sym} 3260 130 0 0 {name=l31 lab=cp}
C {sky130_fd_pr/res_high_po.sym} 100 400 0 0 {name=RC2 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
T {as RC1} 120 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 430 0 0 {name=l32 lab=cpo}
C {lab_pin.sym} 100 370 0 0 {name=l33 lab=cp}
C {lab_pin.sym} 80 400 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 400 0 0 {name=MC7 L=0.35 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MC1} 440 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 430 0 0 {name=l35 lab=cpo}
C {lab_pin.sym} 380 400 0 0 {name=l36 lab=cp}
C {lab_pin.sym} 420 370 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 420 400 0 0 {name=l38 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 400 0 0 {name=MC8 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MC2} 740 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 370 0 0 {name=l39 lab=cpo}
C {lab_pin.sym} 680 400 0 0 {name=l40 lab=cp}
C {lab_pin.sym} 720 430 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 720 400 0 0 {name=l42 lab=vss}
T {Johnson counter, shift on the rising edge of d2p} 0 760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 900 0 0 {name=MF01 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {input stage, transparent while clk low} 140 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 930 0 0 {name=l43 lab=a0}
C {lab_pin.sym} 80 900 0 0 {name=l44 lab=nq4}
C {lab_pin.sym} 120 870 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 120 900 0 0 {name=l46 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 560 900 0 0 {name=MF02 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clock gate, as MF01} 600 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 930 0 0 {name=l47 lab=x0}
C {lab_pin.sym} 540 900 0 0 {name=l48 lab=clk}
C {lab_pin.sym} 580 870 0 0 {name=l49 lab=a0}
C {lab_pin.sym} 580 900 0 0 {name=l50 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 860 900 0 0 {name=MF03 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pull-down, half the p} 900 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 870 0 0 {name=l51 lab=x0}
C {lab_pin.sym} 840 900 0 0 {name=l52 lab=nq4}
C {lab_pin.sym} 880 930 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 880 900 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1160 900 0 0 {name=MF04 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {precharge stage} 1200 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 930 0 0 {name=l55 lab=y0}
C {lab_pin.sym} 1140 900 0 0 {name=l56 lab=clk}
C {lab_pin.sym} 1180 870 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1180 900 0 0 {name=l58 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 900 0 0 {name=MF05 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {stacked, fast evaluation before d moves} 1500 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 870 0 0 {name=l59 lab=y0}
C {lab_pin.sym} 1440 900 0 0 {name=l60 lab=x0}
C {lab_pin.sym} 1480 930 0 0 {name=l61 lab=b0}
C {lab_pin.sym} 1480 900 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1920 900 0 0 {name=MF06 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {stacked, as above} 1960 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 1940 870 0 0 {name=l63 lab=b0}
C {lab_pin.sym} 1900 900 0 0 {name=l64 lab=clk}
C {lab_pin.sym} 1940 930 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1940 900 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2220 900 0 0 {name=MF07 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {output stage} 2260 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 2240 930 0 0 {name=l67 lab=qb0}
C {lab_pin.sym} 2200 900 0 0 {name=l68 lab=y0}
C {lab_pin.sym} 2240 870 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 2240 900 0 0 {name=l70 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2520 900 0 0 {name=MF08 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {stacked} 2560 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 2540 870 0 0 {name=l71 lab=qb0}
C {lab_pin.sym} 2500 900 0 0 {name=l72 lab=clk}
C {lab_pin.sym} 2540 930 0 0 {name=l73 lab=c0}
C {lab_pin.sym} 2540 900 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2820 900 0 0 {name=MF09 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {stacked} 2860 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 2840 870 0 0 {name=l75 lab=c0}
C {lab_pin.sym} 2800 900 0 0 {name=l76 lab=y0}
C {lab_pin.sym} 2840 930 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 2840 900 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3120 900 0 0 {name=MF0a L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {buffer, small to keep the qb dip off d} 3160 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 3140 930 0 0 {name=l79 lab=q0}
C {lab_pin.sym} 3100 900 0 0 {name=l80 lab=qb0}
C {lab_pin.sym} 3140 870 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 3140 900 0 0 {name=l82 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 1200 0 0 {name=MF0b L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum} 140 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 1170 0 0 {name=l83 lab=q0}
C {lab_pin.sym} 80 1200 0 0 {name=l84 lab=qb0}
C {lab_pin.sym} 120 1230 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 120 1200 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 1500 0 0 {name=MF11 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {input stage, transparent while clk low} 140 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 1530 0 0 {name=l87 lab=a1}
C {lab_pin.sym} 80 1500 0 0 {name=l88 lab=q0}
C {lab_pin.sym} 120 1470 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 120 1500 0 0 {name=l90 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 560 1500 0 0 {name=MF12 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clock gate, as MF01} 600 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 1530 0 0 {name=l91 lab=x1}
C {lab_pin.sym} 540 1500 0 0 {name=l92 lab=clk}
C {lab_pin.sym} 580 1470 0 0 {name=l93 lab=a1}
C {lab_pin.sym} 580 1500 0 0 {name=l94 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 860 1500 0 0 {name=MF13 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pull-down, half the p} 900 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 1470 0 0 {name=l95 lab=x1}
C {lab_pin.sym} 840 1500 0 0 {name=l96 lab=q0}
C {lab_pin.sym} 880 1530 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 880 1500 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1160 1500 0 0 {name=MF14 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {precharge stage} 1200 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 1530 0 0 {name=l99 lab=y1}
C {lab_pin.sym} 1140 1500 0 0 {name=l100 lab=clk}
C {lab_pin.sym} 1180 1470 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 1180 1500 0 0 {name=l102 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1500 0 0 {name=MF15 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {stacked, fast evaluation before d moves} 1500 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 1470 0 0 {name=l103 lab=y1}
C {lab_pin.sym} 1440 1500 0 0 {name=l104 lab=x1}
C {lab_pin.sym} 1480 1530 0 0 {name=l105 lab=b1}
C {lab_pin.sym} 1480 1500 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1500 0 0 {name=MF16 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {stacked, as above} 1960 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1940 1470 0 0 {name=l107 lab=b1}
C {lab_pin.sym} 1900 1500 0 0 {name=l108 lab=clk}
C {lab_pin.sym} 1940 1530 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 1940 1500 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2220 1500 0 0 {name=MF17 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {output stage} 2260 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 2240 1530 0 0 {name=l111 lab=qb1}
C {lab_pin.sym} 2200 1500 0 0 {name=l112 lab=y1}
C {lab_pin.sym} 2240 1470 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 2240 1500 0 0 {name=l114 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1500 0 0 {name=MF18 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {stacked} 2560 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 2540 1470 0 0 {name=l115 lab=qb1}
C {lab_pin.sym} 2500 1500 0 0 {name=l116 lab=clk}
C {lab_pin.sym} 2540 1530 0 0 {name=l117 lab=c1}
C {lab_pin.sym} 2540 1500 0 0 {name=l118 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2820 1500 0 0 {name=MF19 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {stacked} 2860 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 2840 1470 0 0 {name=l119 lab=c1}
C {lab_pin.sym} 2800 1500 0 0 {name=l120 lab=y1}
C {lab_pin.sym} 2840 1530 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 2840 1500 0 0 {name=l122 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3120 1500 0 0 {name=MF1a L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {buffer, small to keep the qb dip off d} 3160 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 3140 1530 0 0 {name=l123 lab=q1}
C {lab_pin.sym} 3100 1500 0 0 {name=l124 lab=qb1}
C {lab_pin.sym} 3140 1470 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 3140 1500 0 0 {name=l126 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 1800 0 0 {name=MF1b L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum} 140 1790 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 1770 0 0 {name=l127 lab=q1}
C {lab_pin.sym} 80 1800 0 0 {name=l128 lab=qb1}
C {lab_pin.sym} 120 1830 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 120 1800 0 0 {name=l130 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 2100 0 0 {name=MF21 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {input stage takes q1 and (q0 or q2), clears illegal states} 140 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 2130 0 0 {name=l131 lab=a2}
C {lab_pin.sym} 80 2100 0 0 {name=l132 lab=q1}
C {lab_pin.sym} 120 2070 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 120 2100 0 0 {name=l134 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 740 2100 0 0 {name=MF21a L=0.15 W=2.52 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {series pair, twice the width} 780 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 2130 0 0 {name=l135 lab=m2}
C {lab_pin.sym} 720 2100 0 0 {name=l136 lab=q0}
C {lab_pin.sym} 760 2070 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 760 2100 0 0 {name=l138 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2100 0 0 {name=MF21b L=0.15 W=2.52 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {series pair} 1140 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 2130 0 0 {name=l139 lab=a2}
C {lab_pin.sym} 1080 2100 0 0 {name=l140 lab=q2}
C {lab_pin.sym} 1120 2070 0 0 {name=l141 lab=m2}
C {lab_pin.sym} 1120 2100 0 0 {name=l142 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2100 0 0 {name=MF22 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clock gate} 1440 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 2130 0 0 {name=l143 lab=x2}
C {lab_pin.sym} 1380 2100 0 0 {name=l144 lab=clk}
C {lab_pin.sym} 1420 2070 0 0 {name=l145 lab=a2}
C {lab_pin.sym} 1420 2100 0 0 {name=l146 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2100 0 0 {name=MF23 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {series stack, twice the width} 1740 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 2070 0 0 {name=l147 lab=x2}
C {lab_pin.sym} 1680 2100 0 0 {name=l148 lab=q1}
C {lab_pin.sym} 1720 2130 0 0 {name=l149 lab=n2}
C {lab_pin.sym} 1720 2100 0 0 {name=l150 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 2100 0 0 {name=MF23a L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {series stack} 2120 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 2070 0 0 {name=l151 lab=n2}
C {lab_pin.sym} 2060 2100 0 0 {name=l152 lab=q0}
C {lab_pin.sym} 2100 2130 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 2100 2100 0 0 {name=l154 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2380 2100 0 0 {name=MF23b L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {series stack} 2420 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 2400 2070 0 0 {name=l155 lab=n2}
C {lab_pin.sym} 2360 2100 0 0 {name=l156 lab=q2}
C {lab_pin.sym} 2400 2130 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 2400 2100 0 0 {name=l158 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2680 2100 0 0 {name=MF24 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {precharge stage} 2720 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 2700 2130 0 0 {name=l159 lab=y2}
C {lab_pin.sym} 2660 2100 0 0 {name=l160 lab=clk}
C {lab_pin.sym} 2700 2070 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 2700 2100 0 0 {name=l162 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2980 2100 0 0 {name=MF25 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {stacked, fast evaluation before d moves} 3020 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 3000 2070 0 0 {name=l163 lab=y2}
C {lab_pin.sym} 2960 2100 0 0 {name=l164 lab=x2}
C {lab_pin.sym} 3000 2130 0 0 {name=l165 lab=b2}
C {lab_pin.sym} 3000 2100 0 0 {name=l166 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 2400 0 0 {name=MF26 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {stacked, as above} 140 2390 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 2370 0 0 {name=l167 lab=b2}
C {lab_pin.sym} 80 2400 0 0 {name=l168 lab=clk}
C {lab_pin.sym} 120 2430 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 120 2400 0 0 {name=l170 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 2400 0 0 {name=MF27 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {output stage} 440 2390 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2430 0 0 {name=l171 lab=qb2}
C {lab_pin.sym} 380 2400 0 0 {name=l172 lab=y2}
C {lab_pin.sym} 420 2370 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 420 2400 0 0 {name=l174 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 2400 0 0 {name=MF28 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {stacked} 740 2390 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 2370 0 0 {name=l175 lab=qb2}
C {lab_pin.sym} 680 2400 0 0 {name=l176 lab=clk}
C {lab_pin.sym} 720 2430 0 0 {name=l177 lab=c2}
C {lab_pin.sym} 720 2400 0 0 {name=l178 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2400 0 0 {name=MF29 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {stacked} 1040 2390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 2370 0 0 {name=l179 lab=c2}
C {lab_pin.sym} 980 2400 0 0 {name=l180 lab=y2}
C {lab_pin.sym} 1020 2430 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 1020 2400 0 0 {name=l182 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 2400 0 0 {name=MF2a L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {buffer, small to keep the qb dip off d} 1340 2390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 2430 0 0 {name=l183 lab=q2}
C {lab_pin.sym} 1280 2400 0 0 {name=l184 lab=qb2}
C {lab_pin.sym} 1320 2370 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 1320 2400 0 0 {name=l186 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 2400 0 0 {name=MF2b L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum} 1800 2390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1780 2370 0 0 {name=l187 lab=q2}
C {lab_pin.sym} 1740 2400 0 0 {name=l188 lab=qb2}
C {lab_pin.sym} 1780 2430 0 0 {name=l189 lab=vss}
C {lab_pin.sym} 1780 2400 0 0 {name=l190 lab=vss}
T {q1 and (q0 or q2) into flop 2 keeps the 10-state cycle and takes each of the other 22 states into it within 10 clocks} 0 2660 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2780 0 0 {name=MF31 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {input stage, transparent while clk low} 140 2770 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 2810 0 0 {name=l191 lab=a3}
C {lab_pin.sym} 80 2780 0 0 {name=l192 lab=q2}
C {lab_pin.sym} 120 2750 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 120 2780 0 0 {name=l194 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 560 2780 0 0 {name=MF32 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clock gate, as MF01} 600 2770 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 2810 0 0 {name=l195 lab=x3}
C {lab_pin.sym} 540 2780 0 0 {name=l196 lab=clk}
C {lab_pin.sym} 580 2750 0 0 {name=l197 lab=a3}
C {lab_pin.sym} 580 2780 0 0 {name=l198 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 860 2780 0 0 {name=MF33 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pull-down, half the p} 900 2770 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 2750 0 0 {name=l199 lab=x3}
C {lab_pin.sym} 840 2780 0 0 {name=l200 lab=q2}
C {lab_pin.sym} 880 2810 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 880 2780 0 0 {name=l202 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1160 2780 0 0 {name=MF34 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {precharge stage} 1200 2770 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 2810 0 0 {name=l203 lab=y3}
C {lab_pin.sym} 1140 2780 0 0 {name=l204 lab=clk}
C {lab_pin.sym} 1180 2750 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 1180 2780 0 0 {name=l206 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 2780 0 0 {name=MF35 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {stacked, fast evaluation before d moves} 1500 2770 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 2750 0 0 {name=l207 lab=y3}
C {lab_pin.sym} 1440 2780 0 0 {name=l208 lab=x3}
C {lab_pin.sym} 1480 2810 0 0 {name=l209 lab=b3}
C {lab_pin.sym} 1480 2780 0 0 {name=l210 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1920 2780 0 0 {name=MF36 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {stacked, as above} 1960 2770 0 0 0.2 0.2 {}
C {lab_pin.sym} 1940 2750 0 0 {name=l211 lab=b3}
C {lab_pin.sym} 1900 2780 0 0 {name=l212 lab=clk}
C {lab_pin.sym} 1940 2810 0 0 {name=l213 lab=vss}
C {lab_pin.sym} 1940 2780 0 0 {name=l214 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2220 2780 0 0 {name=MF37 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {output stage} 2260 2770 0 0 0.2 0.2 {}
C {lab_pin.sym} 2240 2810 0 0 {name=l215 lab=qb3}
C {lab_pin.sym} 2200 2780 0 0 {name=l216 lab=y3}
C {lab_pin.sym} 2240 2750 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 2240 2780 0 0 {name=l218 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2520 2780 0 0 {name=MF38 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {stacked} 2560 2770 0 0 0.2 0.2 {}
C {lab_pin.sym} 2540 2750 0 0 {name=l219 lab=qb3}
C {lab_pin.sym} 2500 2780 0 0 {name=l220 lab=clk}
C {lab_pin.sym} 2540 2810 0 0 {name=l221 lab=c3}
C {lab_pin.sym} 2540 2780 0 0 {name=l222 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2820 2780 0 0 {name=MF39 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {stacked} 2860 2770 0 0 0.2 0.2 {}
C {lab_pin.sym} 2840 2750 0 0 {name=l223 lab=c3}
C {lab_pin.sym} 2800 2780 0 0 {name=l224 lab=y3}
C {lab_pin.sym} 2840 2810 0 0 {name=l225 lab=vss}
C {lab_pin.sym} 2840 2780 0 0 {name=l226 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3120 2780 0 0 {name=MF3a L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {buffer, small to keep the qb dip off d} 3160 2770 0 0 0.2 0.2 {}
C {lab_pin.sym} 3140 2810 0 0 {name=l227 lab=q3}
C {lab_pin.sym} 3100 2780 0 0 {name=l228 lab=qb3}
C {lab_pin.sym} 3140 2750 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} 3140 2780 0 0 {name=l230 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 3080 0 0 {name=MF3b L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum} 140 3070 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 3050 0 0 {name=l231 lab=q3}
C {lab_pin.sym} 80 3080 0 0 {name=l232 lab=qb3}
C {lab_pin.sym} 120 3110 0 0 {name=l233 lab=vss}
C {lab_pin.sym} 120 3080 0 0 {name=l234 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 3380 0 0 {name=MF41 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {input stage, transparent while clk low} 140 3370 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 3410 0 0 {name=l235 lab=a4}
C {lab_pin.sym} 80 3380 0 0 {name=l236 lab=q3}
C {lab_pin.sym} 120 3350 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 120 3380 0 0 {name=l238 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 560 3380 0 0 {name=MF42 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clock gate, as MF01} 600 3370 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 3410 0 0 {name=l239 lab=x4}
C {lab_pin.sym} 540 3380 0 0 {name=l240 lab=clk}
C {lab_pin.sym} 580 3350 0 0 {name=l241 lab=a4}
C {lab_pin.sym} 580 3380 0 0 {name=l242 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 860 3380 0 0 {name=MF43 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pull-down, half the p} 900 3370 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 3350 0 0 {name=l243 lab=x4}
C {lab_pin.sym} 840 3380 0 0 {name=l244 lab=q3}
C {lab_pin.sym} 880 3410 0 0 {name=l245 lab=vss}
C {lab_pin.sym} 880 3380 0 0 {name=l246 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1160 3380 0 0 {name=MF44 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {precharge stage} 1200 3370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 3410 0 0 {name=l247 lab=y4}
C {lab_pin.sym} 1140 3380 0 0 {name=l248 lab=clk}
C {lab_pin.sym} 1180 3350 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 1180 3380 0 0 {name=l250 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 3380 0 0 {name=MF45 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {stacked, fast evaluation before d moves} 1500 3370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 3350 0 0 {name=l251 lab=y4}
C {lab_pin.sym} 1440 3380 0 0 {name=l252 lab=x4}
C {lab_pin.sym} 1480 3410 0 0 {name=l253 lab=b4}
C {lab_pin.sym} 1480 3380 0 0 {name=l254 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1920 3380 0 0 {name=MF46 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {stacked, as above} 1960 3370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1940 3350 0 0 {name=l255 lab=b4}
C {lab_pin.sym} 1900 3380 0 0 {name=l256 lab=clk}
C {lab_pin.sym} 1940 3410 0 0 {name=l257 lab=vss}
C {lab_pin.sym} 1940 3380 0 0 {name=l258 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2220 3380 0 0 {name=MF47 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {output stage} 2260 3370 0 0 0.2 0.2 {}
C {lab_pin.sym} 2240 3410 0 0 {name=l259 lab=qb4}
C {lab_pin.sym} 2200 3380 0 0 {name=l260 lab=y4}
C {lab_pin.sym} 2240 3350 0 0 {name=l261 lab=vdd}
C {lab_pin.sym} 2240 3380 0 0 {name=l262 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2520 3380 0 0 {name=MF48 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {stacked} 2560 3370 0 0 0.2 0.2 {}
C {lab_pin.sym} 2540 3350 0 0 {name=l263 lab=qb4}
C {lab_pin.sym} 2500 3380 0 0 {name=l264 lab=clk}
C {lab_pin.sym} 2540 3410 0 0 {name=l265 lab=c4}
C {lab_pin.sym} 2540 3380 0 0 {name=l266 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2820 3380 0 0 {name=MF49 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {stacked} 2860 3370 0 0 0.2 0.2 {}
C {lab_pin.sym} 2840 3350 0 0 {name=l267 lab=c4}
C {lab_pin.sym} 2800 3380 0 0 {name=l268 lab=y4}
C {lab_pin.sym} 2840 3410 0 0 {name=l269 lab=vss}
C {lab_pin.sym} 2840 3380 0 0 {name=l270 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3120 3380 0 0 {name=MF4a L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {buffer, small to keep the qb dip off d} 3160 3370 0 0 0.2 0.2 {}
C {lab_pin.sym} 3140 3410 0 0 {name=l271 lab=q4}
C {lab_pin.sym} 3100 3380 0 0 {name=l272 lab=qb4}
C {lab_pin.sym} 3140 3350 0 0 {name=l273 lab=vdd}
C {lab_pin.sym} 3140 3380 0 0 {name=l274 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 3680 0 0 {name=MF4b L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum} 140 3670 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 3650 0 0 {name=l275 lab=q4}
C {lab_pin.sym} 80 3680 0 0 {name=l276 lab=qb4}
C {lab_pin.sym} 120 3710 0 0 {name=l277 lab=vss}
C {lab_pin.sym} 120 3680 0 0 {name=l278 lab=vss}
T {feedback and div20 output} 0 4040 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 4180 0 0 {name=MN1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {inverted feedback} 140 4170 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 4210 0 0 {name=l279 lab=nq4}
C {lab_pin.sym} 80 4180 0 0 {name=l280 lab=q4}
C {lab_pin.sym} 120 4150 0 0 {name=l281 lab=vdd}
C {lab_pin.sym} 120 4180 0 0 {name=l282 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 4180 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum} 440 4170 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 4150 0 0 {name=l283 lab=nq4}
C {lab_pin.sym} 380 4180 0 0 {name=l284 lab=q4}
C {lab_pin.sym} 420 4210 0 0 {name=l285 lab=vss}
C {lab_pin.sym} 420 4180 0 0 {name=l286 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 4180 0 0 {name=MN3 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {div20 driver} 740 4170 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 4210 0 0 {name=l287 lab=div20}
C {lab_pin.sym} 680 4180 0 0 {name=l288 lab=nq4}
C {lab_pin.sym} 720 4150 0 0 {name=l289 lab=vdd}
C {lab_pin.sym} 720 4180 0 0 {name=l290 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 4180 0 0 {name=MN4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {half the p} 1040 4170 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 4150 0 0 {name=l291 lab=div20}
C {lab_pin.sym} 980 4180 0 0 {name=l292 lab=nq4}
C {lab_pin.sym} 1020 4210 0 0 {name=l293 lab=vss}
C {lab_pin.sym} 1020 4180 0 0 {name=l294 lab=vss}
T {state latches on the rising edge of refclk} 0 4540 0 0 0.3 0.3 {}
T {d2s arrives delayed to change with the Johnson bits, so the f0 count is 2 index(j) + 1 - l2, off by one at most} 0 4640 0 0 0.25 0.25 {}
C {sky130_stdcells/dfxtp_1.sym} 100 4760 0 0 {name=xl0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {kit flop, a metastable sample is allowed} 60 4720 0 0 0.2 0.2 {}
C {lab_pin.sym} 10 4750 0 0 {name=l295 lab=refclk}
C {lab_pin.sym} 10 4770 0 0 {name=l296 lab=q0}
C {lab_pin.sym} 190 4750 0 0 {name=l297 lab=j0}
C {sky130_stdcells/dfxtp_1.sym} 560 4760 0 0 {name=xl1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {kit flop} 520 4720 0 0 0.2 0.2 {}
C {lab_pin.sym} 470 4750 0 0 {name=l298 lab=refclk}
C {lab_pin.sym} 470 4770 0 0 {name=l299 lab=q1}
C {lab_pin.sym} 650 4750 0 0 {name=l300 lab=j1}
C {sky130_stdcells/dfxtp_1.sym} 860 4760 0 0 {name=xl2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {kit flop} 820 4720 0 0 0.2 0.2 {}
C {lab_pin.sym} 770 4750 0 0 {name=l301 lab=refclk}
C {lab_pin.sym} 770 4770 0 0 {name=l302 lab=q2}
C {lab_pin.sym} 950 4750 0 0 {name=l303 lab=j2}
C {sky130_stdcells/dfxtp_1.sym} 1160 4760 0 0 {name=xl3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {kit flop} 1120 4720 0 0 0.2 0.2 {}
C {lab_pin.sym} 1070 4750 0 0 {name=l304 lab=refclk}
C {lab_pin.sym} 1070 4770 0 0 {name=l305 lab=q3}
C {lab_pin.sym} 1250 4750 0 0 {name=l306 lab=j3}
C {sky130_stdcells/dfxtp_1.sym} 1460 4760 0 0 {name=xl4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {kit flop} 1420 4720 0 0 0.2 0.2 {}
C {lab_pin.sym} 1370 4750 0 0 {name=l307 lab=refclk}
C {lab_pin.sym} 1370 4770 0 0 {name=l308 lab=q4}
C {lab_pin.sym} 1550 4750 0 0 {name=l309 lab=j4}
C {sky130_stdcells/dfxtp_1.sym} 1760 4760 0 0 {name=xl5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {kit flop} 1720 4720 0 0 0.2 0.2 {}
C {lab_pin.sym} 1670 4750 0 0 {name=l310 lab=refclk}
C {lab_pin.sym} 1670 4770 0 0 {name=l311 lab=d2s}
C {lab_pin.sym} 1850 4750 0 0 {name=l312 lab=l2}
T {estimated wire loads} 0 5120 0 0 0.3 0.3 {}
C {capa.sym} 100 5260 0 0 {name=CW1 m=1 value=3f}
C {lab_pin.sym} 100 5230 0 0 {name=l313 lab=cn}
C {lab_pin.sym} 100 5290 0 0 {name=l314 lab=vss}
C {capa.sym} 200 5260 0 0 {name=CW2 m=1 value=3f}
C {lab_pin.sym} 200 5230 0 0 {name=l315 lab=cp}
C {lab_pin.sym} 200 5290 0 0 {name=l316 lab=vss}
C {capa.sym} 300 5260 0 0 {name=CW3 m=1 value=3f}
C {lab_pin.sym} 300 5230 0 0 {name=l317 lab=cno}
C {lab_pin.sym} 300 5290 0 0 {name=l318 lab=vss}
C {capa.sym} 400 5260 0 0 {name=CW4 m=1 value=3f}
C {lab_pin.sym} 400 5230 0 0 {name=l319 lab=cpo}
C {lab_pin.sym} 400 5290 0 0 {name=l320 lab=vss}
C {capa.sym} 500 5260 0 0 {name=CW5 m=1 value=3f}
C {lab_pin.sym} 500 5230 0 0 {name=l321 lab=cb}
C {lab_pin.sym} 500 5290 0 0 {name=l322 lab=vss}
C {capa.sym} 600 5260 0 0 {name=CW6 m=1 value=20f}
C {lab_pin.sym} 600 5230 0 0 {name=l323 lab=clk}
C {lab_pin.sym} 600 5290 0 0 {name=l324 lab=vss}
C {capa.sym} 700 5260 0 0 {name=CW7 m=1 value=3f}
C {lab_pin.sym} 700 5230 0 0 {name=l325 lab=nq4}
C {lab_pin.sym} 700 5290 0 0 {name=l326 lab=vss}
C {capa.sym} 800 5260 0 0 {name=CW8 m=1 value=10f}
C {lab_pin.sym} 800 5230 0 0 {name=l327 lab=div20}
C {lab_pin.sym} 800 5290 0 0 {name=l328 lab=vss}
C {capa.sym} 900 5260 0 0 {name=CW9 m=1 value=5f}
C {lab_pin.sym} 900 5230 0 0 {name=l329 lab=q0}
C {lab_pin.sym} 900 5290 0 0 {name=l330 lab=vss}
C {capa.sym} 1000 5260 0 0 {name=CW10 m=1 value=5f}
C {lab_pin.sym} 1000 5230 0 0 {name=l331 lab=q1}
C {lab_pin.sym} 1000 5290 0 0 {name=l332 lab=vss}
C {capa.sym} 1100 5260 0 0 {name=CW11 m=1 value=5f}
C {lab_pin.sym} 1100 5230 0 0 {name=l333 lab=q2}
C {lab_pin.sym} 1100 5290 0 0 {name=l334 lab=vss}
C {capa.sym} 1200 5260 0 0 {name=CW12 m=1 value=5f}
C {lab_pin.sym} 1200 5230 0 0 {name=l335 lab=q3}
C {lab_pin.sym} 1200 5290 0 0 {name=l336 lab=vss}
C {capa.sym} 100 5410 0 0 {name=CW13 m=1 value=5f}
C {lab_pin.sym} 100 5380 0 0 {name=l337 lab=q4}
C {lab_pin.sym} 100 5440 0 0 {name=l338 lab=vss}
C {capa.sym} 200 5410 0 0 {name=CW14 m=1 value=2f}
C {lab_pin.sym} 200 5380 0 0 {name=l339 lab=qb0}
C {lab_pin.sym} 200 5440 0 0 {name=l340 lab=vss}
C {capa.sym} 300 5410 0 0 {name=CW15 m=1 value=2f}
C {lab_pin.sym} 300 5380 0 0 {name=l341 lab=qb1}
C {lab_pin.sym} 300 5440 0 0 {name=l342 lab=vss}
C {capa.sym} 400 5410 0 0 {name=CW16 m=1 value=2f}
C {lab_pin.sym} 400 5380 0 0 {name=l343 lab=qb2}
C {lab_pin.sym} 400 5440 0 0 {name=l344 lab=vss}
C {capa.sym} 500 5410 0 0 {name=CW17 m=1 value=2f}
C {lab_pin.sym} 500 5380 0 0 {name=l345 lab=qb3}
C {lab_pin.sym} 500 5440 0 0 {name=l346 lab=vss}
C {capa.sym} 600 5410 0 0 {name=CW18 m=1 value=2f}
C {lab_pin.sym} 600 5380 0 0 {name=l347 lab=qb4}
C {lab_pin.sym} 600 5440 0 0 {name=l348 lab=vss}
C {capa.sym} 700 5410 0 0 {name=CW19 m=1 value=1f}
C {lab_pin.sym} 700 5380 0 0 {name=l349 lab=x0}
C {lab_pin.sym} 700 5440 0 0 {name=l350 lab=vss}
C {capa.sym} 800 5410 0 0 {name=CW20 m=1 value=1f}
C {lab_pin.sym} 800 5380 0 0 {name=l351 lab=x1}
C {lab_pin.sym} 800 5440 0 0 {name=l352 lab=vss}
C {capa.sym} 900 5410 0 0 {name=CW21 m=1 value=1f}
C {lab_pin.sym} 900 5380 0 0 {name=l353 lab=x2}
C {lab_pin.sym} 900 5440 0 0 {name=l354 lab=vss}
C {capa.sym} 1000 5410 0 0 {name=CW22 m=1 value=1f}
C {lab_pin.sym} 1000 5380 0 0 {name=l355 lab=x3}
C {lab_pin.sym} 1000 5440 0 0 {name=l356 lab=vss}
C {capa.sym} 1100 5410 0 0 {name=CW23 m=1 value=1f}
C {lab_pin.sym} 1100 5380 0 0 {name=l357 lab=x4}
C {lab_pin.sym} 1100 5440 0 0 {name=l358 lab=vss}
C {capa.sym} 1200 5410 0 0 {name=CW24 m=1 value=1f}
C {lab_pin.sym} 1200 5380 0 0 {name=l359 lab=y0}
C {lab_pin.sym} 1200 5440 0 0 {name=l360 lab=vss}
C {capa.sym} 100 5560 0 0 {name=CW25 m=1 value=1f}
C {lab_pin.sym} 100 5530 0 0 {name=l361 lab=y1}
C {lab_pin.sym} 100 5590 0 0 {name=l362 lab=vss}
C {capa.sym} 200 5560 0 0 {name=CW26 m=1 value=1f}
C {lab_pin.sym} 200 5530 0 0 {name=l363 lab=y2}
C {lab_pin.sym} 200 5590 0 0 {name=l364 lab=vss}
C {capa.sym} 300 5560 0 0 {name=CW27 m=1 value=1f}
C {lab_pin.sym} 300 5530 0 0 {name=l365 lab=y3}
C {lab_pin.sym} 300 5590 0 0 {name=l366 lab=vss}
C {capa.sym} 400 5560 0 0 {name=CW28 m=1 value=1f}
C {lab_pin.sym} 400 5530 0 0 {name=l367 lab=y4}
C {lab_pin.sym} 400 5590 0 0 {name=l368 lab=vss}
C {capa.sym} 500 5560 0 0 {name=CW29 m=1 value=5f}
C {lab_pin.sym} 500 5530 0 0 {name=l369 lab=j0}
C {lab_pin.sym} 500 5590 0 0 {name=l370 lab=vss}
C {capa.sym} 600 5560 0 0 {name=CW30 m=1 value=5f}
C {lab_pin.sym} 600 5530 0 0 {name=l371 lab=j1}
C {lab_pin.sym} 600 5590 0 0 {name=l372 lab=vss}
C {capa.sym} 700 5560 0 0 {name=CW31 m=1 value=5f}
C {lab_pin.sym} 700 5530 0 0 {name=l373 lab=j2}
C {lab_pin.sym} 700 5590 0 0 {name=l374 lab=vss}
C {capa.sym} 800 5560 0 0 {name=CW32 m=1 value=5f}
C {lab_pin.sym} 800 5530 0 0 {name=l375 lab=j3}
C {lab_pin.sym} 800 5590 0 0 {name=l376 lab=vss}
C {capa.sym} 900 5560 0 0 {name=CW33 m=1 value=5f}
C {lab_pin.sym} 900 5530 0 0 {name=l377 lab=j4}
C {lab_pin.sym} 900 5590 0 0 {name=l378 lab=vss}
C {capa.sym} 1000 5560 0 0 {name=CW34 m=1 value=5f}
C {lab_pin.sym} 1000 5530 0 0 {name=l379 lab=l2}
C {lab_pin.sym} 1000 5590 0 0 {name=l380 lab=vss}
C {capa.sym} 1100 5560 0 0 {name=CW35 m=1 value=10f}
C {lab_pin.sym} 1100 5530 0 0 {name=l381 lab=refclk}
C {lab_pin.sym} 1100 5590 0 0 {name=l382 lab=vss}
C {capa.sym} 1200 5560 0 0 {name=CW36 m=1 value=5f}
C {lab_pin.sym} 1200 5530 0 0 {name=l383 lab=d2s}
C {lab_pin.sym} 1200 5590 0 0 {name=l384 lab=vss}
