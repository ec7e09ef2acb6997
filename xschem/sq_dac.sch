v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sq_dac: 7-bit R-2R tuning DAC with output filter} -400 -500 0 0 0.4 0.4 {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -420 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -410 0 0 {name=p18 lab=vbp}
C {ipin.sym} -400 -400 0 0 {name=p3 lab=d0}
C {ipin.sym} -400 -380 0 0 {name=p4 lab=d1}
C {ipin.sym} -400 -360 0 0 {name=p5 lab=d2}
C {ipin.sym} -400 -340 0 0 {name=p6 lab=d3}
C {ipin.sym} -400 -320 0 0 {name=p7 lab=d4}
C {ipin.sym} -400 -300 0 0 {name=p8 lab=d5}
C {ipin.sym} -400 -280 0 0 {name=p9 lab=d6}
C {opin.sym} -400 -260 0 0 {name=p10 lab=vtune}
T {bit switches} 0 -40 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_2.sym} 100 100 0 0 {name=x0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {pre-inverter} 60 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 60 100 0 0 {name=l1 lab=d0}
C {lab_pin.sym} 140 100 0 0 {name=l2 lab=db0}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MP0 L=0.15 W=200 nf=16 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pull-up from the rail, about 40 ohm at tt, wide so its Ron stays near the pull-down's at ff_cold, where the rail is 0.98 V} 440 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 130 0 0 {name=l3 lab=s0}
C {lab_pin.sym} 380 100 0 0 {name=l4 lab=db0}
C {lab_pin.sym} 420 70 0 0 {name=l5 lab=vref}
C {lab_pin.sym} 420 100 0 0 {name=l6 lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} 740 100 0 0 {name=MN0 L=0.15 W=15 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pull-down, about 60 ohm at tt, in 5 um fingers (7.5 um ones broke the DC transfer at ff_cold)} 780 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 70 0 0 {name=l7 lab=s0}
C {lab_pin.sym} 720 100 0 0 {name=l8 lab=db0}
C {lab_pin.sym} 760 130 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 760 100 0 0 {name=l10 lab=vss}
C {sky130_stdcells/inv_2.sym} 1120 100 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {pre-inverter, as bit 0} 1080 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 100 0 0 {name=l11 lab=d1}
C {lab_pin.sym} 1160 100 0 0 {name=l12 lab=db1}
C {sky130_fd_pr/pfet_01v8.sym} 1420 100 0 0 {name=MP1 L=0.15 W=200 nf=16 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pull-up, as bit 0} 1460 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1440 130 0 0 {name=l13 lab=s1}
C {lab_pin.sym} 1400 100 0 0 {name=l14 lab=db1}
C {lab_pin.sym} 1440 70 0 0 {name=l15 lab=vref}
C {lab_pin.sym} 1440 100 0 0 {name=l16 lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} 1720 100 0 0 {name=MN1 L=0.15 W=15 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pull-down, as bit 0} 1760 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1740 70 0 0 {name=l17 lab=s1}
C {lab_pin.sym} 1700 100 0 0 {name=l18 lab=db1}
C {lab_pin.sym} 1740 130 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1740 100 0 0 {name=l20 lab=vss}
C {sky130_stdcells/inv_2.sym} 2020 100 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {pre-inverter, as bit 0} 1980 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1980 100 0 0 {name=l21 lab=d2}
C {lab_pin.sym} 2060 100 0 0 {name=l22 lab=db2}
C {sky130_fd_pr/pfet_01v8.sym} 2320 100 0 0 {name=MP2 L=0.15 W=200 nf=16 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pull-up, as bit 0} 2360 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 2340 130 0 0 {name=l23 lab=s2}
C {lab_pin.sym} 2300 100 0 0 {name=l24 lab=db2}
C {lab_pin.sym} 2340 70 0 0 {name=l25 lab=vref}
C {lab_pin.sym} 2340 100 0 0 {name=l26 lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} 2620 100 0 0 {name=MN2 L=0.15 W=15 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pull-down, as bit 0} 2660 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 2640 70 0 0 {name=l27 lab=s2}
C {lab_pin.sym} 2600 100 0 0 {name=l28 lab=db2}
C {lab_pin.sym} 2640 130 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 2640 100 0 0 {name=l30 lab=vss}
C {sky130_stdcells/inv_2.sym} 2920 100 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {pre-inverter, as bit 0} 2880 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2880 100 0 0 {name=l31 lab=d3}
C {lab_pin.sym} 2960 100 0 0 {name=l32 lab=db3}
C {sky130_fd_pr/pfet_01v8.sym} 3220 100 0 0 {name=MP3 L=0.15 W=200 nf=16 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pull-up, as bit 0} 3260 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 3240 130 0 0 {name=l33 lab=s3}
C {lab_pin.sym} 3200 100 0 0 {name=l34 lab=db3}
C {lab_pin.sym} 3240 70 0 0 {name=l35 lab=vref}
C {lab_pin.sym} 3240 100 0 0 {name=l36 lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} 100 400 0 0 {name=MN3 L=0.15 W=15 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pull-down, as bit 0} 140 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 370 0 0 {name=l37 lab=s3}
C {lab_pin.sym} 80 400 0 0 {name=l38 lab=db3}
C {lab_pin.sym} 120 430 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 120 400 0 0 {name=l40 lab=vss}
C {sky130_stdcells/inv_2.sym} 400 400 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {pre-inverter, as bit 0} 360 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 400 0 0 {name=l41 lab=d4}
C {lab_pin.sym} 440 400 0 0 {name=l42 lab=db4}
C {sky130_fd_pr/pfet_01v8.sym} 700 400 0 0 {name=MP4 L=0.15 W=200 nf=16 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pull-up, as bit 0} 740 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 430 0 0 {name=l43 lab=s4}
C {lab_pin.sym} 680 400 0 0 {name=l44 lab=db4}
C {lab_pin.sym} 720 370 0 0 {name=l45 lab=vref}
C {lab_pin.sym} 720 400 0 0 {name=l46 lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MN4 L=0.15 W=15 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pull-down, as bit 0} 1040 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 370 0 0 {name=l47 lab=s4}
C {lab_pin.sym} 980 400 0 0 {name=l48 lab=db4}
C {lab_pin.sym} 1020 430 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1020 400 0 0 {name=l50 lab=vss}
C {sky130_stdcells/inv_2.sym} 1300 400 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {pre-inverter, as bit 0} 1260 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 400 0 0 {name=l51 lab=d5}
C {lab_pin.sym} 1340 400 0 0 {name=l52 lab=db5}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=MP5 L=0.15 W=200 nf=16 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pull-up, as bit 0} 1640 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 430 0 0 {name=l53 lab=s5}
C {lab_pin.sym} 1580 400 0 0 {name=l54 lab=db5}
C {lab_pin.sym} 1620 370 0 0 {name=l55 lab=vref}
C {lab_pin.sym} 1620 400 0 0 {name=l56 lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} 1900 400 0 0 {name=MN5 L=0.15 W=15 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pull-down, as bit 0} 1940 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 370 0 0 {name=l57 lab=s5}
C {lab_pin.sym} 1880 400 0 0 {name=l58 lab=db5}
C {lab_pin.sym} 1920 430 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1920 400 0 0 {name=l60 lab=vss}
C {sky130_stdcells/inv_2.sym} 2200 400 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {pre-inverter, as bit 0} 2160 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 2160 400 0 0 {name=l61 lab=d6}
C {lab_pin.sym} 2240 400 0 0 {name=l62 lab=db6}
C {sky130_fd_pr/pfet_01v8.sym} 2500 400 0 0 {name=MP6 L=0.15 W=200 nf=16 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pull-up, as bit 0} 2540 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 430 0 0 {name=l63 lab=s6}
C {lab_pin.sym} 2480 400 0 0 {name=l64 lab=db6}
C {lab_pin.sym} 2520 370 0 0 {name=l65 lab=vref}
C {lab_pin.sym} 2520 400 0 0 {name=l66 lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} 2800 400 0 0 {name=MN6 L=0.15 W=15 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pull-down, as bit 0} 2840 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 370 0 0 {name=l67 lab=s6}
C {lab_pin.sym} 2780 400 0 0 {name=l68 lab=db6}
C {lab_pin.sym} 2820 430 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 2820 400 0 0 {name=l70 lab=vss}
T {charge dummies} 0 540 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_2.sym} 100 600 0 0 {name=xq0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {gate drive of the dummy, opposite to db0} 60 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 60 600 0 0 {name=l300 lab=db0}
C {lab_pin.sym} 140 600 0 0 {name=l301 lab=dd0}
C {sky130_fd_pr/pfet_01v8.sym} 350 600 0 0 {name=MQ0 L=0.15 W=100 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {half the pull-up, with source and drain on the rail, so it takes back the channel charge that the pull-up's gate edge puts on vref} 390 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 370 630 0 0 {name=l302 lab=vref}
C {lab_pin.sym} 370 570 0 0 {name=l303 lab=vref}
C {lab_pin.sym} 370 600 0 0 {name=l304 lab=vref}
C {lab_pin.sym} 330 600 0 0 {name=l305 lab=dd0}
C {sky130_stdcells/inv_2.sym} 600 600 0 0 {name=xq1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {as bit 0} 560 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 600 0 0 {name=l306 lab=db1}
C {lab_pin.sym} 640 600 0 0 {name=l307 lab=dd1}
C {sky130_fd_pr/pfet_01v8.sym} 850 600 0 0 {name=MQ1 L=0.15 W=100 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {dummy, as bit 0} 890 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 870 630 0 0 {name=l308 lab=vref}
C {lab_pin.sym} 870 570 0 0 {name=l309 lab=vref}
C {lab_pin.sym} 870 600 0 0 {name=l310 lab=vref}
C {lab_pin.sym} 830 600 0 0 {name=l311 lab=dd1}
C {sky130_stdcells/inv_2.sym} 1100 600 0 0 {name=xq2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {as bit 0} 1060 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 600 0 0 {name=l312 lab=db2}
C {lab_pin.sym} 1140 600 0 0 {name=l313 lab=dd2}
C {sky130_fd_pr/pfet_01v8.sym} 1350 600 0 0 {name=MQ2 L=0.15 W=100 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {dummy, as bit 0} 1390 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1370 630 0 0 {name=l314 lab=vref}
C {lab_pin.sym} 1370 570 0 0 {name=l315 lab=vref}
C {lab_pin.sym} 1370 600 0 0 {name=l316 lab=vref}
C {lab_pin.sym} 1330 600 0 0 {name=l317 lab=dd2}
C {sky130_stdcells/inv_2.sym} 1600 600 0 0 {name=xq3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {as bit 0} 1560 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 600 0 0 {name=l318 lab=db3}
C {lab_pin.sym} 1640 600 0 0 {name=l319 lab=dd3}
C {sky130_fd_pr/pfet_01v8.sym} 1850 600 0 0 {name=MQ3 L=0.15 W=100 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {dummy, as bit 0} 1890 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1870 630 0 0 {name=l320 lab=vref}
C {lab_pin.sym} 1870 570 0 0 {name=l321 lab=vref}
C {lab_pin.sym} 1870 600 0 0 {name=l322 lab=vref}
C {lab_pin.sym} 1830 600 0 0 {name=l323 lab=dd3}
C {sky130_stdcells/inv_2.sym} 2100 600 0 0 {name=xq4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {as bit 0} 2060 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 2060 600 0 0 {name=l324 lab=db4}
C {lab_pin.sym} 2140 600 0 0 {name=l325 lab=dd4}
C {sky130_fd_pr/pfet_01v8.sym} 2350 600 0 0 {name=MQ4 L=0.15 W=100 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {dummy, as bit 0} 2390 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 2370 630 0 0 {name=l326 lab=vref}
C {lab_pin.sym} 2370 570 0 0 {name=l327 lab=vref}
C {lab_pin.sym} 2370 600 0 0 {name=l328 lab=vref}
C {lab_pin.sym} 2330 600 0 0 {name=l329 lab=dd4}
C {sky130_stdcells/inv_2.sym} 2600 600 0 0 {name=xq5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {as bit 0} 2560 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 2560 600 0 0 {name=l330 lab=db5}
C {lab_pin.sym} 2640 600 0 0 {name=l331 lab=dd5}
C {sky130_fd_pr/pfet_01v8.sym} 2850 600 0 0 {name=MQ5 L=0.15 W=100 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {dummy, as bit 0} 2890 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 2870 630 0 0 {name=l332 lab=vref}
C {lab_pin.sym} 2870 570 0 0 {name=l333 lab=vref}
C {lab_pin.sym} 2870 600 0 0 {name=l334 lab=vref}
C {lab_pin.sym} 2830 600 0 0 {name=l335 lab=dd5}
C {sky130_stdcells/inv_2.sym} 3100 600 0 0 {name=xq6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {as bit 0} 3060 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 3060 600 0 0 {name=l336 lab=db6}
C {lab_pin.sym} 3140 600 0 0 {name=l337 lab=dd6}
C {sky130_fd_pr/pfet_01v8.sym} 3350 600 0 0 {name=MQ6 L=0.15 W=100 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {dummy, as bit 0} 3390 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 3370 630 0 0 {name=l338 lab=vref}
C {lab_pin.sym} 3370 570 0 0 {name=l339 lab=vref}
C {lab_pin.sym} 3370 600 0 0 {name=l340 lab=vref}
C {lab_pin.sym} 3330 600 0 0 {name=l341 lab=dd6}
T {R-2R ladder, R = 4 kohm, for an 8 ns output time constant into 2 pF} 0 760 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 100 900 0 0 {name=RL0A W=2 L=24 model=res_high_po spiceprefix=X mult=1}
T {2R leg, two units} 120 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 930 0 0 {name=l71 lab=m0}
C {lab_pin.sym} 100 870 0 0 {name=l72 lab=s0}
C {lab_pin.sym} 80 900 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 900 0 0 {name=RL0B W=2 L=24 model=res_high_po spiceprefix=X mult=1}
T {second unit of the 2R leg} 420 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 930 0 0 {name=l74 lab=n0}
C {lab_pin.sym} 400 870 0 0 {name=l75 lab=m0}
C {lab_pin.sym} 380 900 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 740 900 0 0 {name=RS0 W=2 L=24.15 model=res_high_po spiceprefix=X mult=1}
T {series R, one unit plus Ron/2, so the ladder stays exactly R-2R} 760 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 930 0 0 {name=l77 lab=n1}
C {lab_pin.sym} 740 870 0 0 {name=l78 lab=n0}
C {lab_pin.sym} 720 900 0 0 {name=l79 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1420 900 0 0 {name=RL1A W=2 L=24 model=res_high_po spiceprefix=X mult=1}
T {2R leg, as bit 0} 1440 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 930 0 0 {name=l80 lab=m1}
C {lab_pin.sym} 1420 870 0 0 {name=l81 lab=s1}
C {lab_pin.sym} 1400 900 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1720 900 0 0 {name=RL1B W=2 L=24 model=res_high_po spiceprefix=X mult=1}
T {second unit of the 2R leg} 1740 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 930 0 0 {name=l83 lab=n1}
C {lab_pin.sym} 1720 870 0 0 {name=l84 lab=m1}
C {lab_pin.sym} 1700 900 0 0 {name=l85 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2060 900 0 0 {name=RS1 W=2 L=24.15 model=res_high_po spiceprefix=X mult=1}
T {series R, as bit 0} 2080 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 2060 930 0 0 {name=l86 lab=n2}
C {lab_pin.sym} 2060 870 0 0 {name=l87 lab=n1}
C {lab_pin.sym} 2040 900 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2360 900 0 0 {name=RL2A W=2 L=24 model=res_high_po spiceprefix=X mult=1}
T {2R leg, as bit 0} 2380 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 2360 930 0 0 {name=l89 lab=m2}
C {lab_pin.sym} 2360 870 0 0 {name=l90 lab=s2}
C {lab_pin.sym} 2340 900 0 0 {name=l91 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2660 900 0 0 {name=RL2B W=2 L=24 model=res_high_po spiceprefix=X mult=1}
T {second unit of the 2R leg} 2680 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 2660 930 0 0 {name=l92 lab=n2}
C {lab_pin.sym} 2660 870 0 0 {name=l93 lab=m2}
C {lab_pin.sym} 2640 900 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3000 900 0 0 {name=RS2 W=2 L=24.15 model=res_high_po spiceprefix=X mult=1}
T {series R, as bit 0} 3020 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 3000 930 0 0 {name=l95 lab=n3}
C {lab_pin.sym} 3000 870 0 0 {name=l96 lab=n2}
C {lab_pin.sym} 2980 900 0 0 {name=l97 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3300 900 0 0 {name=RL3A W=2 L=24 model=res_high_po spiceprefix=X mult=1}
T {2R leg, as bit 0} 3320 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 3300 930 0 0 {name=l98 lab=m3}
C {lab_pin.sym} 3300 870 0 0 {name=l99 lab=s3}
C {lab_pin.sym} 3280 900 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 1200 0 0 {name=RL3B W=2 L=24 model=res_high_po spiceprefix=X mult=1}
T {second unit of the 2R leg} 120 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 1230 0 0 {name=l101 lab=n3}
C {lab_pin.sym} 100 1170 0 0 {name=l102 lab=m3}
C {lab_pin.sym} 80 1200 0 0 {name=l103 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 1200 0 0 {name=RS3 W=2 L=24.15 model=res_high_po spiceprefix=X mult=1}
T {series R, as bit 0} 460 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 1230 0 0 {name=l104 lab=n4}
C {lab_pin.sym} 440 1170 0 0 {name=l105 lab=n3}
C {lab_pin.sym} 420 1200 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 740 1200 0 0 {name=RL4A W=2 L=24 model=res_high_po spiceprefix=X mult=1}
T {2R leg, as bit 0} 760 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 1230 0 0 {name=l107 lab=m4}
C {lab_pin.sym} 740 1170 0 0 {name=l108 lab=s4}
C {lab_pin.sym} 720 1200 0 0 {name=l109 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 1200 0 0 {name=RL4B W=2 L=24 model=res_high_po spiceprefix=X mult=1}
T {second unit of the 2R leg} 1060 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 1230 0 0 {name=l110 lab=n4}
C {lab_pin.sym} 1040 1170 0 0 {name=l111 lab=m4}
C {lab_pin.sym} 1020 1200 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1380 1200 0 0 {name=RS4 W=2 L=24.15 model=res_high_po spiceprefix=X mult=1}
T {series R, as bit 0} 1400 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 1230 0 0 {name=l113 lab=n5}
C {lab_pin.sym} 1380 1170 0 0 {name=l114 lab=n4}
C {lab_pin.sym} 1360 1200 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 1200 0 0 {name=RL5A W=2 L=24 model=res_high_po spiceprefix=X mult=1}
T {2R leg, as bit 0} 1700 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 1230 0 0 {name=l116 lab=m5}
C {lab_pin.sym} 1680 1170 0 0 {name=l117 lab=s5}
C {lab_pin.sym} 1660 1200 0 0 {name=l118 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1980 1200 0 0 {name=RL5B W=2 L=24 model=res_high_po spiceprefix=X mult=1}
T {second unit of the 2R leg} 2000 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1980 1230 0 0 {name=l119 lab=n5}
C {lab_pin.sym} 1980 1170 0 0 {name=l120 lab=m5}
C {lab_pin.sym} 1960 1200 0 0 {name=l121 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2320 1200 0 0 {name=RS5 W=2 L=24.15 model=res_high_po spiceprefix=X mult=1}
T {series R, as bit 0} 2340 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 1230 0 0 {name=l122 lab=n6}
C {lab_pin.sym} 2320 1170 0 0 {name=l123 lab=n5}
C {lab_pin.sym} 2300 1200 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2620 1200 0 0 {name=RL6A W=2 L=24 model=res_high_po spiceprefix=X mult=1}
T {2R leg, as bit 0} 2640 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 2620 1230 0 0 {name=l125 lab=m6}
C {lab_pin.sym} 2620 1170 0 0 {name=l126 lab=s6}
C {lab_pin.sym} 2600 1200 0 0 {name=l127 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2920 1200 0 0 {name=RL6B W=2 L=24 model=res_high_po spiceprefix=X mult=1}
T {second unit of the 2R leg} 2940 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 2920 1230 0 0 {name=l128 lab=n6}
C {lab_pin.sym} 2920 1170 0 0 {name=l129 lab=m6}
C {lab_pin.sym} 2900 1200 0 0 {name=l130 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3260 1200 0 0 {name=MT L=0.15 W=15 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {termination switch, always on} 3300 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 3280 1170 0 0 {name=l131 lab=t}
C {lab_pin.sym} 3240 1200 0 0 {name=l132 lab=vdd}
C {lab_pin.sym} 3280 1230 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 3280 1200 0 0 {name=l134 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 1500 0 0 {name=RTA W=2 L=24 model=res_high_po spiceprefix=X mult=1}
T {2R termination} 120 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 1530 0 0 {name=l135 lab=mt}
C {lab_pin.sym} 100 1470 0 0 {name=l136 lab=t}
C {lab_pin.sym} 80 1500 0 0 {name=l137 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 1500 0 0 {name=RTB W=2 L=24 model=res_high_po spiceprefix=X mult=1}
T {second unit of the termination} 420 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 1530 0 0 {name=l138 lab=n0}
C {lab_pin.sym} 400 1470 0 0 {name=l139 lab=mt}
C {lab_pin.sym} 380 1500 0 0 {name=l140 lab=vss}
T {output filter} 0 1860 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 100 2000 0 0 {name=RF W=2 L=3 model=res_high_po spiceprefix=X mult=1}
T {isolates the ladder from the varactors} 120 1990 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 2030 0 0 {name=l141 lab=vtune}
C {lab_pin.sym} 100 1970 0 0 {name=l142 lab=n6}
C {lab_pin.sym} 80 2000 0 0 {name=l143 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 2000 0 0 {name=CF model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {RF return for the varactor channels} 580 1990 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 1970 0 0 {name=l144 lab=vtune}
C {lab_pin.sym} 560 2030 0 0 {name=l145 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 2000 0 0 {name=RSH W=2 L=101.5 model=res_high_po spiceprefix=X mult=1}
T {output divider, 0.78 with the shorter ladder's end resistance: full scale 0.88 V at tt onto the slices' span} 920 1990 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 2030 0 0 {name=l200 lab=vss}
C {lab_pin.sym} 900 1970 0 0 {name=l201 lab=vtune}
C {lab_pin.sym} 880 2000 0 0 {name=l202 lab=vss}
T {reference rail: vbp current into res_high_po, regulated to 1.15 V at tt, 1.5 V at ss_hot} 0 3000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 3200 0 0 {name=MPR L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {reference current, same kind as the core's slice ladder} 140 3190 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 3230 0 0 {name=l203 lab=vr0}
C {lab_pin.sym} 120 3170 0 0 {name=l204 lab=vdd}
C {lab_pin.sym} 80 3200 0 0 {name=l205 lab=vbp}
C {lab_pin.sym} 120 3200 0 0 {name=l206 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 400 3200 0 0 {name=RR W=1 L=115 model=res_high_po spiceprefix=X mult=1}
T {0.77 V at tt, tracks the slice taps} 420 3190 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 3230 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 400 3170 0 0 {name=l208 lab=vr0}
C {lab_pin.sym} 380 3200 0 0 {name=l209 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 3200 0 0 {name=CR0 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {reference filter} 720 3190 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 3170 0 0 {name=l210 lab=vr0}
C {lab_pin.sym} 700 3230 0 0 {name=l211 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3200 0 0 {name=MPN L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {amplifier bias} 1040 3190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 3230 0 0 {name=l212 lab=nb}
C {lab_pin.sym} 1020 3170 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 980 3200 0 0 {name=l214 lab=vbp}
C {lab_pin.sym} 1020 3200 0 0 {name=l215 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 3200 0 0 {name=MND L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {bias diode} 1340 3190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 3170 0 0 {name=l216 lab=nb}
C {lab_pin.sym} 1320 3230 0 0 {name=l217 lab=vss}
C {lab_pin.sym} 1280 3200 0 0 {name=l218 lab=nb}
C {lab_pin.sym} 1320 3200 0 0 {name=l219 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3200 0 0 {name=MOT L=1 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {amplifier tail, 80 uA, for a faster rail} 1640 3190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 3170 0 0 {name=l220 lab=sa}
C {lab_pin.sym} 1620 3230 0 0 {name=l221 lab=vss}
C {lab_pin.sym} 1580 3200 0 0 {name=l222 lab=nb}
C {lab_pin.sym} 1620 3200 0 0 {name=l223 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 3500 0 0 {name=MOA L=0.5 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {input, feedback side} 140 3490 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 3470 0 0 {name=l224 lab=da}
C {lab_pin.sym} 120 3530 0 0 {name=l225 lab=sa}
C {lab_pin.sym} 80 3500 0 0 {name=l226 lab=fb}
C {lab_pin.sym} 120 3500 0 0 {name=l227 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 3500 0 0 {name=MOB L=0.5 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {input, reference side} 440 3490 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 3470 0 0 {name=l228 lab=og}
C {lab_pin.sym} 420 3530 0 0 {name=l229 lab=sa}
C {lab_pin.sym} 380 3500 0 0 {name=l230 lab=vr0}
C {lab_pin.sym} 420 3500 0 0 {name=l231 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 3500 0 0 {name=MOC L=0.5 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {load diode, wide so the input pair stays saturated at ss_hot} 740 3490 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 3530 0 0 {name=l232 lab=da}
C {lab_pin.sym} 720 3470 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 680 3500 0 0 {name=l234 lab=da}
C {lab_pin.sym} 720 3500 0 0 {name=l235 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3500 0 0 {name=MOD L=0.5 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {load mirror} 1040 3490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 3530 0 0 {name=l236 lab=og}
C {lab_pin.sym} 1020 3470 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 980 3500 0 0 {name=l238 lab=da}
C {lab_pin.sym} 1020 3500 0 0 {name=l239 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 3500 0 0 {name=MPP L=0.5 W=80 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pass device, wide for the small drop at ss_hot} 1340 3490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 3530 0 0 {name=l240 lab=vref}
C {lab_pin.sym} 1320 3470 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 1280 3500 0 0 {name=l242 lab=og}
C {lab_pin.sym} 1320 3500 0 0 {name=l243 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 100 3800 0 0 {name=RF1 W=1 L=57.5 model=res_high_po spiceprefix=X mult=1}
T {feedback divider, two thirds of vref} 120 3790 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 3830 0 0 {name=l244 lab=fb}
C {lab_pin.sym} 100 3770 0 0 {name=l245 lab=vref}
C {lab_pin.sym} 80 3800 0 0 {name=l246 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 3800 0 0 {name=RF2 W=1 L=115 model=res_high_po spiceprefix=X mult=1}
T {lower leg, as RR} 420 3790 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 3830 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 400 3770 0 0 {name=l248 lab=fb}
C {lab_pin.sym} 380 3800 0 0 {name=l249 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 3800 0 0 {name=CC model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
T {Miller compensation} 720 3790 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 3770 0 0 {name=l250 lab=og}
C {lab_pin.sym} 700 3830 0 0 {name=l251 lab=vref}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 3800 0 0 {name=CRL model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {rail decoupling, small, because a larger one slowed the rail's recovery after a code step} 1020 3790 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 3770 0 0 {name=l252 lab=vref}
C {lab_pin.sym} 1000 3830 0 0 {name=l253 lab=vss}
T {estimated wire loads} 0 2360 0 0 0.3 0.3 {}
C {capa.sym} 100 2500 0 0 {name=CW1 m=1 value=5f}
C {lab_pin.sym} 100 2470 0 0 {name=l146 lab=s0}
C {lab_pin.sym} 100 2530 0 0 {name=l147 lab=vss}
C {capa.sym} 200 2500 0 0 {name=CW2 m=1 value=5f}
C {lab_pin.sym} 200 2470 0 0 {name=l148 lab=n0}
C {lab_pin.sym} 200 2530 0 0 {name=l149 lab=vss}
C {capa.sym} 300 2500 0 0 {name=CW3 m=1 value=5f}
C {lab_pin.sym} 300 2470 0 0 {name=l150 lab=s1}
C {lab_pin.sym} 300 2530 0 0 {name=l151 lab=vss}
C {capa.sym} 400 2500 0 0 {name=CW4 m=1 value=5f}
C {lab_pin.sym} 400 2470 0 0 {name=l152 lab=n1}
C {lab_pin.sym} 400 2530 0 0 {name=l153 lab=vss}
C {capa.sym} 500 2500 0 0 {name=CW5 m=1 value=5f}
C {lab_pin.sym} 500 2470 0 0 {name=l154 lab=s2}
C {lab_pin.sym} 500 2530 0 0 {name=l155 lab=vss}
C {capa.sym} 600 2500 0 0 {name=CW6 m=1 value=5f}
C {lab_pin.sym} 600 2470 0 0 {name=l156 lab=n2}
C {lab_pin.sym} 600 2530 0 0 {name=l157 lab=vss}
C {capa.sym} 700 2500 0 0 {name=CW7 m=1 value=5f}
C {lab_pin.sym} 700 2470 0 0 {name=l158 lab=s3}
C {lab_pin.sym} 700 2530 0 0 {name=l159 lab=vss}
C {capa.sym} 800 2500 0 0 {name=CW8 m=1 value=5f}
C {lab_pin.sym} 800 2470 0 0 {name=l160 lab=n3}
C {lab_pin.sym} 800 2530 0 0 {name=l161 lab=vss}
C {capa.sym} 900 2500 0 0 {name=CW9 m=1 value=5f}
C {lab_pin.sym} 900 2470 0 0 {name=l162 lab=s4}
C {lab_pin.sym} 900 2530 0 0 {name=l163 lab=vss}
C {capa.sym} 1000 2500 0 0 {name=CW10 m=1 value=5f}
C {lab_pin.sym} 1000 2470 0 0 {name=l164 lab=n4}
C {lab_pin.sym} 1000 2530 0 0 {name=l165 lab=vss}
C {capa.sym} 1100 2500 0 0 {name=CW11 m=1 value=5f}
C {lab_pin.sym} 1100 2470 0 0 {name=l166 lab=s5}
C {lab_pin.sym} 1100 2530 0 0 {name=l167 lab=vss}
C {capa.sym} 1200 2500 0 0 {name=CW12 m=1 value=5f}
C {lab_pin.sym} 1200 2470 0 0 {name=l168 lab=n5}
C {lab_pin.sym} 1200 2530 0 0 {name=l169 lab=vss}
C {capa.sym} 100 2650 0 0 {name=CW13 m=1 value=5f}
C {lab_pin.sym} 100 2620 0 0 {name=l170 lab=s6}
C {lab_pin.sym} 100 2680 0 0 {name=l171 lab=vss}
C {capa.sym} 200 2650 0 0 {name=CW14 m=1 value=5f}
C {lab_pin.sym} 200 2620 0 0 {name=l172 lab=n6}
C {lab_pin.sym} 200 2680 0 0 {name=l173 lab=vss}
C {capa.sym} 300 2650 0 0 {name=CW15 m=1 value=20f}
C {lab_pin.sym} 300 2620 0 0 {name=l174 lab=vtune}
C {lab_pin.sym} 300 2680 0 0 {name=l175 lab=vss}
