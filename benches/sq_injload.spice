* ------------------------------------------------------------------------------
* sq_injload.spice: radio injection-stage load, testbench fixture
* ------------------------------------------------------------------------------

.subckt sq_injload out_p out_n vdd vss

* injection pair, W = 10 um, L = 0.15 um
XMP drain_p out_p common vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN drain_n out_n common vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* radio side: ideal tail and drain resistors
ITAIL  common  vss    0.5m
RDP    vdd     drain_p 400
RDN    vdd     drain_n 400

* wire to the injection stage
CWP    out_p   vss    60f
CWN    out_n   vss    60f

.ends sq_injload
