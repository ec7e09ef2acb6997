v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sq_div10: CML-to-CMOS converter, TSPC Johnson divide-by-10, state latches} -400 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -320 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -300 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -280 0 0 {name=p3 lab=vbp}
C {ipin.sym} -400 -260 0 0 {name=p4 lab=d2p}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=d2n}
C {ipin.sym} -400 -220 0 0 {name=p6 lab=d2s}
C {ipin.sym} -400 -200 0 0 {name=p7 lab=refclk}
C {opin.sym} -400 -180 0 0 {name=p8 lab=div20}
C {opin.sym} -400 -160 0 0 {name=p9 lab=j0}
C {opin.sym} -400 -140 0 0 {name=p10 lab=j1}
C {opin.sym} -400 -120 0 0 {name=p11 lab=j2}
C {opin.sym} -400 -100 0 0 {name=p12 lab=j3}
C {opin.sym} -400 -80 0 0 {name=p13 lab=j4}
C {opin.sym} -400 -60 0 0 {name=p14 lab=l2}
T {CML to CMOS converter, vbp unused} 0 550 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 700 0 0 {name=CC1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 670 0 0 {name=l1 lab=d2n}
C {lab_pin.sym} 0 730 0 0 {name=l2 lab=cn}
T {AC coupling into a self-biased inverter} 40 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 700 0 0 {name=RC1 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 670 0 0 {name=l3 lab=cn}
C {lab_pin.sym} 420 730 0 0 {name=l4 lab=cno}
C {lab_pin.sym} 400 700 0 0 {name=l5 lab=vss}
T {feedback bias, about 55 kohm} 460 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 700 0 0 {name=MC1 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 730 0 0 {name=l6 lab=cno}
C {lab_pin.sym} 820 700 0 0 {name=l7 lab=cn}
C {lab_pin.sym} 860 670 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 860 700 0 0 {name=l9 lab=vdd}
T {self-biased inverter, sits at its threshold} 880 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 700 0 0 {name=MC2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 670 0 0 {name=l10 lab=cno}
C {lab_pin.sym} 1240 700 0 0 {name=l11 lab=cn}
C {lab_pin.sym} 1280 730 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 1280 700 0 0 {name=l13 lab=vss}
T {a third of the p, pfet threshold near 1 V} 1300 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 700 0 0 {name=MC3 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 730 0 0 {name=l14 lab=cb}
C {lab_pin.sym} 1660 700 0 0 {name=l15 lab=cno}
C {lab_pin.sym} 1700 670 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 1700 700 0 0 {name=l17 lab=vdd}
T {squares the edge} 1720 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 700 0 0 {name=MC4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 670 0 0 {name=l18 lab=cb}
C {lab_pin.sym} 2080 700 0 0 {name=l19 lab=cno}
C {lab_pin.sym} 2120 730 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 2120 700 0 0 {name=l21 lab=vss}
T {half the p} 2140 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 700 0 0 {name=MC5 L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2540 730 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 2500 700 0 0 {name=l23 lab=cb}
C {lab_pin.sym} 2540 670 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 2540 700 0 0 {name=l25 lab=vdd}
T {clock driver, 20 gates, rises with d2p} 2560 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 700 0 0 {name=MC6 L=0.15 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2960 670 0 0 {name=l26 lab=clk}
C {lab_pin.sym} 2920 700 0 0 {name=l27 lab=cb}
C {lab_pin.sym} 2960 730 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 2960 700 0 0 {name=l29 lab=vss}
T {half the p} 2980 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3360 700 0 0 {name=CC2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3360 670 0 0 {name=l30 lab=d2p}
C {lab_pin.sym} 3360 730 0 0 {name=l31 lab=cp}
T {same load on d2p} 3400 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3780 700 0 0 {name=RC2 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3780 670 0 0 {name=l32 lab=cp}
C {lab_pin.sym} 3780 730 0 0 {name=l33 lab=cpo}
C {lab_pin.sym} 3760 700 0 0 {name=l34 lab=vss}
T {as RC1} 3820 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 700 0 0 {name=MC7 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 730 0 0 {name=l35 lab=cpo}
C {lab_pin.sym} 4180 700 0 0 {name=l36 lab=cp}
C {lab_pin.sym} 4220 670 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 4220 700 0 0 {name=l38 lab=vdd}
T {as MC1} 4240 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4620 700 0 0 {name=MC8 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4640 670 0 0 {name=l39 lab=cpo}
C {lab_pin.sym} 4600 700 0 0 {name=l40 lab=cp}
C {lab_pin.sym} 4640 730 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 4640 700 0 0 {name=l42 lab=vss}
T {as MC2} 4660 620 0 0 0.2 0.2 {}
T {Johnson counter, shift on the rising edge of d2p} 0 1250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MF01 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1430 0 0 {name=l43 lab=a0}
C {lab_pin.sym} -20 1400 0 0 {name=l44 lab=nq4}
C {lab_pin.sym} 20 1370 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 20 1400 0 0 {name=l46 lab=vdd}
T {input stage, transparent while clk low} 40 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1400 0 0 {name=MF02 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 1430 0 0 {name=l47 lab=x0}
C {lab_pin.sym} 400 1400 0 0 {name=l48 lab=clk}
C {lab_pin.sym} 440 1370 0 0 {name=l49 lab=a0}
C {lab_pin.sym} 440 1400 0 0 {name=l50 lab=vdd}
T {clock gate, as MF01} 460 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1400 0 0 {name=MF03 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 1370 0 0 {name=l51 lab=x0}
C {lab_pin.sym} 820 1400 0 0 {name=l52 lab=nq4}
C {lab_pin.sym} 860 1430 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 860 1400 0 0 {name=l54 lab=vss}
T {pull-down, half the p} 880 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1400 0 0 {name=MF04 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 1430 0 0 {name=l55 lab=y0}
C {lab_pin.sym} 1240 1400 0 0 {name=l56 lab=clk}
C {lab_pin.sym} 1280 1370 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1280 1400 0 0 {name=l58 lab=vdd}
T {precharge stage} 1300 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1400 0 0 {name=MF05 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 1370 0 0 {name=l59 lab=y0}
C {lab_pin.sym} 1660 1400 0 0 {name=l60 lab=x0}
C {lab_pin.sym} 1700 1430 0 0 {name=l61 lab=b0}
C {lab_pin.sym} 1700 1400 0 0 {name=l62 lab=vss}
T {stacked, fast evaluation before d moves} 1720 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1400 0 0 {name=MF06 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 1370 0 0 {name=l63 lab=b0}
C {lab_pin.sym} 2080 1400 0 0 {name=l64 lab=clk}
C {lab_pin.sym} 2120 1430 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 2120 1400 0 0 {name=l66 lab=vss}
T {stacked, as above} 2140 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 1400 0 0 {name=MF07 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2540 1430 0 0 {name=l67 lab=qb0}
C {lab_pin.sym} 2500 1400 0 0 {name=l68 lab=y0}
C {lab_pin.sym} 2540 1370 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 2540 1400 0 0 {name=l70 lab=vdd}
T {output stage} 2560 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 1400 0 0 {name=MF08 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2960 1370 0 0 {name=l71 lab=qb0}
C {lab_pin.sym} 2920 1400 0 0 {name=l72 lab=clk}
C {lab_pin.sym} 2960 1430 0 0 {name=l73 lab=c0}
C {lab_pin.sym} 2960 1400 0 0 {name=l74 lab=vss}
T {stacked} 2980 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 1400 0 0 {name=MF09 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3380 1370 0 0 {name=l75 lab=c0}
C {lab_pin.sym} 3340 1400 0 0 {name=l76 lab=y0}
C {lab_pin.sym} 3380 1430 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 3380 1400 0 0 {name=l78 lab=vss}
T {stacked} 3400 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3780 1400 0 0 {name=MF0a L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3800 1430 0 0 {name=l79 lab=q0}
C {lab_pin.sym} 3760 1400 0 0 {name=l80 lab=qb0}
C {lab_pin.sym} 3800 1370 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 3800 1400 0 0 {name=l82 lab=vdd}
T {buffer, small to keep the qb dip off d} 3820 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 1400 0 0 {name=MF0b L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 1370 0 0 {name=l83 lab=q0}
C {lab_pin.sym} 4180 1400 0 0 {name=l84 lab=qb0}
C {lab_pin.sym} 4220 1430 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 4220 1400 0 0 {name=l86 lab=vss}
T {minimum} 4240 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=MF11 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2130 0 0 {name=l87 lab=a1}
C {lab_pin.sym} -20 2100 0 0 {name=l88 lab=q0}
C {lab_pin.sym} 20 2070 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 20 2100 0 0 {name=l90 lab=vdd}
T {input stage, transparent while clk low} 40 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2100 0 0 {name=MF12 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 2130 0 0 {name=l91 lab=x1}
C {lab_pin.sym} 400 2100 0 0 {name=l92 lab=clk}
C {lab_pin.sym} 440 2070 0 0 {name=l93 lab=a1}
C {lab_pin.sym} 440 2100 0 0 {name=l94 lab=vdd}
T {clock gate, as MF01} 460 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2100 0 0 {name=MF13 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 2070 0 0 {name=l95 lab=x1}
C {lab_pin.sym} 820 2100 0 0 {name=l96 lab=q0}
C {lab_pin.sym} 860 2130 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 860 2100 0 0 {name=l98 lab=vss}
T {pull-down, half the p} 880 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2100 0 0 {name=MF14 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 2130 0 0 {name=l99 lab=y1}
C {lab_pin.sym} 1240 2100 0 0 {name=l100 lab=clk}
C {lab_pin.sym} 1280 2070 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 1280 2100 0 0 {name=l102 lab=vdd}
T {precharge stage} 1300 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2100 0 0 {name=MF15 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 2070 0 0 {name=l103 lab=y1}
C {lab_pin.sym} 1660 2100 0 0 {name=l104 lab=x1}
C {lab_pin.sym} 1700 2130 0 0 {name=l105 lab=b1}
C {lab_pin.sym} 1700 2100 0 0 {name=l106 lab=vss}
T {stacked, fast evaluation before d moves} 1720 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2100 0 0 {name=MF16 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 2070 0 0 {name=l107 lab=b1}
C {lab_pin.sym} 2080 2100 0 0 {name=l108 lab=clk}
C {lab_pin.sym} 2120 2130 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 2120 2100 0 0 {name=l110 lab=vss}
T {stacked, as above} 2140 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 2100 0 0 {name=MF17 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2540 2130 0 0 {name=l111 lab=qb1}
C {lab_pin.sym} 2500 2100 0 0 {name=l112 lab=y1}
C {lab_pin.sym} 2540 2070 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 2540 2100 0 0 {name=l114 lab=vdd}
T {output stage} 2560 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 2100 0 0 {name=MF18 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2960 2070 0 0 {name=l115 lab=qb1}
C {lab_pin.sym} 2920 2100 0 0 {name=l116 lab=clk}
C {lab_pin.sym} 2960 2130 0 0 {name=l117 lab=c1}
C {lab_pin.sym} 2960 2100 0 0 {name=l118 lab=vss}
T {stacked} 2980 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 2100 0 0 {name=MF19 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3380 2070 0 0 {name=l119 lab=c1}
C {lab_pin.sym} 3340 2100 0 0 {name=l120 lab=y1}
C {lab_pin.sym} 3380 2130 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 3380 2100 0 0 {name=l122 lab=vss}
T {stacked} 3400 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3780 2100 0 0 {name=MF1a L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3800 2130 0 0 {name=l123 lab=q1}
C {lab_pin.sym} 3760 2100 0 0 {name=l124 lab=qb1}
C {lab_pin.sym} 3800 2070 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 3800 2100 0 0 {name=l126 lab=vdd}
T {buffer, small to keep the qb dip off d} 3820 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 2100 0 0 {name=MF1b L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 2070 0 0 {name=l127 lab=q1}
C {lab_pin.sym} 4180 2100 0 0 {name=l128 lab=qb1}
C {lab_pin.sym} 4220 2130 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 4220 2100 0 0 {name=l130 lab=vss}
T {minimum} 4240 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2800 0 0 {name=MF21 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2830 0 0 {name=l131 lab=a2}
C {lab_pin.sym} -20 2800 0 0 {name=l132 lab=q1}
C {lab_pin.sym} 20 2770 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 20 2800 0 0 {name=l134 lab=vdd}
T {input stage takes q1 and (q0 or q2), clears illegal states} 40 2690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2800 0 0 {name=MF21a L=0.15 W=2.52 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 2830 0 0 {name=l135 lab=m2}
C {lab_pin.sym} 400 2800 0 0 {name=l136 lab=q0}
C {lab_pin.sym} 440 2770 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 440 2800 0 0 {name=l138 lab=vdd}
T {series pair, twice the width} 460 2720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2800 0 0 {name=MF21b L=0.15 W=2.52 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 2830 0 0 {name=l139 lab=a2}
C {lab_pin.sym} 820 2800 0 0 {name=l140 lab=q2}
C {lab_pin.sym} 860 2770 0 0 {name=l141 lab=m2}
C {lab_pin.sym} 860 2800 0 0 {name=l142 lab=vdd}
T {series pair} 880 2690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2800 0 0 {name=MF22 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 2830 0 0 {name=l143 lab=x2}
C {lab_pin.sym} 1240 2800 0 0 {name=l144 lab=clk}
C {lab_pin.sym} 1280 2770 0 0 {name=l145 lab=a2}
C {lab_pin.sym} 1280 2800 0 0 {name=l146 lab=vdd}
T {clock gate} 1300 2720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2800 0 0 {name=MF23 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 2770 0 0 {name=l147 lab=x2}
C {lab_pin.sym} 1660 2800 0 0 {name=l148 lab=q1}
C {lab_pin.sym} 1700 2830 0 0 {name=l149 lab=n2}
C {lab_pin.sym} 1700 2800 0 0 {name=l150 lab=vss}
T {series stack, twice the width} 1720 2690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2800 0 0 {name=MF23a L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 2770 0 0 {name=l151 lab=n2}
C {lab_pin.sym} 2080 2800 0 0 {name=l152 lab=q0}
C {lab_pin.sym} 2120 2830 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 2120 2800 0 0 {name=l154 lab=vss}
T {series stack} 2140 2720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 2800 0 0 {name=MF23b L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2540 2770 0 0 {name=l155 lab=n2}
C {lab_pin.sym} 2500 2800 0 0 {name=l156 lab=q2}
C {lab_pin.sym} 2540 2830 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 2540 2800 0 0 {name=l158 lab=vss}
T {series stack} 2560 2690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 2800 0 0 {name=MF24 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2960 2830 0 0 {name=l159 lab=y2}
C {lab_pin.sym} 2920 2800 0 0 {name=l160 lab=clk}
C {lab_pin.sym} 2960 2770 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 2960 2800 0 0 {name=l162 lab=vdd}
T {precharge stage} 2980 2720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 2800 0 0 {name=MF25 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3380 2770 0 0 {name=l163 lab=y2}
C {lab_pin.sym} 3340 2800 0 0 {name=l164 lab=x2}
C {lab_pin.sym} 3380 2830 0 0 {name=l165 lab=b2}
C {lab_pin.sym} 3380 2800 0 0 {name=l166 lab=vss}
T {stacked, fast evaluation before d moves} 3400 2690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3780 2800 0 0 {name=MF26 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3800 2770 0 0 {name=l167 lab=b2}
C {lab_pin.sym} 3760 2800 0 0 {name=l168 lab=clk}
C {lab_pin.sym} 3800 2830 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 3800 2800 0 0 {name=l170 lab=vss}
T {stacked, as above} 3820 2720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 2800 0 0 {name=MF27 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 2830 0 0 {name=l171 lab=qb2}
C {lab_pin.sym} 4180 2800 0 0 {name=l172 lab=y2}
C {lab_pin.sym} 4220 2770 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 4220 2800 0 0 {name=l174 lab=vdd}
T {output stage} 4240 2690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4620 2800 0 0 {name=MF28 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4640 2770 0 0 {name=l175 lab=qb2}
C {lab_pin.sym} 4600 2800 0 0 {name=l176 lab=clk}
C {lab_pin.sym} 4640 2830 0 0 {name=l177 lab=c2}
C {lab_pin.sym} 4640 2800 0 0 {name=l178 lab=vss}
T {stacked} 4660 2720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5040 2800 0 0 {name=MF29 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5060 2770 0 0 {name=l179 lab=c2}
C {lab_pin.sym} 5020 2800 0 0 {name=l180 lab=y2}
C {lab_pin.sym} 5060 2830 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 5060 2800 0 0 {name=l182 lab=vss}
T {stacked} 5080 2690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5460 2800 0 0 {name=MF2a L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5480 2830 0 0 {name=l183 lab=q2}
C {lab_pin.sym} 5440 2800 0 0 {name=l184 lab=qb2}
C {lab_pin.sym} 5480 2770 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 5480 2800 0 0 {name=l186 lab=vdd}
T {buffer, small to keep the qb dip off d} 5500 2720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5880 2800 0 0 {name=MF2b L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5900 2770 0 0 {name=l187 lab=q2}
C {lab_pin.sym} 5860 2800 0 0 {name=l188 lab=qb2}
C {lab_pin.sym} 5900 2830 0 0 {name=l189 lab=vss}
C {lab_pin.sym} 5900 2800 0 0 {name=l190 lab=vss}
T {minimum} 5920 2690 0 0 0.2 0.2 {}
T {q1 and (q0 or q2) into flop 2 keeps the 10-state cycle and takes each of the other 22 states into it within 10 clocks} 0 3050 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3500 0 0 {name=MF31 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 3530 0 0 {name=l191 lab=a3}
C {lab_pin.sym} -20 3500 0 0 {name=l192 lab=q2}
C {lab_pin.sym} 20 3470 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 20 3500 0 0 {name=l194 lab=vdd}
T {input stage, transparent while clk low} 40 3390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 3500 0 0 {name=MF32 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 3530 0 0 {name=l195 lab=x3}
C {lab_pin.sym} 400 3500 0 0 {name=l196 lab=clk}
C {lab_pin.sym} 440 3470 0 0 {name=l197 lab=a3}
C {lab_pin.sym} 440 3500 0 0 {name=l198 lab=vdd}
T {clock gate, as MF01} 460 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 3500 0 0 {name=MF33 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 3470 0 0 {name=l199 lab=x3}
C {lab_pin.sym} 820 3500 0 0 {name=l200 lab=q2}
C {lab_pin.sym} 860 3530 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 860 3500 0 0 {name=l202 lab=vss}
T {pull-down, half the p} 880 3390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 3500 0 0 {name=MF34 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 3530 0 0 {name=l203 lab=y3}
C {lab_pin.sym} 1240 3500 0 0 {name=l204 lab=clk}
C {lab_pin.sym} 1280 3470 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 1280 3500 0 0 {name=l206 lab=vdd}
T {precharge stage} 1300 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 3500 0 0 {name=MF35 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 3470 0 0 {name=l207 lab=y3}
C {lab_pin.sym} 1660 3500 0 0 {name=l208 lab=x3}
C {lab_pin.sym} 1700 3530 0 0 {name=l209 lab=b3}
C {lab_pin.sym} 1700 3500 0 0 {name=l210 lab=vss}
T {stacked, fast evaluation before d moves} 1720 3390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3500 0 0 {name=MF36 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 3470 0 0 {name=l211 lab=b3}
C {lab_pin.sym} 2080 3500 0 0 {name=l212 lab=clk}
C {lab_pin.sym} 2120 3530 0 0 {name=l213 lab=vss}
C {lab_pin.sym} 2120 3500 0 0 {name=l214 lab=vss}
T {stacked, as above} 2140 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 3500 0 0 {name=MF37 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2540 3530 0 0 {name=l215 lab=qb3}
C {lab_pin.sym} 2500 3500 0 0 {name=l216 lab=y3}
C {lab_pin.sym} 2540 3470 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 2540 3500 0 0 {name=l218 lab=vdd}
T {output stage} 2560 3390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 3500 0 0 {name=MF38 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2960 3470 0 0 {name=l219 lab=qb3}
C {lab_pin.sym} 2920 3500 0 0 {name=l220 lab=clk}
C {lab_pin.sym} 2960 3530 0 0 {name=l221 lab=c3}
C {lab_pin.sym} 2960 3500 0 0 {name=l222 lab=vss}
T {stacked} 2980 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 3500 0 0 {name=MF39 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3380 3470 0 0 {name=l223 lab=c3}
C {lab_pin.sym} 3340 3500 0 0 {name=l224 lab=y3}
C {lab_pin.sym} 3380 3530 0 0 {name=l225 lab=vss}
C {lab_pin.sym} 3380 3500 0 0 {name=l226 lab=vss}
T {stacked} 3400 3390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3780 3500 0 0 {name=MF3a L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3800 3530 0 0 {name=l227 lab=q3}
C {lab_pin.sym} 3760 3500 0 0 {name=l228 lab=qb3}
C {lab_pin.sym} 3800 3470 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} 3800 3500 0 0 {name=l230 lab=vdd}
T {buffer, small to keep the qb dip off d} 3820 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 3500 0 0 {name=MF3b L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 3470 0 0 {name=l231 lab=q3}
C {lab_pin.sym} 4180 3500 0 0 {name=l232 lab=qb3}
C {lab_pin.sym} 4220 3530 0 0 {name=l233 lab=vss}
C {lab_pin.sym} 4220 3500 0 0 {name=l234 lab=vss}
T {minimum} 4240 3390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4200 0 0 {name=MF41 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 4230 0 0 {name=l235 lab=a4}
C {lab_pin.sym} -20 4200 0 0 {name=l236 lab=q3}
C {lab_pin.sym} 20 4170 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 20 4200 0 0 {name=l238 lab=vdd}
T {input stage, transparent while clk low} 40 4090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 4200 0 0 {name=MF42 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 4230 0 0 {name=l239 lab=x4}
C {lab_pin.sym} 400 4200 0 0 {name=l240 lab=clk}
C {lab_pin.sym} 440 4170 0 0 {name=l241 lab=a4}
C {lab_pin.sym} 440 4200 0 0 {name=l242 lab=vdd}
T {clock gate, as MF01} 460 4120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 4200 0 0 {name=MF43 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 4170 0 0 {name=l243 lab=x4}
C {lab_pin.sym} 820 4200 0 0 {name=l244 lab=q3}
C {lab_pin.sym} 860 4230 0 0 {name=l245 lab=vss}
C {lab_pin.sym} 860 4200 0 0 {name=l246 lab=vss}
T {pull-down, half the p} 880 4090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 4200 0 0 {name=MF44 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 4230 0 0 {name=l247 lab=y4}
C {lab_pin.sym} 1240 4200 0 0 {name=l248 lab=clk}
C {lab_pin.sym} 1280 4170 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 1280 4200 0 0 {name=l250 lab=vdd}
T {precharge stage} 1300 4120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 4200 0 0 {name=MF45 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 4170 0 0 {name=l251 lab=y4}
C {lab_pin.sym} 1660 4200 0 0 {name=l252 lab=x4}
C {lab_pin.sym} 1700 4230 0 0 {name=l253 lab=b4}
C {lab_pin.sym} 1700 4200 0 0 {name=l254 lab=vss}
T {stacked, fast evaluation before d moves} 1720 4090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 4200 0 0 {name=MF46 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 4170 0 0 {name=l255 lab=b4}
C {lab_pin.sym} 2080 4200 0 0 {name=l256 lab=clk}
C {lab_pin.sym} 2120 4230 0 0 {name=l257 lab=vss}
C {lab_pin.sym} 2120 4200 0 0 {name=l258 lab=vss}
T {stacked, as above} 2140 4120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 4200 0 0 {name=MF47 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2540 4230 0 0 {name=l259 lab=qb4}
C {lab_pin.sym} 2500 4200 0 0 {name=l260 lab=y4}
C {lab_pin.sym} 2540 4170 0 0 {name=l261 lab=vdd}
C {lab_pin.sym} 2540 4200 0 0 {name=l262 lab=vdd}
T {output stage} 2560 4090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 4200 0 0 {name=MF48 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2960 4170 0 0 {name=l263 lab=qb4}
C {lab_pin.sym} 2920 4200 0 0 {name=l264 lab=clk}
C {lab_pin.sym} 2960 4230 0 0 {name=l265 lab=c4}
C {lab_pin.sym} 2960 4200 0 0 {name=l266 lab=vss}
T {stacked} 2980 4120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 4200 0 0 {name=MF49 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3380 4170 0 0 {name=l267 lab=c4}
C {lab_pin.sym} 3340 4200 0 0 {name=l268 lab=y4}
C {lab_pin.sym} 3380 4230 0 0 {name=l269 lab=vss}
C {lab_pin.sym} 3380 4200 0 0 {name=l270 lab=vss}
T {stacked} 3400 4090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3780 4200 0 0 {name=MF4a L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3800 4230 0 0 {name=l271 lab=q4}
C {lab_pin.sym} 3760 4200 0 0 {name=l272 lab=qb4}
C {lab_pin.sym} 3800 4170 0 0 {name=l273 lab=vdd}
C {lab_pin.sym} 3800 4200 0 0 {name=l274 lab=vdd}
T {buffer, small to keep the qb dip off d} 3820 4120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 4200 0 0 {name=MF4b L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 4170 0 0 {name=l275 lab=q4}
C {lab_pin.sym} 4180 4200 0 0 {name=l276 lab=qb4}
C {lab_pin.sym} 4220 4230 0 0 {name=l277 lab=vss}
C {lab_pin.sym} 4220 4200 0 0 {name=l278 lab=vss}
T {minimum} 4240 4090 0 0 0.2 0.2 {}
T {feedback and div20 output} 0 4750 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4900 0 0 {name=MN1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 4930 0 0 {name=l279 lab=nq4}
C {lab_pin.sym} -20 4900 0 0 {name=l280 lab=q4}
C {lab_pin.sym} 20 4870 0 0 {name=l281 lab=vdd}
C {lab_pin.sym} 20 4900 0 0 {name=l282 lab=vdd}
T {inverted feedback} 40 4790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 4900 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 4870 0 0 {name=l283 lab=nq4}
C {lab_pin.sym} 400 4900 0 0 {name=l284 lab=q4}
C {lab_pin.sym} 440 4930 0 0 {name=l285 lab=vss}
C {lab_pin.sym} 440 4900 0 0 {name=l286 lab=vss}
T {minimum} 460 4820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 4900 0 0 {name=MN3 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 4930 0 0 {name=l287 lab=div20}
C {lab_pin.sym} 820 4900 0 0 {name=l288 lab=nq4}
C {lab_pin.sym} 860 4870 0 0 {name=l289 lab=vdd}
C {lab_pin.sym} 860 4900 0 0 {name=l290 lab=vdd}
T {div20 driver} 880 4790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 4900 0 0 {name=MN4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 4870 0 0 {name=l291 lab=div20}
C {lab_pin.sym} 1240 4900 0 0 {name=l292 lab=nq4}
C {lab_pin.sym} 1280 4930 0 0 {name=l293 lab=vss}
C {lab_pin.sym} 1280 4900 0 0 {name=l294 lab=vss}
T {half the p} 1300 4820 0 0 0.2 0.2 {}
T {state latches on the rising edge of refclk} 0 5450 0 0 0.3 0.3 {}
T {d2s arrives delayed to change with the Johnson bits, so the f0 count is 2 index(j) + 1 - l2, off by one at most} 0 5760 0 0 0.25 0.25 {}
C {sky130_stdcells/dfxtp_1.sym} 0 5600 0 0 {name=xl0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 5590 0 0 {name=l295 lab=refclk}
C {lab_pin.sym} -90 5610 0 0 {name=l296 lab=q0}
C {lab_pin.sym} 90 5590 0 0 {name=l297 lab=j0}
T {kit flop, a metastable sample is allowed} 40 5490 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 420 5600 0 0 {name=xl1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 330 5590 0 0 {name=l298 lab=refclk}
C {lab_pin.sym} 330 5610 0 0 {name=l299 lab=q1}
C {lab_pin.sym} 510 5590 0 0 {name=l300 lab=j1}
T {kit flop} 460 5520 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 840 5600 0 0 {name=xl2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 750 5590 0 0 {name=l301 lab=refclk}
C {lab_pin.sym} 750 5610 0 0 {name=l302 lab=q2}
C {lab_pin.sym} 930 5590 0 0 {name=l303 lab=j2}
T {kit flop} 880 5490 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 1260 5600 0 0 {name=xl3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1170 5590 0 0 {name=l304 lab=refclk}
C {lab_pin.sym} 1170 5610 0 0 {name=l305 lab=q3}
C {lab_pin.sym} 1350 5590 0 0 {name=l306 lab=j3}
T {kit flop} 1300 5520 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 1680 5600 0 0 {name=xl4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1590 5590 0 0 {name=l307 lab=refclk}
C {lab_pin.sym} 1590 5610 0 0 {name=l308 lab=q4}
C {lab_pin.sym} 1770 5590 0 0 {name=l309 lab=j4}
T {kit flop} 1720 5490 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 2100 5600 0 0 {name=xl5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2010 5590 0 0 {name=l310 lab=refclk}
C {lab_pin.sym} 2010 5610 0 0 {name=l311 lab=d2s}
C {lab_pin.sym} 2190 5590 0 0 {name=l312 lab=l2}
T {kit flop} 2140 5520 0 0 0.2 0.2 {}
T {estimated wire loads} 0 6400 0 0 0.3 0.3 {}
C {capa.sym} 0 6500 0 0 {name=CW1 m=1 value=3f}
C {lab_pin.sym} 0 6470 0 0 {name=l313 lab=cn}
C {lab_pin.sym} 0 6530 0 0 {name=l314 lab=vss}
C {capa.sym} 120 6500 0 0 {name=CW2 m=1 value=3f}
C {lab_pin.sym} 120 6470 0 0 {name=l315 lab=cp}
C {lab_pin.sym} 120 6530 0 0 {name=l316 lab=vss}
C {capa.sym} 240 6500 0 0 {name=CW3 m=1 value=3f}
C {lab_pin.sym} 240 6470 0 0 {name=l317 lab=cno}
C {lab_pin.sym} 240 6530 0 0 {name=l318 lab=vss}
C {capa.sym} 360 6500 0 0 {name=CW4 m=1 value=3f}
C {lab_pin.sym} 360 6470 0 0 {name=l319 lab=cpo}
C {lab_pin.sym} 360 6530 0 0 {name=l320 lab=vss}
C {capa.sym} 480 6500 0 0 {name=CW5 m=1 value=3f}
C {lab_pin.sym} 480 6470 0 0 {name=l321 lab=cb}
C {lab_pin.sym} 480 6530 0 0 {name=l322 lab=vss}
C {capa.sym} 600 6500 0 0 {name=CW6 m=1 value=20f}
C {lab_pin.sym} 600 6470 0 0 {name=l323 lab=clk}
C {lab_pin.sym} 600 6530 0 0 {name=l324 lab=vss}
C {capa.sym} 720 6500 0 0 {name=CW7 m=1 value=3f}
C {lab_pin.sym} 720 6470 0 0 {name=l325 lab=nq4}
C {lab_pin.sym} 720 6530 0 0 {name=l326 lab=vss}
C {capa.sym} 840 6500 0 0 {name=CW8 m=1 value=10f}
C {lab_pin.sym} 840 6470 0 0 {name=l327 lab=div20}
C {lab_pin.sym} 840 6530 0 0 {name=l328 lab=vss}
C {capa.sym} 960 6500 0 0 {name=CW9 m=1 value=5f}
C {lab_pin.sym} 960 6470 0 0 {name=l329 lab=q0}
C {lab_pin.sym} 960 6530 0 0 {name=l330 lab=vss}
C {capa.sym} 1080 6500 0 0 {name=CW10 m=1 value=5f}
C {lab_pin.sym} 1080 6470 0 0 {name=l331 lab=q1}
C {lab_pin.sym} 1080 6530 0 0 {name=l332 lab=vss}
C {capa.sym} 1200 6500 0 0 {name=CW11 m=1 value=5f}
C {lab_pin.sym} 1200 6470 0 0 {name=l333 lab=q2}
C {lab_pin.sym} 1200 6530 0 0 {name=l334 lab=vss}
C {capa.sym} 1320 6500 0 0 {name=CW12 m=1 value=5f}
C {lab_pin.sym} 1320 6470 0 0 {name=l335 lab=q3}
C {lab_pin.sym} 1320 6530 0 0 {name=l336 lab=vss}
C {capa.sym} 1440 6500 0 0 {name=CW13 m=1 value=5f}
C {lab_pin.sym} 1440 6470 0 0 {name=l337 lab=q4}
C {lab_pin.sym} 1440 6530 0 0 {name=l338 lab=vss}
C {capa.sym} 1560 6500 0 0 {name=CW14 m=1 value=2f}
C {lab_pin.sym} 1560 6470 0 0 {name=l339 lab=qb0}
C {lab_pin.sym} 1560 6530 0 0 {name=l340 lab=vss}
C {capa.sym} 1680 6500 0 0 {name=CW15 m=1 value=2f}
C {lab_pin.sym} 1680 6470 0 0 {name=l341 lab=qb1}
C {lab_pin.sym} 1680 6530 0 0 {name=l342 lab=vss}
C {capa.sym} 1800 6500 0 0 {name=CW16 m=1 value=2f}
C {lab_pin.sym} 1800 6470 0 0 {name=l343 lab=qb2}
C {lab_pin.sym} 1800 6530 0 0 {name=l344 lab=vss}
C {capa.sym} 1920 6500 0 0 {name=CW17 m=1 value=2f}
C {lab_pin.sym} 1920 6470 0 0 {name=l345 lab=qb3}
C {lab_pin.sym} 1920 6530 0 0 {name=l346 lab=vss}
C {capa.sym} 2040 6500 0 0 {name=CW18 m=1 value=2f}
C {lab_pin.sym} 2040 6470 0 0 {name=l347 lab=qb4}
C {lab_pin.sym} 2040 6530 0 0 {name=l348 lab=vss}
C {capa.sym} 2160 6500 0 0 {name=CW19 m=1 value=1f}
C {lab_pin.sym} 2160 6470 0 0 {name=l349 lab=x0}
C {lab_pin.sym} 2160 6530 0 0 {name=l350 lab=vss}
C {capa.sym} 2280 6500 0 0 {name=CW20 m=1 value=1f}
C {lab_pin.sym} 2280 6470 0 0 {name=l351 lab=x1}
C {lab_pin.sym} 2280 6530 0 0 {name=l352 lab=vss}
C {capa.sym} 2400 6500 0 0 {name=CW21 m=1 value=1f}
C {lab_pin.sym} 2400 6470 0 0 {name=l353 lab=x2}
C {lab_pin.sym} 2400 6530 0 0 {name=l354 lab=vss}
C {capa.sym} 2520 6500 0 0 {name=CW22 m=1 value=1f}
C {lab_pin.sym} 2520 6470 0 0 {name=l355 lab=x3}
C {lab_pin.sym} 2520 6530 0 0 {name=l356 lab=vss}
C {capa.sym} 2640 6500 0 0 {name=CW23 m=1 value=1f}
C {lab_pin.sym} 2640 6470 0 0 {name=l357 lab=x4}
C {lab_pin.sym} 2640 6530 0 0 {name=l358 lab=vss}
C {capa.sym} 2760 6500 0 0 {name=CW24 m=1 value=1f}
C {lab_pin.sym} 2760 6470 0 0 {name=l359 lab=y0}
C {lab_pin.sym} 2760 6530 0 0 {name=l360 lab=vss}
C {capa.sym} 2880 6500 0 0 {name=CW25 m=1 value=1f}
C {lab_pin.sym} 2880 6470 0 0 {name=l361 lab=y1}
C {lab_pin.sym} 2880 6530 0 0 {name=l362 lab=vss}
C {capa.sym} 3000 6500 0 0 {name=CW26 m=1 value=1f}
C {lab_pin.sym} 3000 6470 0 0 {name=l363 lab=y2}
C {lab_pin.sym} 3000 6530 0 0 {name=l364 lab=vss}
C {capa.sym} 3120 6500 0 0 {name=CW27 m=1 value=1f}
C {lab_pin.sym} 3120 6470 0 0 {name=l365 lab=y3}
C {lab_pin.sym} 3120 6530 0 0 {name=l366 lab=vss}
C {capa.sym} 3240 6500 0 0 {name=CW28 m=1 value=1f}
C {lab_pin.sym} 3240 6470 0 0 {name=l367 lab=y4}
C {lab_pin.sym} 3240 6530 0 0 {name=l368 lab=vss}
C {capa.sym} 3360 6500 0 0 {name=CW29 m=1 value=5f}
C {lab_pin.sym} 3360 6470 0 0 {name=l369 lab=j0}
C {lab_pin.sym} 3360 6530 0 0 {name=l370 lab=vss}
C {capa.sym} 3480 6500 0 0 {name=CW30 m=1 value=5f}
C {lab_pin.sym} 3480 6470 0 0 {name=l371 lab=j1}
C {lab_pin.sym} 3480 6530 0 0 {name=l372 lab=vss}
C {capa.sym} 3600 6500 0 0 {name=CW31 m=1 value=5f}
C {lab_pin.sym} 3600 6470 0 0 {name=l373 lab=j2}
C {lab_pin.sym} 3600 6530 0 0 {name=l374 lab=vss}
C {capa.sym} 3720 6500 0 0 {name=CW32 m=1 value=5f}
C {lab_pin.sym} 3720 6470 0 0 {name=l375 lab=j3}
C {lab_pin.sym} 3720 6530 0 0 {name=l376 lab=vss}
C {capa.sym} 3840 6500 0 0 {name=CW33 m=1 value=5f}
C {lab_pin.sym} 3840 6470 0 0 {name=l377 lab=j4}
C {lab_pin.sym} 3840 6530 0 0 {name=l378 lab=vss}
C {capa.sym} 3960 6500 0 0 {name=CW34 m=1 value=5f}
C {lab_pin.sym} 3960 6470 0 0 {name=l379 lab=l2}
C {lab_pin.sym} 3960 6530 0 0 {name=l380 lab=vss}
C {capa.sym} 4080 6500 0 0 {name=CW35 m=1 value=10f}
C {lab_pin.sym} 4080 6470 0 0 {name=l381 lab=refclk}
C {lab_pin.sym} 4080 6530 0 0 {name=l382 lab=vss}
C {capa.sym} 4200 6500 0 0 {name=CW36 m=1 value=5f}
C {lab_pin.sym} 4200 6470 0 0 {name=l383 lab=d2s}
C {lab_pin.sym} 4200 6530 0 0 {name=l384 lab=vss}
