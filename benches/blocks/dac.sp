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
* Code: swept in DC; in the transient a step every 250 ns (carries 63-64, 31-32 and
* 95-96 both ways, the tracking's LSB 64-65 both ways, and the jumps between them),
* then from 3.0 us the LSB alternates on every 40 ns update
* ------------------------------------------------------------------------------
vcode code 0 dc 0 pwl(0 63 250n 63 250.001n 64 500n 64 500.001n 63 750n 63 750.001n 31 1000n 31
+ 1000.001n 32 1250n 32 1250.001n 31 1500n 31 1500.001n 95 1750n 95 1750.001n 96 2000n 96
+ 2000.001n 95 2250n 95 2250.001n 64 2500n 64 2500.001n 65 2750n 65 2750.001n 64 3000n 64
+ 3000.001n 65 3040n 65 3040.001n 64 3080n 64 3080.001n 65 3120n 65 3120.001n 64 3160n 64
+ 3160.001n 65 3200n 65 3200.001n 64 3240n 64 3240.001n 65 3280n 65 3280.001n 64 3320n 64
+ 3320.001n 65 3360n 65 3360.001n 64)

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
let vref0_v = v(xdac.vref)[0]
let idd = abs(i(vdac)) * 1e6
let idd_max = vecmax(idd)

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
* Settling is judged to 1/16 LSB, the resolution of the tracking's four fractional
* bits, because half an LSB is reached halfway through a 1 LSB step.
tran 50p 3.4u
let lsb_t = dc1.lsb
let fine = lsb_t / 16
compose step_at values 250e-9 500e-9 750e-9 1000e-9 1250e-9 1500e-9 1750e-9 2000e-9
+ 2250e-9 2500e-9 2750e-9
compose step_to values 64 63 31 32 31 95 96 95 64 65 64
let settle_worst = 0
let settle_half_worst = 0
let settle_lsb_worst = 0
let glitch_worst = 0
let k = 0
foreach name carry_up64_ns carry_down63_ns jump31_ns carry_up32_ns carry_down31_ns jump95_ns carry_up96_ns
+ carry_down95_ns jump64_ns lsb_up65_ns lsb_down64_ns
  let t0 = step_at[k]
  let final = dc1.vt[step_to[k]]
  let inside = (time gt t0) * (time lt t0 + 245e-9)
  let error = abs(v(vtune) - final)
  let settle_step = 1e9 * (vecmax((error gt fine) * inside * time) - t0)
  let half = 1e9 * (vecmax((error gt 0.5 * lsb_t) * inside * time) - t0)
  echo "settle_$name = $&settle_step"
  if k ne 2 and k ne 5 and k ne 8
    let peak = vecmax(error * inside) / lsb_t
    if settle_step gt settle_worst
      let settle_worst = settle_step
    end
    if half gt settle_half_worst
      let settle_half_worst = half
    end
    if peak gt glitch_worst
      let glitch_worst = peak
    end
  end
  if k ge 9 and settle_step gt settle_lsb_worst
    let settle_lsb_worst = settle_step
  end
  let k = k + 1
end
let glitch_mv = 1000 * glitch_worst * lsb_t
let winr = (time gt 3.2e-6)
let ripple = 1000 * (vecmax(v(vtune) * winr) + vecmax(-v(vtune) * winr - 10 * (1 - winr)))
meas tran idd_dither avg i(vdac) from=3.0e-6 to=3.4e-6 > /dev/null
let idd_dither_ua = abs(idd_dither) * 1e6

let lsb_mv = 1000 * dc1.lsb
echo "lsb_mv = $&lsb_mv"
echo "dnl_max_lsb = $&dc1.dnl_max"
echo "inl_max_lsb = $&dc1.inl_max"
echo "monotonic = $&dc1.mono"
echo "gain_err_pct = $&dc1.gain_err"
echo "zero_mv = $&dc1.zero_mv"
echo "idd_max_ua = $&dc1.idd_max"
echo "idd_dither_ua = $&idd_dither_ua"
echo "settle_ns = $&settle_worst"
echo "settle_half_lsb_ns = $&settle_half_worst"
echo "peak_error_lsb = $&glitch_worst"
echo "settle_lsb_ns = $&settle_lsb_worst"
echo "glitch_mv = $&glitch_mv"
echo "ripple_mv = $&ripple"
echo "full_scale_v = $&dc2.fs_v"
echo "full_scale_supply_pct = $&dc2.fs_supply_pct"
echo "vref_v = $&dc1.vref_v"
echo "vref_code0_v = $&dc1.vref0_v"
foreach code 0 32 51 64 68 127
  let level = dc1.vt[$code]
  echo "vtune_v_$code = $&level"
end
.endc
.end
