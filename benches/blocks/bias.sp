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
* Loads: twenty mirror gates on vbp, ten on vbn, each as one wide device
* ------------------------------------------------------------------------------
xloadp dl vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=200 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18 nrd=0.0015 nrs=0.0015 sa=0 sb=0 sd=0
xloadn dl vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=50 nf=10 ad=14.5 as=15.95 pd=105.8 ps=116.38 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0
vdl dl 0 0.9

* ------------------------------------------------------------------------------
* Mirrors read into 0.9 V
* ------------------------------------------------------------------------------
xmirp dp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
vmp dp 0 0.9
xmirn dn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
vmn dn 0 0.9

.control
set num_threads=1
option klu=0

* ------------------------------------------------------------------------------
* Operating point at the corner's supply
* ------------------------------------------------------------------------------
op
let ip = abs(i(vmp)) * 1e6
let in = abs(i(vmn)) * 1e6
let vbp_v = v(vbp)
let vbn_v = v(vbn)
let core_ua = abs(i(vsense)) * 1e6

* ------------------------------------------------------------------------------
* Supply sweep, 1.71 to 1.89 V
* ------------------------------------------------------------------------------
dc vsup 1.71 1.89 0.09
let ipw = abs(i(vmp)) * 1e6
let inw = abs(i(vmn)) * 1e6
let dp = 100 * (vecmax(ipw) - vecmin(ipw)) / op1.ip
let dn = 100 * (vecmax(inw) - vecmin(inw)) / op1.in
let supply = dp
if dn > dp
  let supply = dn
end

* ------------------------------------------------------------------------------
* Start-up from a 1 us ramp, both mirrors within 2 % of the operating point
* ------------------------------------------------------------------------------
tran 2n 4u
let last = length(time) - 1
let ip_end = abs(i(vmp)[last]) * 1e6
let in_end = abs(i(vmn)[last]) * 1e6
let start = 0
if abs(ip_end - op1.ip) < 0.02 * op1.ip
  if abs(in_end - op1.in) < 0.02 * op1.in
    let start = 1
  end
end

echo "vbp_v = $&op1.vbp_v"
echo "vbn_v = $&op1.vbn_v"
echo "ip_ua = $&op1.ip"
echo "in_ua = $&op1.in"
echo "core_ua = $&op1.core_ua"
echo "supply_pct = $&dc1.supply"
echo "start_ok = $&start"
.endc
.end
