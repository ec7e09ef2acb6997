v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sq_quadflop: Q sampled on the rising edge of I} -400 -500 0 0 0.4 0.4 {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -420 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -400 0 0 {name=p3 lab=vbp}
C {ipin.sym} -400 -380 0 0 {name=p4 lab=ip}
C {ipin.sym} -400 -360 0 0 {name=p5 lab=in}
C {ipin.sym} -400 -340 0 0 {name=p6 lab=qp}
C {ipin.sym} -400 -320 0 0 {name=p7 lab=qn}
C {opin.sym} -400 -300 0 0 {name=p8 lab=sense}
T {flop A master, tracks Q while I is low} 0 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 100 100 0 0 {name=RLmap W=0.35 L=17 model=res_high_po spiceprefix=X mult=1}
T {load, 0.35 V swing} 120 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 130 0 0 {name=l1 lab=ma_p}
C {lab_pin.sym} 100 70 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 80 100 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 100 0 0 {name=RLman W=0.35 L=17 model=res_high_po spiceprefix=X mult=1}
T {load, 0.35 V swing} 420 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 130 0 0 {name=l4 lab=ma_n}
C {lab_pin.sym} 400 70 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 380 100 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MDmap L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {data pair} 740 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 70 0 0 {name=l7 lab=ma_n}
C {lab_pin.sym} 680 100 0 0 {name=l8 lab=gd_qp}
C {lab_pin.sym} 720 130 0 0 {name=l9 lab=st_ma}
C {lab_pin.sym} 720 100 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MDman L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {data pair} 1040 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 70 0 0 {name=l11 lab=ma_p}
C {lab_pin.sym} 980 100 0 0 {name=l12 lab=gd_qn}
C {lab_pin.sym} 1020 130 0 0 {name=l13 lab=st_ma}
C {lab_pin.sym} 1020 100 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=MLmap L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {hold pair} 1340 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 70 0 0 {name=l15 lab=ma_n}
C {lab_pin.sym} 1280 100 0 0 {name=l16 lab=ma_p}
C {lab_pin.sym} 1320 130 0 0 {name=l17 lab=sh_ma}
C {lab_pin.sym} 1320 100 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=MLman L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {hold pair} 1640 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 70 0 0 {name=l19 lab=ma_p}
C {lab_pin.sym} 1580 100 0 0 {name=l20 lab=ma_n}
C {lab_pin.sym} 1620 130 0 0 {name=l21 lab=sh_ma}
C {lab_pin.sym} 1620 100 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 100 0 0 {name=MKmat L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clock pair, steers the tail} 1940 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 70 0 0 {name=l23 lab=st_ma}
C {lab_pin.sym} 1880 100 0 0 {name=l24 lab=gc_in}
C {lab_pin.sym} 1920 130 0 0 {name=l25 lab=tl_ma}
C {lab_pin.sym} 1920 100 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2260 100 0 0 {name=MKmah L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clock pair, steers the tail} 2300 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 2280 70 0 0 {name=l27 lab=sh_ma}
C {lab_pin.sym} 2240 100 0 0 {name=l28 lab=gc_ip}
C {lab_pin.sym} 2280 130 0 0 {name=l29 lab=tl_ma}
C {lab_pin.sym} 2280 100 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2620 100 0 0 {name=MTma L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {tail, 20 uA} 2660 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 2640 70 0 0 {name=l31 lab=tl_ma}
C {lab_pin.sym} 2600 100 0 0 {name=l32 lab=nbias}
C {lab_pin.sym} 2640 130 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 2640 100 0 0 {name=l34 lab=vss}
T {flop A slave} 0 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 100 600 0 0 {name=RLsap W=0.35 L=17 model=res_high_po spiceprefix=X mult=1}
T {load, 0.35 V swing} 120 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 630 0 0 {name=l35 lab=sa_p}
C {lab_pin.sym} 100 570 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 80 600 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 600 0 0 {name=RLsan W=0.35 L=17 model=res_high_po spiceprefix=X mult=1}
T {load, 0.35 V swing} 420 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 630 0 0 {name=l38 lab=sa_n}
C {lab_pin.sym} 400 570 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 380 600 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=MDsap L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {data pair} 740 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 570 0 0 {name=l41 lab=sa_n}
C {lab_pin.sym} 680 600 0 0 {name=l42 lab=ma_p}
C {lab_pin.sym} 720 630 0 0 {name=l43 lab=st_sa}
C {lab_pin.sym} 720 600 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MDsan L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {data pair} 1040 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 570 0 0 {name=l45 lab=sa_p}
C {lab_pin.sym} 980 600 0 0 {name=l46 lab=ma_n}
C {lab_pin.sym} 1020 630 0 0 {name=l47 lab=st_sa}
C {lab_pin.sym} 1020 600 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=MLsap L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {hold pair} 1340 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 570 0 0 {name=l49 lab=sa_n}
C {lab_pin.sym} 1280 600 0 0 {name=l50 lab=sa_p}
C {lab_pin.sym} 1320 630 0 0 {name=l51 lab=sh_sa}
C {lab_pin.sym} 1320 600 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MLsan L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {hold pair} 1640 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 570 0 0 {name=l53 lab=sa_p}
C {lab_pin.sym} 1580 600 0 0 {name=l54 lab=sa_n}
C {lab_pin.sym} 1620 630 0 0 {name=l55 lab=sh_sa}
C {lab_pin.sym} 1620 600 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 600 0 0 {name=MKsat L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clock pair, steers the tail} 1940 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 570 0 0 {name=l57 lab=st_sa}
C {lab_pin.sym} 1880 600 0 0 {name=l58 lab=gc_ip}
C {lab_pin.sym} 1920 630 0 0 {name=l59 lab=tl_sa}
C {lab_pin.sym} 1920 600 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2260 600 0 0 {name=MKsah L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clock pair, steers the tail} 2300 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 2280 570 0 0 {name=l61 lab=sh_sa}
C {lab_pin.sym} 2240 600 0 0 {name=l62 lab=gc_in}
C {lab_pin.sym} 2280 630 0 0 {name=l63 lab=tl_sa}
C {lab_pin.sym} 2280 600 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2620 600 0 0 {name=MTsa L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {tail, 20 uA} 2660 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 2640 570 0 0 {name=l65 lab=tl_sa}
C {lab_pin.sym} 2600 600 0 0 {name=l66 lab=nbias}
C {lab_pin.sym} 2640 630 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 2640 600 0 0 {name=l68 lab=vss}
T {flop B master, equal load on core Q} 0 960 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 100 1100 0 0 {name=RLmbp W=0.35 L=17 model=res_high_po spiceprefix=X mult=1}
T {load, 0.35 V swing} 120 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 1130 0 0 {name=l69 lab=mb_p}
C {lab_pin.sym} 100 1070 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 80 1100 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 1100 0 0 {name=RLmbn W=0.35 L=17 model=res_high_po spiceprefix=X mult=1}
T {load, 0.35 V swing} 420 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 1130 0 0 {name=l72 lab=mb_n}
C {lab_pin.sym} 400 1070 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 380 1100 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 1100 0 0 {name=MDmbp L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {data pair} 740 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 1070 0 0 {name=l75 lab=mb_n}
C {lab_pin.sym} 680 1100 0 0 {name=l76 lab=gd_ip}
C {lab_pin.sym} 720 1130 0 0 {name=l77 lab=st_mb}
C {lab_pin.sym} 720 1100 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1100 0 0 {name=MDmbn L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {data pair} 1040 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 1070 0 0 {name=l79 lab=mb_p}
C {lab_pin.sym} 980 1100 0 0 {name=l80 lab=gd_in}
C {lab_pin.sym} 1020 1130 0 0 {name=l81 lab=st_mb}
C {lab_pin.sym} 1020 1100 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1100 0 0 {name=MLmbp L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {hold pair} 1340 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 1070 0 0 {name=l83 lab=mb_n}
C {lab_pin.sym} 1280 1100 0 0 {name=l84 lab=mb_p}
C {lab_pin.sym} 1320 1130 0 0 {name=l85 lab=sh_mb}
C {lab_pin.sym} 1320 1100 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1100 0 0 {name=MLmbn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {hold pair} 1640 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1070 0 0 {name=l87 lab=mb_p}
C {lab_pin.sym} 1580 1100 0 0 {name=l88 lab=mb_n}
C {lab_pin.sym} 1620 1130 0 0 {name=l89 lab=sh_mb}
C {lab_pin.sym} 1620 1100 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1100 0 0 {name=MKmbt L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clock pair, steers the tail} 1940 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 1070 0 0 {name=l91 lab=st_mb}
C {lab_pin.sym} 1880 1100 0 0 {name=l92 lab=gc_qn}
C {lab_pin.sym} 1920 1130 0 0 {name=l93 lab=tl_mb}
C {lab_pin.sym} 1920 1100 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2260 1100 0 0 {name=MKmbh L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clock pair, steers the tail} 2300 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 2280 1070 0 0 {name=l95 lab=sh_mb}
C {lab_pin.sym} 2240 1100 0 0 {name=l96 lab=gc_qp}
C {lab_pin.sym} 2280 1130 0 0 {name=l97 lab=tl_mb}
C {lab_pin.sym} 2280 1100 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2620 1100 0 0 {name=MTmb L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {tail, 20 uA} 2660 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 2640 1070 0 0 {name=l99 lab=tl_mb}
C {lab_pin.sym} 2600 1100 0 0 {name=l100 lab=nbias}
C {lab_pin.sym} 2640 1130 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 2640 1100 0 0 {name=l102 lab=vss}
T {flop B slave} 0 1460 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 100 1600 0 0 {name=RLsbp W=0.35 L=17 model=res_high_po spiceprefix=X mult=1}
T {load, 0.35 V swing} 120 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 1630 0 0 {name=l103 lab=sb_p}
C {lab_pin.sym} 100 1570 0 0 {name=l104 lab=vdd}
C {lab_pin.sym} 80 1600 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 1600 0 0 {name=RLsbn W=0.35 L=17 model=res_high_po spiceprefix=X mult=1}
T {load, 0.35 V swing} 420 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 1630 0 0 {name=l106 lab=sb_n}
C {lab_pin.sym} 400 1570 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 380 1600 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 1600 0 0 {name=MDsbp L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {data pair} 740 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 1570 0 0 {name=l109 lab=sb_n}
C {lab_pin.sym} 680 1600 0 0 {name=l110 lab=mb_p}
C {lab_pin.sym} 720 1630 0 0 {name=l111 lab=st_sb}
C {lab_pin.sym} 720 1600 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1600 0 0 {name=MDsbn L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {data pair} 1040 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 1570 0 0 {name=l113 lab=sb_p}
C {lab_pin.sym} 980 1600 0 0 {name=l114 lab=mb_n}
C {lab_pin.sym} 1020 1630 0 0 {name=l115 lab=st_sb}
C {lab_pin.sym} 1020 1600 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1600 0 0 {name=MLsbp L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {hold pair} 1340 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 1570 0 0 {name=l117 lab=sb_n}
C {lab_pin.sym} 1280 1600 0 0 {name=l118 lab=sb_p}
C {lab_pin.sym} 1320 1630 0 0 {name=l119 lab=sh_sb}
C {lab_pin.sym} 1320 1600 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1600 0 0 {name=MLsbn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {hold pair} 1640 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1570 0 0 {name=l121 lab=sb_p}
C {lab_pin.sym} 1580 1600 0 0 {name=l122 lab=sb_n}
C {lab_pin.sym} 1620 1630 0 0 {name=l123 lab=sh_sb}
C {lab_pin.sym} 1620 1600 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1600 0 0 {name=MKsbt L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clock pair, steers the tail} 1940 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 1570 0 0 {name=l125 lab=st_sb}
C {lab_pin.sym} 1880 1600 0 0 {name=l126 lab=gc_qp}
C {lab_pin.sym} 1920 1630 0 0 {name=l127 lab=tl_sb}
C {lab_pin.sym} 1920 1600 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2260 1600 0 0 {name=MKsbh L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clock pair, steers the tail} 2300 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 2280 1570 0 0 {name=l129 lab=sh_sb}
C {lab_pin.sym} 2240 1600 0 0 {name=l130 lab=gc_qn}
C {lab_pin.sym} 2280 1630 0 0 {name=l131 lab=tl_sb}
C {lab_pin.sym} 2280 1600 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2620 1600 0 0 {name=MTsb L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {tail, 20 uA} 2660 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 2640 1570 0 0 {name=l133 lab=tl_sb}
C {lab_pin.sym} 2600 1600 0 0 {name=l134 lab=nbias}
C {lab_pin.sym} 2640 1630 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 2640 1600 0 0 {name=l136 lab=vss}
T {AC coupling and input bias} 0 1960 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 2100 0 0 {name=CCipc model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
T {clock coupling, 32 fF} 120 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 2070 0 0 {name=l137 lab=ip}
C {lab_pin.sym} 100 2130 0 0 {name=l138 lab=gc_ip}
C {sky130_fd_pr/res_high_po.sym} 400 2100 0 0 {name=RBipc W=0.35 L=99 model=res_high_po spiceprefix=X mult=1}
T {clock bias, 100 kohm} 420 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 2130 0 0 {name=l139 lab=vck}
C {lab_pin.sym} 400 2070 0 0 {name=l140 lab=gc_ip}
C {lab_pin.sym} 380 2100 0 0 {name=l141 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 2100 0 0 {name=CCipd model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
T {data coupling, 18 fF} 720 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 2070 0 0 {name=l142 lab=ip}
C {lab_pin.sym} 700 2130 0 0 {name=l143 lab=gd_ip}
C {sky130_fd_pr/res_high_po.sym} 1000 2100 0 0 {name=RBipd W=0.35 L=99 model=res_high_po spiceprefix=X mult=1}
T {data bias, 100 kohm} 1020 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 2130 0 0 {name=l144 lab=vdt}
C {lab_pin.sym} 1000 2070 0 0 {name=l145 lab=gd_ip}
C {lab_pin.sym} 980 2100 0 0 {name=l146 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 2100 0 0 {name=CCinc model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
T {clock coupling, 32 fF} 1320 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 2070 0 0 {name=l147 lab=in}
C {lab_pin.sym} 1300 2130 0 0 {name=l148 lab=gc_in}
C {sky130_fd_pr/res_high_po.sym} 1600 2100 0 0 {name=RBinc W=0.35 L=99 model=res_high_po spiceprefix=X mult=1}
T {clock bias, 100 kohm} 1620 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 2130 0 0 {name=l149 lab=vck}
C {lab_pin.sym} 1600 2070 0 0 {name=l150 lab=gc_in}
C {lab_pin.sym} 1580 2100 0 0 {name=l151 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 2100 0 0 {name=CCind model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
T {data coupling, 18 fF} 1920 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 2070 0 0 {name=l152 lab=in}
C {lab_pin.sym} 1900 2130 0 0 {name=l153 lab=gd_in}
C {sky130_fd_pr/res_high_po.sym} 2200 2100 0 0 {name=RBind W=0.35 L=99 model=res_high_po spiceprefix=X mult=1}
T {data bias, 100 kohm} 2220 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 2200 2130 0 0 {name=l154 lab=vdt}
C {lab_pin.sym} 2200 2070 0 0 {name=l155 lab=gd_in}
C {lab_pin.sym} 2180 2100 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 2100 0 0 {name=CCqpc model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
T {clock coupling, 32 fF} 2520 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 2500 2070 0 0 {name=l157 lab=qp}
C {lab_pin.sym} 2500 2130 0 0 {name=l158 lab=gc_qp}
C {sky130_fd_pr/res_high_po.sym} 2800 2100 0 0 {name=RBqpc W=0.35 L=99 model=res_high_po spiceprefix=X mult=1}
T {clock bias, 100 kohm} 2820 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 2800 2130 0 0 {name=l159 lab=vck}
C {lab_pin.sym} 2800 2070 0 0 {name=l160 lab=gc_qp}
C {lab_pin.sym} 2780 2100 0 0 {name=l161 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 2100 0 0 {name=CCqpd model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
T {data coupling, 18 fF} 3120 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 3100 2070 0 0 {name=l162 lab=qp}
C {lab_pin.sym} 3100 2130 0 0 {name=l163 lab=gd_qp}
C {sky130_fd_pr/res_high_po.sym} 3400 2100 0 0 {name=RBqpd W=0.35 L=99 model=res_high_po spiceprefix=X mult=1}
T {data bias, 100 kohm} 3420 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 3400 2130 0 0 {name=l164 lab=vdt}
C {lab_pin.sym} 3400 2070 0 0 {name=l165 lab=gd_qp}
C {lab_pin.sym} 3380 2100 0 0 {name=l166 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 2400 0 0 {name=CCqnc model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
T {clock coupling, 32 fF} 120 2390 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 2370 0 0 {name=l167 lab=qn}
C {lab_pin.sym} 100 2430 0 0 {name=l168 lab=gc_qn}
C {sky130_fd_pr/res_high_po.sym} 400 2400 0 0 {name=RBqnc W=0.35 L=99 model=res_high_po spiceprefix=X mult=1}
T {clock bias, 100 kohm} 420 2390 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 2430 0 0 {name=l169 lab=vck}
C {lab_pin.sym} 400 2370 0 0 {name=l170 lab=gc_qn}
C {lab_pin.sym} 380 2400 0 0 {name=l171 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 2400 0 0 {name=CCqnd model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
T {data coupling, 18 fF} 720 2390 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 2370 0 0 {name=l172 lab=qn}
C {lab_pin.sym} 700 2430 0 0 {name=l173 lab=gd_qn}
C {sky130_fd_pr/res_high_po.sym} 1000 2400 0 0 {name=RBqnd W=0.35 L=99 model=res_high_po spiceprefix=X mult=1}
T {data bias, 100 kohm} 1020 2390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 2430 0 0 {name=l174 lab=vdt}
C {lab_pin.sym} 1000 2370 0 0 {name=l175 lab=gd_qn}
C {lab_pin.sym} 980 2400 0 0 {name=l176 lab=vss}
T {input bias ladder, 8 uA} 0 2760 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 100 2900 0 0 {name=RLAD1 W=0.35 L=55 model=res_high_po spiceprefix=X mult=1}
T {data inputs at 1.35 V} 120 2890 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 2930 0 0 {name=l177 lab=vdt}
C {lab_pin.sym} 100 2870 0 0 {name=l178 lab=vdd}
C {lab_pin.sym} 80 2900 0 0 {name=l179 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 2900 0 0 {name=RLAD2 W=0.35 L=49 model=res_high_po spiceprefix=X mult=1}
T {clock inputs at 0.95 V} 420 2890 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 2930 0 0 {name=l180 lab=vck}
C {lab_pin.sym} 400 2870 0 0 {name=l181 lab=vdt}
C {lab_pin.sym} 380 2900 0 0 {name=l182 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 2900 0 0 {name=RLAD3 W=0.35 L=118 model=res_high_po spiceprefix=X mult=1}
T {ladder foot} 720 2890 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 2930 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 700 2870 0 0 {name=l184 lab=vck}
C {lab_pin.sym} 680 2900 0 0 {name=l185 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 2900 0 0 {name=CVDT model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {decoupling, 200 fF} 1020 2890 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 2870 0 0 {name=l186 lab=vdt}
C {lab_pin.sym} 1000 2930 0 0 {name=l187 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 2900 0 0 {name=CVCK model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {decoupling, 200 fF} 1320 2890 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 2870 0 0 {name=l188 lab=vck}
C {lab_pin.sym} 1300 2930 0 0 {name=l189 lab=vss}
T {tail bias from vbp} 0 3260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 3400 0 0 {name=MPB L=1 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {50 uA from vbp} 140 3390 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 3430 0 0 {name=l190 lab=nbias}
C {lab_pin.sym} 80 3400 0 0 {name=l191 lab=vbp}
C {lab_pin.sym} 120 3370 0 0 {name=l192 lab=vdd}
C {lab_pin.sym} 120 3400 0 0 {name=l193 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 3400 0 0 {name=MNB L=1 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {tail reference, 2.5x the tails} 440 3390 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 3370 0 0 {name=l194 lab=nbias}
C {lab_pin.sym} 380 3400 0 0 {name=l195 lab=nbias}
C {lab_pin.sym} 420 3430 0 0 {name=l196 lab=vss}
C {lab_pin.sym} 420 3400 0 0 {name=l197 lab=vss}
T {CML to CMOS, 10 uA} 0 3760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 3900 0 0 {name=MC1 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {input pair on the slave} 140 3890 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 3870 0 0 {name=l198 lab=c1}
C {lab_pin.sym} 80 3900 0 0 {name=l199 lab=sa_p}
C {lab_pin.sym} 120 3930 0 0 {name=l200 lab=ct}
C {lab_pin.sym} 120 3900 0 0 {name=l201 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 3900 0 0 {name=MC2 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {input pair on the slave} 460 3890 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 3870 0 0 {name=l202 lab=c2}
C {lab_pin.sym} 400 3900 0 0 {name=l203 lab=sa_n}
C {lab_pin.sym} 440 3930 0 0 {name=l204 lab=ct}
C {lab_pin.sym} 440 3900 0 0 {name=l205 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 740 3900 0 0 {name=MCT L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {tail, 10 uA} 780 3890 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 3870 0 0 {name=l206 lab=ct}
C {lab_pin.sym} 720 3900 0 0 {name=l207 lab=nbias}
C {lab_pin.sym} 760 3930 0 0 {name=l208 lab=vss}
C {lab_pin.sym} 760 3900 0 0 {name=l209 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 3900 0 0 {name=MCP1 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {unit mirror} 1080 3890 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 3930 0 0 {name=l210 lab=c1}
C {lab_pin.sym} 1020 3900 0 0 {name=l211 lab=c1}
C {lab_pin.sym} 1060 3870 0 0 {name=l212 lab=vdd}
C {lab_pin.sym} 1060 3900 0 0 {name=l213 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1340 3900 0 0 {name=MCP2 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {unit mirror} 1380 3890 0 0 0.2 0.2 {}
C {lab_pin.sym} 1360 3930 0 0 {name=l214 lab=c2}
C {lab_pin.sym} 1320 3900 0 0 {name=l215 lab=c2}
C {lab_pin.sym} 1360 3870 0 0 {name=l216 lab=vdd}
C {lab_pin.sym} 1360 3900 0 0 {name=l217 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1640 3900 0 0 {name=MCP3 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {unit mirror} 1680 3890 0 0 0.2 0.2 {}
C {lab_pin.sym} 1660 3930 0 0 {name=l218 lab=c3}
C {lab_pin.sym} 1620 3900 0 0 {name=l219 lab=c1}
C {lab_pin.sym} 1660 3870 0 0 {name=l220 lab=vdd}
C {lab_pin.sym} 1660 3900 0 0 {name=l221 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1940 3900 0 0 {name=MCP4 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {rail-to-rail output node} 1980 3890 0 0 0.2 0.2 {}
C {lab_pin.sym} 1960 3930 0 0 {name=l222 lab=cout}
C {lab_pin.sym} 1920 3900 0 0 {name=l223 lab=c2}
C {lab_pin.sym} 1960 3870 0 0 {name=l224 lab=vdd}
C {lab_pin.sym} 1960 3900 0 0 {name=l225 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2260 3900 0 0 {name=MCN3 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {unit mirror} 2300 3890 0 0 0.2 0.2 {}
C {lab_pin.sym} 2280 3870 0 0 {name=l226 lab=c3}
C {lab_pin.sym} 2240 3900 0 0 {name=l227 lab=c3}
C {lab_pin.sym} 2280 3930 0 0 {name=l228 lab=vss}
C {lab_pin.sym} 2280 3900 0 0 {name=l229 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2560 3900 0 0 {name=MCN4 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {unit mirror} 2600 3890 0 0 0.2 0.2 {}
C {lab_pin.sym} 2580 3870 0 0 {name=l230 lab=cout}
C {lab_pin.sym} 2540 3900 0 0 {name=l231 lab=c3}
C {lab_pin.sym} 2580 3930 0 0 {name=l232 lab=vss}
C {lab_pin.sym} 2580 3900 0 0 {name=l233 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2860 3900 0 0 {name=MPO L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {output inverter} 2900 3890 0 0 0.2 0.2 {}
C {lab_pin.sym} 2880 3930 0 0 {name=l234 lab=sense}
C {lab_pin.sym} 2840 3900 0 0 {name=l235 lab=cout}
C {lab_pin.sym} 2880 3870 0 0 {name=l236 lab=vdd}
C {lab_pin.sym} 2880 3900 0 0 {name=l237 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3160 3900 0 0 {name=MNO L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {output inverter} 3200 3890 0 0 0.2 0.2 {}
C {lab_pin.sym} 3180 3870 0 0 {name=l238 lab=sense}
C {lab_pin.sym} 3140 3900 0 0 {name=l239 lab=cout}
C {lab_pin.sym} 3180 3930 0 0 {name=l240 lab=vss}
C {lab_pin.sym} 3180 3900 0 0 {name=l241 lab=vss}
T {estimated wire loads} 0 4260 0 0 0.3 0.3 {}
C {capa.sym} 100 4400 0 0 {name=CW1 m=1 value=3f}
C {lab_pin.sym} 100 4370 0 0 {name=l242 lab=ma_p}
C {lab_pin.sym} 100 4430 0 0 {name=l243 lab=vss}
C {capa.sym} 200 4400 0 0 {name=CW2 m=1 value=3f}
C {lab_pin.sym} 200 4370 0 0 {name=l244 lab=ma_n}
C {lab_pin.sym} 200 4430 0 0 {name=l245 lab=vss}
C {capa.sym} 300 4400 0 0 {name=CW3 m=1 value=1f}
C {lab_pin.sym} 300 4370 0 0 {name=l246 lab=tl_ma}
C {lab_pin.sym} 300 4430 0 0 {name=l247 lab=vss}
C {capa.sym} 400 4400 0 0 {name=CW4 m=1 value=1f}
C {lab_pin.sym} 400 4370 0 0 {name=l248 lab=st_ma}
C {lab_pin.sym} 400 4430 0 0 {name=l249 lab=vss}
C {capa.sym} 500 4400 0 0 {name=CW5 m=1 value=1f}
C {lab_pin.sym} 500 4370 0 0 {name=l250 lab=sh_ma}
C {lab_pin.sym} 500 4430 0 0 {name=l251 lab=vss}
C {capa.sym} 600 4400 0 0 {name=CW6 m=1 value=3f}
C {lab_pin.sym} 600 4370 0 0 {name=l252 lab=sa_p}
C {lab_pin.sym} 600 4430 0 0 {name=l253 lab=vss}
C {capa.sym} 700 4400 0 0 {name=CW7 m=1 value=3f}
C {lab_pin.sym} 700 4370 0 0 {name=l254 lab=sa_n}
C {lab_pin.sym} 700 4430 0 0 {name=l255 lab=vss}
C {capa.sym} 800 4400 0 0 {name=CW8 m=1 value=1f}
C {lab_pin.sym} 800 4370 0 0 {name=l256 lab=tl_sa}
C {lab_pin.sym} 800 4430 0 0 {name=l257 lab=vss}
C {capa.sym} 900 4400 0 0 {name=CW9 m=1 value=1f}
C {lab_pin.sym} 900 4370 0 0 {name=l258 lab=st_sa}
C {lab_pin.sym} 900 4430 0 0 {name=l259 lab=vss}
C {capa.sym} 1000 4400 0 0 {name=CW10 m=1 value=1f}
C {lab_pin.sym} 1000 4370 0 0 {name=l260 lab=sh_sa}
C {lab_pin.sym} 1000 4430 0 0 {name=l261 lab=vss}
C {capa.sym} 1100 4400 0 0 {name=CW11 m=1 value=3f}
C {lab_pin.sym} 1100 4370 0 0 {name=l262 lab=mb_p}
C {lab_pin.sym} 1100 4430 0 0 {name=l263 lab=vss}
C {capa.sym} 1200 4400 0 0 {name=CW12 m=1 value=3f}
C {lab_pin.sym} 1200 4370 0 0 {name=l264 lab=mb_n}
C {lab_pin.sym} 1200 4430 0 0 {name=l265 lab=vss}
C {capa.sym} 100 4550 0 0 {name=CW13 m=1 value=1f}
C {lab_pin.sym} 100 4520 0 0 {name=l266 lab=tl_mb}
C {lab_pin.sym} 100 4580 0 0 {name=l267 lab=vss}
C {capa.sym} 200 4550 0 0 {name=CW14 m=1 value=1f}
C {lab_pin.sym} 200 4520 0 0 {name=l268 lab=st_mb}
C {lab_pin.sym} 200 4580 0 0 {name=l269 lab=vss}
C {capa.sym} 300 4550 0 0 {name=CW15 m=1 value=1f}
C {lab_pin.sym} 300 4520 0 0 {name=l270 lab=sh_mb}
C {lab_pin.sym} 300 4580 0 0 {name=l271 lab=vss}
C {capa.sym} 400 4550 0 0 {name=CW16 m=1 value=3f}
C {lab_pin.sym} 400 4520 0 0 {name=l272 lab=sb_p}
C {lab_pin.sym} 400 4580 0 0 {name=l273 lab=vss}
C {capa.sym} 500 4550 0 0 {name=CW17 m=1 value=3f}
C {lab_pin.sym} 500 4520 0 0 {name=l274 lab=sb_n}
C {lab_pin.sym} 500 4580 0 0 {name=l275 lab=vss}
C {capa.sym} 600 4550 0 0 {name=CW18 m=1 value=1f}
C {lab_pin.sym} 600 4520 0 0 {name=l276 lab=tl_sb}
C {lab_pin.sym} 600 4580 0 0 {name=l277 lab=vss}
C {capa.sym} 700 4550 0 0 {name=CW19 m=1 value=1f}
C {lab_pin.sym} 700 4520 0 0 {name=l278 lab=st_sb}
C {lab_pin.sym} 700 4580 0 0 {name=l279 lab=vss}
C {capa.sym} 800 4550 0 0 {name=CW20 m=1 value=1f}
C {lab_pin.sym} 800 4520 0 0 {name=l280 lab=sh_sb}
C {lab_pin.sym} 800 4580 0 0 {name=l281 lab=vss}
C {capa.sym} 900 4550 0 0 {name=CW21 m=1 value=5f}
C {lab_pin.sym} 900 4520 0 0 {name=l282 lab=ip}
C {lab_pin.sym} 900 4580 0 0 {name=l283 lab=vss}
C {capa.sym} 1000 4550 0 0 {name=CW22 m=1 value=2f}
C {lab_pin.sym} 1000 4520 0 0 {name=l284 lab=gc_ip}
C {lab_pin.sym} 1000 4580 0 0 {name=l285 lab=vss}
C {capa.sym} 1100 4550 0 0 {name=CW23 m=1 value=2f}
C {lab_pin.sym} 1100 4520 0 0 {name=l286 lab=gd_ip}
C {lab_pin.sym} 1100 4580 0 0 {name=l287 lab=vss}
C {capa.sym} 1200 4550 0 0 {name=CW24 m=1 value=5f}
C {lab_pin.sym} 1200 4520 0 0 {name=l288 lab=in}
C {lab_pin.sym} 1200 4580 0 0 {name=l289 lab=vss}
C {capa.sym} 100 4700 0 0 {name=CW25 m=1 value=2f}
C {lab_pin.sym} 100 4670 0 0 {name=l290 lab=gc_in}
C {lab_pin.sym} 100 4730 0 0 {name=l291 lab=vss}
C {capa.sym} 200 4700 0 0 {name=CW26 m=1 value=2f}
C {lab_pin.sym} 200 4670 0 0 {name=l292 lab=gd_in}
C {lab_pin.sym} 200 4730 0 0 {name=l293 lab=vss}
C {capa.sym} 300 4700 0 0 {name=CW27 m=1 value=5f}
C {lab_pin.sym} 300 4670 0 0 {name=l294 lab=qp}
C {lab_pin.sym} 300 4730 0 0 {name=l295 lab=vss}
C {capa.sym} 400 4700 0 0 {name=CW28 m=1 value=2f}
C {lab_pin.sym} 400 4670 0 0 {name=l296 lab=gc_qp}
C {lab_pin.sym} 400 4730 0 0 {name=l297 lab=vss}
C {capa.sym} 500 4700 0 0 {name=CW29 m=1 value=2f}
C {lab_pin.sym} 500 4670 0 0 {name=l298 lab=gd_qp}
C {lab_pin.sym} 500 4730 0 0 {name=l299 lab=vss}
C {capa.sym} 600 4700 0 0 {name=CW30 m=1 value=5f}
C {lab_pin.sym} 600 4670 0 0 {name=l300 lab=qn}
C {lab_pin.sym} 600 4730 0 0 {name=l301 lab=vss}
C {capa.sym} 700 4700 0 0 {name=CW31 m=1 value=2f}
C {lab_pin.sym} 700 4670 0 0 {name=l302 lab=gc_qn}
C {lab_pin.sym} 700 4730 0 0 {name=l303 lab=vss}
C {capa.sym} 800 4700 0 0 {name=CW32 m=1 value=2f}
C {lab_pin.sym} 800 4670 0 0 {name=l304 lab=gd_qn}
C {lab_pin.sym} 800 4730 0 0 {name=l305 lab=vss}
C {capa.sym} 900 4700 0 0 {name=CW33 m=1 value=5f}
C {lab_pin.sym} 900 4670 0 0 {name=l306 lab=vdt}
C {lab_pin.sym} 900 4730 0 0 {name=l307 lab=vss}
C {capa.sym} 1000 4700 0 0 {name=CW34 m=1 value=5f}
C {lab_pin.sym} 1000 4670 0 0 {name=l308 lab=vck}
C {lab_pin.sym} 1000 4730 0 0 {name=l309 lab=vss}
C {capa.sym} 1100 4700 0 0 {name=CW35 m=1 value=5f}
C {lab_pin.sym} 1100 4670 0 0 {name=l310 lab=nbias}
C {lab_pin.sym} 1100 4730 0 0 {name=l311 lab=vss}
C {capa.sym} 1200 4700 0 0 {name=CW36 m=1 value=1f}
C {lab_pin.sym} 1200 4670 0 0 {name=l312 lab=c1}
C {lab_pin.sym} 1200 4730 0 0 {name=l313 lab=vss}
C {capa.sym} 100 4850 0 0 {name=CW37 m=1 value=1f}
C {lab_pin.sym} 100 4820 0 0 {name=l314 lab=c2}
C {lab_pin.sym} 100 4880 0 0 {name=l315 lab=vss}
C {capa.sym} 200 4850 0 0 {name=CW38 m=1 value=1f}
C {lab_pin.sym} 200 4820 0 0 {name=l316 lab=c3}
C {lab_pin.sym} 200 4880 0 0 {name=l317 lab=vss}
C {capa.sym} 300 4850 0 0 {name=CW39 m=1 value=1f}
C {lab_pin.sym} 300 4820 0 0 {name=l318 lab=ct}
C {lab_pin.sym} 300 4880 0 0 {name=l319 lab=vss}
C {capa.sym} 400 4850 0 0 {name=CW40 m=1 value=1f}
C {lab_pin.sym} 400 4820 0 0 {name=l320 lab=cout}
C {lab_pin.sym} 400 4880 0 0 {name=l321 lab=vss}
C {capa.sym} 500 4850 0 0 {name=CW41 m=1 value=5f}
C {lab_pin.sym} 500 4820 0 0 {name=l322 lab=sense}
C {lab_pin.sym} 500 4880 0 0 {name=l323 lab=vss}
