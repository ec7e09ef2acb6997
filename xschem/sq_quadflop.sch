v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sq_quadflop: Q sampled on the rising edge of I} -400 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -340 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -320 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -300 0 0 {name=p3 lab=vbp}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=ip}
C {ipin.sym} -400 -260 0 0 {name=p5 lab=in}
C {ipin.sym} -400 -240 0 0 {name=p6 lab=qp}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=qn}
C {opin.sym} -400 -200 0 0 {name=p8 lab=sense}
T {flop A master, tracks Q while I is low} 0 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 -500 0 0 {name=RLmap W=0.35 L=17 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -530 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -470 0 0 {name=l2 lab=ma_p}
C {lab_pin.sym} -20 -500 0 0 {name=l3 lab=vss}
T {load, 0.35 V swing} 20 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 -500 0 0 {name=RLman W=0.35 L=17 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -530 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 200 -470 0 0 {name=l5 lab=ma_n}
C {lab_pin.sym} 180 -500 0 0 {name=l6 lab=vss}
T {load, 0.35 V swing} 220 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MDmap L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -330 0 0 {name=l7 lab=ma_n}
C {lab_pin.sym} 20 -270 0 0 {name=l8 lab=st_ma}
C {lab_pin.sym} -20 -300 0 0 {name=l9 lab=gd_qp}
C {lab_pin.sym} 20 -300 0 0 {name=l10 lab=vss}
T {data pair} 40 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=MDman L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -330 0 0 {name=l11 lab=ma_p}
C {lab_pin.sym} 220 -270 0 0 {name=l12 lab=st_ma}
C {lab_pin.sym} 180 -300 0 0 {name=l13 lab=gd_qn}
C {lab_pin.sym} 220 -300 0 0 {name=l14 lab=vss}
T {data pair} 240 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=MLmap L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -330 0 0 {name=l15 lab=ma_n}
C {lab_pin.sym} 420 -270 0 0 {name=l16 lab=sh_ma}
C {lab_pin.sym} 380 -300 0 0 {name=l17 lab=ma_p}
C {lab_pin.sym} 420 -300 0 0 {name=l18 lab=vss}
T {hold pair} 440 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MLman L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -330 0 0 {name=l19 lab=ma_p}
C {lab_pin.sym} 620 -270 0 0 {name=l20 lab=sh_ma}
C {lab_pin.sym} 580 -300 0 0 {name=l21 lab=ma_n}
C {lab_pin.sym} 620 -300 0 0 {name=l22 lab=vss}
T {hold pair} 640 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MKmat L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -130 0 0 {name=l23 lab=st_ma}
C {lab_pin.sym} 20 -70 0 0 {name=l24 lab=tl_ma}
C {lab_pin.sym} -20 -100 0 0 {name=l25 lab=gc_in}
C {lab_pin.sym} 20 -100 0 0 {name=l26 lab=vss}
T {clock pair, steers the tail} 40 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MKmah L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -130 0 0 {name=l27 lab=sh_ma}
C {lab_pin.sym} 420 -70 0 0 {name=l28 lab=tl_ma}
C {lab_pin.sym} 380 -100 0 0 {name=l29 lab=gc_ip}
C {lab_pin.sym} 420 -100 0 0 {name=l30 lab=vss}
T {clock pair, steers the tail} 440 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MTma L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 70 0 0 {name=l31 lab=tl_ma}
C {lab_pin.sym} 20 130 0 0 {name=l32 lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l33 lab=nbias}
C {lab_pin.sym} 20 100 0 0 {name=l34 lab=vss}
T {tail, 20 uA} 40 90 0 0 0.2 0.2 {}
T {flop A slave} 900 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 900 -500 0 0 {name=RLsap W=0.35 L=17 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -530 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 900 -470 0 0 {name=l36 lab=sa_p}
C {lab_pin.sym} 880 -500 0 0 {name=l37 lab=vss}
T {load, 0.35 V swing} 920 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 -500 0 0 {name=RLsan W=0.35 L=17 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -530 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 1100 -470 0 0 {name=l39 lab=sa_n}
C {lab_pin.sym} 1080 -500 0 0 {name=l40 lab=vss}
T {load, 0.35 V swing} 1120 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=MDsap L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -330 0 0 {name=l41 lab=sa_n}
C {lab_pin.sym} 920 -270 0 0 {name=l42 lab=st_sa}
C {lab_pin.sym} 880 -300 0 0 {name=l43 lab=ma_p}
C {lab_pin.sym} 920 -300 0 0 {name=l44 lab=vss}
T {data pair} 940 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -300 0 0 {name=MDsan L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -330 0 0 {name=l45 lab=sa_p}
C {lab_pin.sym} 1120 -270 0 0 {name=l46 lab=st_sa}
C {lab_pin.sym} 1080 -300 0 0 {name=l47 lab=ma_n}
C {lab_pin.sym} 1120 -300 0 0 {name=l48 lab=vss}
T {data pair} 1140 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -300 0 0 {name=MLsap L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -330 0 0 {name=l49 lab=sa_n}
C {lab_pin.sym} 1320 -270 0 0 {name=l50 lab=sh_sa}
C {lab_pin.sym} 1280 -300 0 0 {name=l51 lab=sa_p}
C {lab_pin.sym} 1320 -300 0 0 {name=l52 lab=vss}
T {hold pair} 1340 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -300 0 0 {name=MLsan L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -330 0 0 {name=l53 lab=sa_p}
C {lab_pin.sym} 1520 -270 0 0 {name=l54 lab=sh_sa}
C {lab_pin.sym} 1480 -300 0 0 {name=l55 lab=sa_n}
C {lab_pin.sym} 1520 -300 0 0 {name=l56 lab=vss}
T {hold pair} 1540 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=MKsat L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -130 0 0 {name=l57 lab=st_sa}
C {lab_pin.sym} 920 -70 0 0 {name=l58 lab=tl_sa}
C {lab_pin.sym} 880 -100 0 0 {name=l59 lab=gc_ip}
C {lab_pin.sym} 920 -100 0 0 {name=l60 lab=vss}
T {clock pair, steers the tail} 940 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=MKsah L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -130 0 0 {name=l61 lab=sh_sa}
C {lab_pin.sym} 1320 -70 0 0 {name=l62 lab=tl_sa}
C {lab_pin.sym} 1280 -100 0 0 {name=l63 lab=gc_in}
C {lab_pin.sym} 1320 -100 0 0 {name=l64 lab=vss}
T {clock pair, steers the tail} 1340 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MTsa L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 70 0 0 {name=l65 lab=tl_sa}
C {lab_pin.sym} 920 130 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 880 100 0 0 {name=l67 lab=nbias}
C {lab_pin.sym} 920 100 0 0 {name=l68 lab=vss}
T {tail, 20 uA} 940 90 0 0 0.2 0.2 {}
T {flop B master, equal load on core Q} 1800 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1800 -500 0 0 {name=RLmbp W=0.35 L=17 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -530 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1800 -470 0 0 {name=l70 lab=mb_p}
C {lab_pin.sym} 1780 -500 0 0 {name=l71 lab=vss}
T {load, 0.35 V swing} 1820 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 -500 0 0 {name=RLmbn W=0.35 L=17 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -530 0 0 {name=l72 lab=vdd}
C {lab_pin.sym} 2000 -470 0 0 {name=l73 lab=mb_n}
C {lab_pin.sym} 1980 -500 0 0 {name=l74 lab=vss}
T {load, 0.35 V swing} 2020 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -300 0 0 {name=MDmbp L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -330 0 0 {name=l75 lab=mb_n}
C {lab_pin.sym} 1820 -270 0 0 {name=l76 lab=st_mb}
C {lab_pin.sym} 1780 -300 0 0 {name=l77 lab=gd_ip}
C {lab_pin.sym} 1820 -300 0 0 {name=l78 lab=vss}
T {data pair} 1840 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -300 0 0 {name=MDmbn L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 -330 0 0 {name=l79 lab=mb_p}
C {lab_pin.sym} 2020 -270 0 0 {name=l80 lab=st_mb}
C {lab_pin.sym} 1980 -300 0 0 {name=l81 lab=gd_in}
C {lab_pin.sym} 2020 -300 0 0 {name=l82 lab=vss}
T {data pair} 2040 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -300 0 0 {name=MLmbp L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 -330 0 0 {name=l83 lab=mb_n}
C {lab_pin.sym} 2220 -270 0 0 {name=l84 lab=sh_mb}
C {lab_pin.sym} 2180 -300 0 0 {name=l85 lab=mb_p}
C {lab_pin.sym} 2220 -300 0 0 {name=l86 lab=vss}
T {hold pair} 2240 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -300 0 0 {name=MLmbn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 -330 0 0 {name=l87 lab=mb_p}
C {lab_pin.sym} 2420 -270 0 0 {name=l88 lab=sh_mb}
C {lab_pin.sym} 2380 -300 0 0 {name=l89 lab=mb_n}
C {lab_pin.sym} 2420 -300 0 0 {name=l90 lab=vss}
T {hold pair} 2440 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -100 0 0 {name=MKmbt L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -130 0 0 {name=l91 lab=st_mb}
C {lab_pin.sym} 1820 -70 0 0 {name=l92 lab=tl_mb}
C {lab_pin.sym} 1780 -100 0 0 {name=l93 lab=gc_qn}
C {lab_pin.sym} 1820 -100 0 0 {name=l94 lab=vss}
T {clock pair, steers the tail} 1840 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -100 0 0 {name=MKmbh L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 -130 0 0 {name=l95 lab=sh_mb}
C {lab_pin.sym} 2220 -70 0 0 {name=l96 lab=tl_mb}
C {lab_pin.sym} 2180 -100 0 0 {name=l97 lab=gc_qp}
C {lab_pin.sym} 2220 -100 0 0 {name=l98 lab=vss}
T {clock pair, steers the tail} 2240 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=MTmb L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 70 0 0 {name=l99 lab=tl_mb}
C {lab_pin.sym} 1820 130 0 0 {name=l100 lab=vss}
C {lab_pin.sym} 1780 100 0 0 {name=l101 lab=nbias}
C {lab_pin.sym} 1820 100 0 0 {name=l102 lab=vss}
T {tail, 20 uA} 1840 90 0 0 0.2 0.2 {}
T {flop B slave} 2700 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 2700 -500 0 0 {name=RLsbp W=0.35 L=17 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2700 -530 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 2700 -470 0 0 {name=l104 lab=sb_p}
C {lab_pin.sym} 2680 -500 0 0 {name=l105 lab=vss}
T {load, 0.35 V swing} 2720 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2900 -500 0 0 {name=RLsbn W=0.35 L=17 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2900 -530 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 2900 -470 0 0 {name=l107 lab=sb_n}
C {lab_pin.sym} 2880 -500 0 0 {name=l108 lab=vss}
T {load, 0.35 V swing} 2920 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -300 0 0 {name=MDsbp L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2720 -330 0 0 {name=l109 lab=sb_n}
C {lab_pin.sym} 2720 -270 0 0 {name=l110 lab=st_sb}
C {lab_pin.sym} 2680 -300 0 0 {name=l111 lab=mb_p}
C {lab_pin.sym} 2720 -300 0 0 {name=l112 lab=vss}
T {data pair} 2740 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -300 0 0 {name=MDsbn L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2920 -330 0 0 {name=l113 lab=sb_p}
C {lab_pin.sym} 2920 -270 0 0 {name=l114 lab=st_sb}
C {lab_pin.sym} 2880 -300 0 0 {name=l115 lab=mb_n}
C {lab_pin.sym} 2920 -300 0 0 {name=l116 lab=vss}
T {data pair} 2940 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -300 0 0 {name=MLsbp L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3120 -330 0 0 {name=l117 lab=sb_n}
C {lab_pin.sym} 3120 -270 0 0 {name=l118 lab=sh_sb}
C {lab_pin.sym} 3080 -300 0 0 {name=l119 lab=sb_p}
C {lab_pin.sym} 3120 -300 0 0 {name=l120 lab=vss}
T {hold pair} 3140 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -300 0 0 {name=MLsbn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3320 -330 0 0 {name=l121 lab=sb_p}
C {lab_pin.sym} 3320 -270 0 0 {name=l122 lab=sh_sb}
C {lab_pin.sym} 3280 -300 0 0 {name=l123 lab=sb_n}
C {lab_pin.sym} 3320 -300 0 0 {name=l124 lab=vss}
T {hold pair} 3340 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -100 0 0 {name=MKsbt L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2720 -130 0 0 {name=l125 lab=st_sb}
C {lab_pin.sym} 2720 -70 0 0 {name=l126 lab=tl_sb}
C {lab_pin.sym} 2680 -100 0 0 {name=l127 lab=gc_qp}
C {lab_pin.sym} 2720 -100 0 0 {name=l128 lab=vss}
T {clock pair, steers the tail} 2740 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -100 0 0 {name=MKsbh L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3120 -130 0 0 {name=l129 lab=sh_sb}
C {lab_pin.sym} 3120 -70 0 0 {name=l130 lab=tl_sb}
C {lab_pin.sym} 3080 -100 0 0 {name=l131 lab=gc_qn}
C {lab_pin.sym} 3120 -100 0 0 {name=l132 lab=vss}
T {clock pair, steers the tail} 3140 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 100 0 0 {name=MTsb L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2720 70 0 0 {name=l133 lab=tl_sb}
C {lab_pin.sym} 2720 130 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 2680 100 0 0 {name=l135 lab=nbias}
C {lab_pin.sym} 2720 100 0 0 {name=l136 lab=vss}
T {tail, 20 uA} 2740 90 0 0 0.2 0.2 {}
T {AC coupling and input bias} 0 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 700 0 0 {name=CCipc model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 670 0 0 {name=l137 lab=ip}
C {lab_pin.sym} 0 730 0 0 {name=l138 lab=gc_ip}
T {clock coupling, 32 fF} 20 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=RBipc W=0.35 L=99 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 870 0 0 {name=l139 lab=gc_ip}
C {lab_pin.sym} 0 930 0 0 {name=l140 lab=vck}
C {lab_pin.sym} -20 900 0 0 {name=l141 lab=vss}
T {clock bias, 100 kohm} 20 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 700 0 0 {name=CCipd model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 670 0 0 {name=l142 lab=ip}
C {lab_pin.sym} 200 730 0 0 {name=l143 lab=gd_ip}
T {data coupling, 18 fF} 220 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 900 0 0 {name=RBipd W=0.35 L=99 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 870 0 0 {name=l144 lab=gd_ip}
C {lab_pin.sym} 200 930 0 0 {name=l145 lab=vdt}
C {lab_pin.sym} 180 900 0 0 {name=l146 lab=vss}
T {data bias, 100 kohm} 220 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 700 0 0 {name=CCinc model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 670 0 0 {name=l147 lab=in}
C {lab_pin.sym} 400 730 0 0 {name=l148 lab=gc_in}
T {clock coupling, 32 fF} 420 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 900 0 0 {name=RBinc W=0.35 L=99 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 870 0 0 {name=l149 lab=gc_in}
C {lab_pin.sym} 400 930 0 0 {name=l150 lab=vck}
C {lab_pin.sym} 380 900 0 0 {name=l151 lab=vss}
T {clock bias, 100 kohm} 420 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 700 0 0 {name=CCind model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 670 0 0 {name=l152 lab=in}
C {lab_pin.sym} 600 730 0 0 {name=l153 lab=gd_in}
T {data coupling, 18 fF} 620 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 900 0 0 {name=RBind W=0.35 L=99 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 870 0 0 {name=l154 lab=gd_in}
C {lab_pin.sym} 600 930 0 0 {name=l155 lab=vdt}
C {lab_pin.sym} 580 900 0 0 {name=l156 lab=vss}
T {data bias, 100 kohm} 620 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 700 0 0 {name=CCqpc model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 670 0 0 {name=l157 lab=qp}
C {lab_pin.sym} 800 730 0 0 {name=l158 lab=gc_qp}
T {clock coupling, 32 fF} 820 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 900 0 0 {name=RBqpc W=0.35 L=99 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 870 0 0 {name=l159 lab=gc_qp}
C {lab_pin.sym} 800 930 0 0 {name=l160 lab=vck}
C {lab_pin.sym} 780 900 0 0 {name=l161 lab=vss}
T {clock bias, 100 kohm} 820 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 700 0 0 {name=CCqpd model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 670 0 0 {name=l162 lab=qp}
C {lab_pin.sym} 1000 730 0 0 {name=l163 lab=gd_qp}
T {data coupling, 18 fF} 1020 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 900 0 0 {name=RBqpd W=0.35 L=99 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 870 0 0 {name=l164 lab=gd_qp}
C {lab_pin.sym} 1000 930 0 0 {name=l165 lab=vdt}
C {lab_pin.sym} 980 900 0 0 {name=l166 lab=vss}
T {data bias, 100 kohm} 1020 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 700 0 0 {name=CCqnc model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 670 0 0 {name=l167 lab=qn}
C {lab_pin.sym} 1200 730 0 0 {name=l168 lab=gc_qn}
T {clock coupling, 32 fF} 1220 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 900 0 0 {name=RBqnc W=0.35 L=99 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 870 0 0 {name=l169 lab=gc_qn}
C {lab_pin.sym} 1200 930 0 0 {name=l170 lab=vck}
C {lab_pin.sym} 1180 900 0 0 {name=l171 lab=vss}
T {clock bias, 100 kohm} 1220 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 700 0 0 {name=CCqnd model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 670 0 0 {name=l172 lab=qn}
C {lab_pin.sym} 1400 730 0 0 {name=l173 lab=gd_qn}
T {data coupling, 18 fF} 1420 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 900 0 0 {name=RBqnd W=0.35 L=99 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 870 0 0 {name=l174 lab=gd_qn}
C {lab_pin.sym} 1400 930 0 0 {name=l175 lab=vdt}
C {lab_pin.sym} 1380 900 0 0 {name=l176 lab=vss}
T {data bias, 100 kohm} 1420 890 0 0 0.2 0.2 {}
T {input bias ladder, 8 uA} 1800 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1800 700 0 0 {name=RLAD1 W=0.35 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 670 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 1800 730 0 0 {name=l178 lab=vdt}
C {lab_pin.sym} 1780 700 0 0 {name=l179 lab=vss}
T {data inputs at 1.35 V} 1820 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 900 0 0 {name=RLAD2 W=0.35 L=49 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 870 0 0 {name=l180 lab=vdt}
C {lab_pin.sym} 1800 930 0 0 {name=l181 lab=vck}
C {lab_pin.sym} 1780 900 0 0 {name=l182 lab=vss}
T {clock inputs at 0.95 V} 1820 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 1100 0 0 {name=RLAD3 W=0.35 L=118 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1070 0 0 {name=l183 lab=vck}
C {lab_pin.sym} 1800 1130 0 0 {name=l184 lab=vss}
C {lab_pin.sym} 1780 1100 0 0 {name=l185 lab=vss}
T {ladder foot} 1820 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 800 0 0 {name=CVDT model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 770 0 0 {name=l186 lab=vdt}
C {lab_pin.sym} 2000 830 0 0 {name=l187 lab=vss}
T {decoupling, 200 fF} 2020 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 800 0 0 {name=CVCK model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 770 0 0 {name=l188 lab=vck}
C {lab_pin.sym} 2200 830 0 0 {name=l189 lab=vss}
T {decoupling, 200 fF} 2220 790 0 0 0.2 0.2 {}
T {tail bias from vbp} 2600 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 700 0 0 {name=MPB L=1 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 730 0 0 {name=l190 lab=nbias}
C {lab_pin.sym} 2620 670 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 2580 700 0 0 {name=l192 lab=vbp}
C {lab_pin.sym} 2620 700 0 0 {name=l193 lab=vdd}
T {50 uA from vbp} 2640 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 900 0 0 {name=MNB L=1 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 870 0 0 {name=l194 lab=nbias}
C {lab_pin.sym} 2620 930 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 2580 900 0 0 {name=l196 lab=nbias}
C {lab_pin.sym} 2620 900 0 0 {name=l197 lab=vss}
T {tail reference, 2.5x the tails} 2640 890 0 0 0.2 0.2 {}
T {CML to CMOS, 10 uA} 3400 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 900 0 0 {name=MC1 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3420 870 0 0 {name=l198 lab=c1}
C {lab_pin.sym} 3420 930 0 0 {name=l199 lab=ct}
C {lab_pin.sym} 3380 900 0 0 {name=l200 lab=sa_p}
C {lab_pin.sym} 3420 900 0 0 {name=l201 lab=vss}
T {input pair on the slave} 3440 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 900 0 0 {name=MC2 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3620 870 0 0 {name=l202 lab=c2}
C {lab_pin.sym} 3620 930 0 0 {name=l203 lab=ct}
C {lab_pin.sym} 3580 900 0 0 {name=l204 lab=sa_n}
C {lab_pin.sym} 3620 900 0 0 {name=l205 lab=vss}
T {input pair on the slave} 3640 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1100 0 0 {name=MCT L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3420 1070 0 0 {name=l206 lab=ct}
C {lab_pin.sym} 3420 1130 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 3380 1100 0 0 {name=l208 lab=nbias}
C {lab_pin.sym} 3420 1100 0 0 {name=l209 lab=vss}
T {tail, 10 uA} 3440 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 700 0 0 {name=MCP1 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3420 730 0 0 {name=l210 lab=c1}
C {lab_pin.sym} 3420 670 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 3380 700 0 0 {name=l212 lab=c1}
C {lab_pin.sym} 3420 700 0 0 {name=l213 lab=vdd}
T {unit mirror} 3440 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 700 0 0 {name=MCP2 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3620 730 0 0 {name=l214 lab=c2}
C {lab_pin.sym} 3620 670 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 3580 700 0 0 {name=l216 lab=c2}
C {lab_pin.sym} 3620 700 0 0 {name=l217 lab=vdd}
T {unit mirror} 3640 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 700 0 0 {name=MCP3 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3820 730 0 0 {name=l218 lab=c3}
C {lab_pin.sym} 3820 670 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 3780 700 0 0 {name=l220 lab=c1}
C {lab_pin.sym} 3820 700 0 0 {name=l221 lab=vdd}
T {unit mirror} 3840 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 700 0 0 {name=MCP4 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4020 730 0 0 {name=l222 lab=cout}
C {lab_pin.sym} 4020 670 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} 3980 700 0 0 {name=l224 lab=c2}
C {lab_pin.sym} 4020 700 0 0 {name=l225 lab=vdd}
T {rail-to-rail output node} 4040 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 900 0 0 {name=MCN3 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3820 870 0 0 {name=l226 lab=c3}
C {lab_pin.sym} 3820 930 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 3780 900 0 0 {name=l228 lab=c3}
C {lab_pin.sym} 3820 900 0 0 {name=l229 lab=vss}
T {unit mirror} 3840 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 900 0 0 {name=MCN4 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4020 870 0 0 {name=l230 lab=cout}
C {lab_pin.sym} 4020 930 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 3980 900 0 0 {name=l232 lab=c3}
C {lab_pin.sym} 4020 900 0 0 {name=l233 lab=vss}
T {unit mirror} 4040 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4300 700 0 0 {name=MPO L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4320 730 0 0 {name=l234 lab=sense}
C {lab_pin.sym} 4320 670 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 4280 700 0 0 {name=l236 lab=cout}
C {lab_pin.sym} 4320 700 0 0 {name=l237 lab=vdd}
T {output inverter} 4340 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 900 0 0 {name=MNO L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4320 870 0 0 {name=l238 lab=sense}
C {lab_pin.sym} 4320 930 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 4280 900 0 0 {name=l240 lab=cout}
C {lab_pin.sym} 4320 900 0 0 {name=l241 lab=vss}
T {output inverter} 4340 890 0 0 0.2 0.2 {}
T {estimated wire loads} 0 1440 0 0 0.3 0.3 {}
C {capa.sym} 0 1500 0 0 {name=CW1 m=1 value=3f}
C {lab_pin.sym} 0 1470 0 0 {name=l242 lab=ma_p}
C {lab_pin.sym} 0 1530 0 0 {name=l243 lab=vss}
C {capa.sym} 80 1500 0 0 {name=CW2 m=1 value=3f}
C {lab_pin.sym} 80 1470 0 0 {name=l244 lab=ma_n}
C {lab_pin.sym} 80 1530 0 0 {name=l245 lab=vss}
C {capa.sym} 160 1500 0 0 {name=CW3 m=1 value=1f}
C {lab_pin.sym} 160 1470 0 0 {name=l246 lab=tl_ma}
C {lab_pin.sym} 160 1530 0 0 {name=l247 lab=vss}
C {capa.sym} 240 1500 0 0 {name=CW4 m=1 value=1f}
C {lab_pin.sym} 240 1470 0 0 {name=l248 lab=st_ma}
C {lab_pin.sym} 240 1530 0 0 {name=l249 lab=vss}
C {capa.sym} 320 1500 0 0 {name=CW5 m=1 value=1f}
C {lab_pin.sym} 320 1470 0 0 {name=l250 lab=sh_ma}
C {lab_pin.sym} 320 1530 0 0 {name=l251 lab=vss}
C {capa.sym} 400 1500 0 0 {name=CW6 m=1 value=3f}
C {lab_pin.sym} 400 1470 0 0 {name=l252 lab=sa_p}
C {lab_pin.sym} 400 1530 0 0 {name=l253 lab=vss}
C {capa.sym} 480 1500 0 0 {name=CW7 m=1 value=3f}
C {lab_pin.sym} 480 1470 0 0 {name=l254 lab=sa_n}
C {lab_pin.sym} 480 1530 0 0 {name=l255 lab=vss}
C {capa.sym} 560 1500 0 0 {name=CW8 m=1 value=1f}
C {lab_pin.sym} 560 1470 0 0 {name=l256 lab=tl_sa}
C {lab_pin.sym} 560 1530 0 0 {name=l257 lab=vss}
C {capa.sym} 640 1500 0 0 {name=CW9 m=1 value=1f}
C {lab_pin.sym} 640 1470 0 0 {name=l258 lab=st_sa}
C {lab_pin.sym} 640 1530 0 0 {name=l259 lab=vss}
C {capa.sym} 720 1500 0 0 {name=CW10 m=1 value=1f}
C {lab_pin.sym} 720 1470 0 0 {name=l260 lab=sh_sa}
C {lab_pin.sym} 720 1530 0 0 {name=l261 lab=vss}
C {capa.sym} 0 1620 0 0 {name=CW11 m=1 value=3f}
C {lab_pin.sym} 0 1590 0 0 {name=l262 lab=mb_p}
C {lab_pin.sym} 0 1650 0 0 {name=l263 lab=vss}
C {capa.sym} 80 1620 0 0 {name=CW12 m=1 value=3f}
C {lab_pin.sym} 80 1590 0 0 {name=l264 lab=mb_n}
C {lab_pin.sym} 80 1650 0 0 {name=l265 lab=vss}
C {capa.sym} 160 1620 0 0 {name=CW13 m=1 value=1f}
C {lab_pin.sym} 160 1590 0 0 {name=l266 lab=tl_mb}
C {lab_pin.sym} 160 1650 0 0 {name=l267 lab=vss}
C {capa.sym} 240 1620 0 0 {name=CW14 m=1 value=1f}
C {lab_pin.sym} 240 1590 0 0 {name=l268 lab=st_mb}
C {lab_pin.sym} 240 1650 0 0 {name=l269 lab=vss}
C {capa.sym} 320 1620 0 0 {name=CW15 m=1 value=1f}
C {lab_pin.sym} 320 1590 0 0 {name=l270 lab=sh_mb}
C {lab_pin.sym} 320 1650 0 0 {name=l271 lab=vss}
C {capa.sym} 400 1620 0 0 {name=CW16 m=1 value=3f}
C {lab_pin.sym} 400 1590 0 0 {name=l272 lab=sb_p}
C {lab_pin.sym} 400 1650 0 0 {name=l273 lab=vss}
C {capa.sym} 480 1620 0 0 {name=CW17 m=1 value=3f}
C {lab_pin.sym} 480 1590 0 0 {name=l274 lab=sb_n}
C {lab_pin.sym} 480 1650 0 0 {name=l275 lab=vss}
C {capa.sym} 560 1620 0 0 {name=CW18 m=1 value=1f}
C {lab_pin.sym} 560 1590 0 0 {name=l276 lab=tl_sb}
C {lab_pin.sym} 560 1650 0 0 {name=l277 lab=vss}
C {capa.sym} 640 1620 0 0 {name=CW19 m=1 value=1f}
C {lab_pin.sym} 640 1590 0 0 {name=l278 lab=st_sb}
C {lab_pin.sym} 640 1650 0 0 {name=l279 lab=vss}
C {capa.sym} 720 1620 0 0 {name=CW20 m=1 value=1f}
C {lab_pin.sym} 720 1590 0 0 {name=l280 lab=sh_sb}
C {lab_pin.sym} 720 1650 0 0 {name=l281 lab=vss}
C {capa.sym} 0 1740 0 0 {name=CW21 m=1 value=5f}
C {lab_pin.sym} 0 1710 0 0 {name=l282 lab=ip}
C {lab_pin.sym} 0 1770 0 0 {name=l283 lab=vss}
C {capa.sym} 80 1740 0 0 {name=CW22 m=1 value=2f}
C {lab_pin.sym} 80 1710 0 0 {name=l284 lab=gc_ip}
C {lab_pin.sym} 80 1770 0 0 {name=l285 lab=vss}
C {capa.sym} 160 1740 0 0 {name=CW23 m=1 value=2f}
C {lab_pin.sym} 160 1710 0 0 {name=l286 lab=gd_ip}
C {lab_pin.sym} 160 1770 0 0 {name=l287 lab=vss}
C {capa.sym} 240 1740 0 0 {name=CW24 m=1 value=5f}
C {lab_pin.sym} 240 1710 0 0 {name=l288 lab=in}
C {lab_pin.sym} 240 1770 0 0 {name=l289 lab=vss}
C {capa.sym} 320 1740 0 0 {name=CW25 m=1 value=2f}
C {lab_pin.sym} 320 1710 0 0 {name=l290 lab=gc_in}
C {lab_pin.sym} 320 1770 0 0 {name=l291 lab=vss}
C {capa.sym} 400 1740 0 0 {name=CW26 m=1 value=2f}
C {lab_pin.sym} 400 1710 0 0 {name=l292 lab=gd_in}
C {lab_pin.sym} 400 1770 0 0 {name=l293 lab=vss}
C {capa.sym} 480 1740 0 0 {name=CW27 m=1 value=5f}
C {lab_pin.sym} 480 1710 0 0 {name=l294 lab=qp}
C {lab_pin.sym} 480 1770 0 0 {name=l295 lab=vss}
C {capa.sym} 560 1740 0 0 {name=CW28 m=1 value=2f}
C {lab_pin.sym} 560 1710 0 0 {name=l296 lab=gc_qp}
C {lab_pin.sym} 560 1770 0 0 {name=l297 lab=vss}
C {capa.sym} 640 1740 0 0 {name=CW29 m=1 value=2f}
C {lab_pin.sym} 640 1710 0 0 {name=l298 lab=gd_qp}
C {lab_pin.sym} 640 1770 0 0 {name=l299 lab=vss}
C {capa.sym} 720 1740 0 0 {name=CW30 m=1 value=5f}
C {lab_pin.sym} 720 1710 0 0 {name=l300 lab=qn}
C {lab_pin.sym} 720 1770 0 0 {name=l301 lab=vss}
C {capa.sym} 0 1860 0 0 {name=CW31 m=1 value=2f}
C {lab_pin.sym} 0 1830 0 0 {name=l302 lab=gc_qn}
C {lab_pin.sym} 0 1890 0 0 {name=l303 lab=vss}
C {capa.sym} 80 1860 0 0 {name=CW32 m=1 value=2f}
C {lab_pin.sym} 80 1830 0 0 {name=l304 lab=gd_qn}
C {lab_pin.sym} 80 1890 0 0 {name=l305 lab=vss}
C {capa.sym} 160 1860 0 0 {name=CW33 m=1 value=5f}
C {lab_pin.sym} 160 1830 0 0 {name=l306 lab=vdt}
C {lab_pin.sym} 160 1890 0 0 {name=l307 lab=vss}
C {capa.sym} 240 1860 0 0 {name=CW34 m=1 value=5f}
C {lab_pin.sym} 240 1830 0 0 {name=l308 lab=vck}
C {lab_pin.sym} 240 1890 0 0 {name=l309 lab=vss}
C {capa.sym} 320 1860 0 0 {name=CW35 m=1 value=5f}
C {lab_pin.sym} 320 1830 0 0 {name=l310 lab=nbias}
C {lab_pin.sym} 320 1890 0 0 {name=l311 lab=vss}
C {capa.sym} 400 1860 0 0 {name=CW36 m=1 value=1f}
C {lab_pin.sym} 400 1830 0 0 {name=l312 lab=c1}
C {lab_pin.sym} 400 1890 0 0 {name=l313 lab=vss}
C {capa.sym} 480 1860 0 0 {name=CW37 m=1 value=1f}
C {lab_pin.sym} 480 1830 0 0 {name=l314 lab=c2}
C {lab_pin.sym} 480 1890 0 0 {name=l315 lab=vss}
C {capa.sym} 560 1860 0 0 {name=CW38 m=1 value=1f}
C {lab_pin.sym} 560 1830 0 0 {name=l316 lab=c3}
C {lab_pin.sym} 560 1890 0 0 {name=l317 lab=vss}
C {capa.sym} 640 1860 0 0 {name=CW39 m=1 value=1f}
C {lab_pin.sym} 640 1830 0 0 {name=l318 lab=ct}
C {lab_pin.sym} 640 1890 0 0 {name=l319 lab=vss}
C {capa.sym} 720 1860 0 0 {name=CW40 m=1 value=1f}
C {lab_pin.sym} 720 1830 0 0 {name=l320 lab=cout}
C {lab_pin.sym} 720 1890 0 0 {name=l321 lab=vss}
C {capa.sym} 0 1980 0 0 {name=CW41 m=1 value=5f}
C {lab_pin.sym} 0 1950 0 0 {name=l322 lab=sense}
C {lab_pin.sym} 0 2010 0 0 {name=l323 lab=vss}
