* dac: sq_dac linearity, settling and dither ripple
* ------------------------------------------------------------------------------
* dac.sp: static transfer, step settling and LSB dither ripple of sq_dac
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies: the DAC on its own source to read its current
* ------------------------------------------------------------------------------
vsup vdd 0 {vdd}
vdac vdd vdda 0
xbias vdd 0 vbn vbp sq_bias

* ------------------------------------------------------------------------------
* Code: swept in DC; in the transient 63, then 64 at 200 ns, 65 at 500 ns, and
* from 800 ns the LSB alternates on every 40 ns update (64, 65, 64, ...)
* ------------------------------------------------------------------------------
vcode code 0 dc 0 pwl(0 63 200n 63 200.001n 64 500n 64 500.001n 65 800n 65 800.001n 64
+ 840n 64 840.001n 65 880n 65 880.001n 64 920n 64 920.001n 65 960n 65 960.001n 64
+ 1000n 64 1000.001n 65 1040n 65 1040.001n 64 1080n 64 1080.001n 65 1120n 65 1120.001n 64
+ 1160n 64 1160.001n 65 1200n 65 1200.001n 64 1240n 64 1240.001n 65 1280n 65 1280.001n 64
+ 1320n 64 1320.001n 65 1360n 65 1360.001n 64 1400n 64 1400.001n 65 1440n 65 1440.001n 64
+ 1480n 64 1480.001n 65 1520n 65 1520.001n 64 1560n 64 1560.001n 65 1600n 65)

ba0 a0 0 v = {vdd} * (floor(v(code) / 1 + 1e-3) - 2 * floor(v(code) / 2 + 1e-3))
ba1 a1 0 v = {vdd} * (floor(v(code) / 2 + 1e-3) - 2 * floor(v(code) / 4 + 1e-3))
ba2 a2 0 v = {vdd} * (floor(v(code) / 4 + 1e-3) - 2 * floor(v(code) / 8 + 1e-3))
ba3 a3 0 v = {vdd} * (floor(v(code) / 8 + 1e-3) - 2 * floor(v(code) / 16 + 1e-3))
ba4 a4 0 v = {vdd} * (floor(v(code) / 16 + 1e-3) - 2 * floor(v(code) / 32 + 1e-3))
ba5 a5 0 v = {vdd} * (floor(v(code) / 32 + 1e-3) - 2 * floor(v(code) / 64 + 1e-3))
ba6 a6 0 v = {vdd} * (floor(v(code) / 64 + 1e-3) - 2 * floor(v(code) / 128 + 1e-3))

* ------------------------------------------------------------------------------
* Logic drivers, the DAC, and the varactor load
* ------------------------------------------------------------------------------
xb0 a0 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
xb1 a1 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
xb2 a2 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
xb3 a3 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
xb4 a4 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
xb5 a5 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
xb6 a6 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_2

xdac vdda 0 vbp d0 d1 d2 d3 d4 d5 d6 vtune sq_dac
cvar vtune 0 2p

.control
set num_threads=1
option klu=0

* ------------------------------------------------------------------------------
* Static transfer over all 128 codes
* ------------------------------------------------------------------------------
dc vcode 0 127 1
let vt = v(vtune)
let lsb = (vt[127] - vt[0]) / 127
let step = (vt[1,127] - vt[0,126]) / lsb
let dnl = abs(step - 1)
let ramp = vector(128)
let inl = abs((vt - vt[0]) / lsb - ramp)
let dnl_max = vecmax(dnl)
let inl_max = vecmax(inl)
let mono = 0
if vecmin(step) gt 0
  let mono = 1
end
* full scale from the reference rail: 0.9 V nominal
let ideal_lsb = 0.9 / 128
let gain_err = 100 * (lsb / ideal_lsb - 1)
let zero_mv = 1000 * vt[0]
let vref_v = v(xdac.vref)[127]
let idd = abs(i(vdac)) * 1e6
let idd_max = vecmax(idd)
let v63 = vt[63]
let v64 = vt[64]
let v65 = vt[65]

* ------------------------------------------------------------------------------
* Full scale at 1.71 and 1.89 V, code 127
* ------------------------------------------------------------------------------
alter vcode dc = 127
dc vsup 1.71 1.89 0.18
let fs = v(vtune)
let fs_supply_pct = 100 * (fs[1] - fs[0]) / fs[0]
let fs_v = fs[0]

* ------------------------------------------------------------------------------
* Steps and dither
* ------------------------------------------------------------------------------
tran 50p 1.6u
let lsb_t = dc1.lsb
let err64 = abs(v(vtune) - dc1.v64) - 0.5 * lsb_t
let err65 = abs(v(vtune) - dc1.v65) - 0.5 * lsb_t
let win64 = (time gt 200e-9) * (time lt 495e-9)
let win65 = (time gt 500e-9) * (time lt 795e-9)
let out64 = (err64 gt 0) * win64
let out65 = (err65 gt 0) * win65
let settle_mid = 1e9 * (vecmax(out64 * time) - 200e-9)
let settle_lsb = 1e9 * (vecmax(out65 * time) - 500e-9)
let winr = (time gt 1.28e-6)
let ripple = 1000 * (vecmax(v(vtune) * winr) + vecmax(-v(vtune) * winr - 10 * (1 - winr)))
let wing = (time gt 200e-9) * (time lt 260e-9)
let glitch_mv = 1000 * (vecmax(v(vtune) * wing) - dc1.v64)

let lsb_mv = 1000 * dc1.lsb
echo "lsb_mv = $&lsb_mv"
echo "dnl_max_lsb = $&dc1.dnl_max"
echo "inl_max_lsb = $&dc1.inl_max"
echo "monotonic = $&dc1.mono"
echo "gain_err_pct = $&dc1.gain_err"
echo "zero_mv = $&dc1.zero_mv"
echo "idd_max_ua = $&dc1.idd_max"
echo "settle_ns = $&settle_mid"
echo "settle_lsb_ns = $&settle_lsb"
echo "glitch_mv = $&glitch_mv"
echo "ripple_mv = $&ripple"
echo "full_scale_v = $&dc2.fs_v"
echo "full_scale_supply_pct = $&dc2.fs_supply_pct"
echo "vref_v = $&dc1.vref_v"
.endc
.end
