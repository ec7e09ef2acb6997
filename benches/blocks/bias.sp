* bias: sq_bias mirrored currents, supply sensitivity and start-up
* ------------------------------------------------------------------------------
* bias.sp: mirrored currents, supply sweep and start-up of sq_bias
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supply, ramped over 1 us in the transient
* ------------------------------------------------------------------------------
vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})

vsense vdd vddb 0
xbias vddb 0 vbn vbp sq_bias

* ------------------------------------------------------------------------------
* Loads: twenty mirror gates on vbp, ten on vbn
* ------------------------------------------------------------------------------
xloadp dl vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=20 m=20
xloadn dl vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=10 m=10
vdl dl 0 0.9

* ------------------------------------------------------------------------------
* Mirrors read into 0.9 V
* ------------------------------------------------------------------------------
xmirp dp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
vmp dp 0 0.9
xmirn dn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
vmn dn 0 0.9

.control
set num_threads=1
option klu=0

* operating point at the corner's supply
op
let ip = abs(i(vmp)) * 1e6
let in = abs(i(vmn)) * 1e6
let vbp_op = v(vbp)
let vbn_op = v(vbn)
let idd_ua = abs(i(vsense)) * 1e6

* supply sweep, 1.71 to 1.89 V
dc vsup 1.71 1.89 0.09
let ipw = abs(i(vmp)) * 1e6
let inw = abs(i(vmn)) * 1e6
let dp = 100 * (vecmax(ipw) - vecmin(ipw)) / op1.ip
let dn = 100 * (vecmax(inw) - vecmin(inw)) / op1.in
let supply = dp
if dn gt dp
  let supply = dn
end
let ip = op1.ip
let in = op1.in

* start-up from a 1 us ramp
tran 2n 4u
let last = length(time) - 1
let ip_end = i(vmp)[last]
let in_end = i(vmn)[last]
let start = 0
let ip = dc1.ip
let in = dc1.in
if abs(abs(ip_end) * 1e6 - ip) < 0.02 * ip
  if abs(abs(in_end) * 1e6 - in) < 0.02 * in
    let start = 1
  end
end

echo "vbp_v = $&op1.vbp_op"
echo "vbn_v = $&op1.vbn_op"
echo "ip_ua = $&ip"
echo "in_ua = $&in"
echo "core_ua = $&op1.idd_ua"
echo "supply_pct = $&dc1.supply"
echo "start_ok = $&start"
.endc
.end
