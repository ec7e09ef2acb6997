sq_pulser testbench: charge pulse, width, sample clock placement and trim
* ------------------------------------------------------------------------------
* pulser.sp: charge pulse, sample clock placement and sample-delay trim
* ------------------------------------------------------------------------------

* ---- supplies and refclk driver -----------------------------------------------
.param tref = {1/fref}
vsup  vdd  0 dc {vdd}
ven   en   0 dc {vdd}
vdrv  drv  0 pulse({vdd} 0 2n 60p 60p {tref/2} {tref})
xdrv  drv  0 0 vdd vdd refclk sky130_fd_sc_hd__inv_2
xen   en   0 0 vdd vdd inj_en sky130_fd_sc_hd__buf_2

* ---- bias and sample-delay code ------------------------------------------------
xbias vdd 0 vbn vbp sq_bias
* code 32 until tsweep, then every code for three reference periods (tcode).
* The bit edges are staggered by 30 ps, since coincident source breakpoints
* stopped the ff_cold run with a time step too small.
.param tsweep = {2n + 3.75 * tref}
.param tcode  = {3 * tref}
vsd0  sd0  0 pulse(0 {vdd} {tsweep + 1 * tcode + 0p} 200p 200p {1 * tcode - 200p} {2 * tcode})
vsd1  sd1  0 pulse(0 {vdd} {tsweep + 2 * tcode + 30p} 200p 200p {2 * tcode - 200p} {4 * tcode})
vsd2  sd2  0 pulse(0 {vdd} {tsweep + 4 * tcode + 60p} 200p 200p {4 * tcode - 200p} {8 * tcode})
vsd3  sd3  0 pulse(0 {vdd} {tsweep + 8 * tcode + 90p} 200p 200p {8 * tcode - 200p} {16 * tcode})
vsd4  sd4  0 pulse(0 {vdd} {tsweep + 16 * tcode + 120p} 200p 200p {16 * tcode - 200p} {32 * tcode})
vsd5  sd5  0 pwl(0 {vdd} {tsweep + 150p} {vdd} {tsweep + 350p} 0 {tsweep + 32 * tcode + 150p} 0 {tsweep + 32 * tcode + 350p} {vdd})

* ---- pulser -------------------------------------------------------------------
xdut  vdd 0 vbp refclk inj_en sd0 sd1 sd2 sd3 sd4 sd5 tin tqn sclk sq_pulser

* ---- tail stand-in: 1 pF a side, Lt across, DC path to 0.9 V ----------------
vpti  tin  ti  0
vptq  tqn  tq  0
cti   ti   0   1p
ctq   tq   0   1p
rti   ti   vt  1k
rtq   tq   vt  1k
vt    vt   0   0.9
lt    ti   lm  1.5n
rlt   lm   tq  4

* ---- sample clock load: the detector, tank inputs idle -----------------------
xbbd  vdd 0 vbp vdd vdd vdd vdd sclk e_imq e_ipq e_i sq_bbd

.csparam vddv = {vdd}
.csparam trefv = {1/fref}
.csparam tsweepv = {tsweep}
.csparam tcodev = {tcode}

.control
set num_threads=1
option klu=0

* the third pulse is measured, so that the charge store has refilled as in lock
let t_from = 1.9n + 2 * trefv
let t_to   = t_from + 1.0n
let t_stop = t_from + 3n
tran 1p $&t_stop

* sink current on TI and source current on TQ, both positive; a failed measure
* keeps its old value, so every result starts invalid and is checked
let isink = -i(vpti)
let isrc  = i(vptq)
let half  = vddv / 2
let ipk = -1
let ipkq = -1
let qti = -1
let qtq = -1
let tr = -1
let tf = -1
let mti = -1
let mtq = -1
let tsclk = -1
let tsclk_fall = -1
let tref_edge = -1
meas tran ipk   max isink from=$&t_from to=$&t_to > /dev/null
meas tran ipkq  max isrc  from=$&t_from to=$&t_to > /dev/null
meas tran qti   integ isink from=$&t_from to=$&t_to > /dev/null
meas tran qtq   integ isrc  from=$&t_from to=$&t_to > /dev/null
let thalf = ipk / 2
meas tran tr when isink=thalf rise=1 from=$&t_from > /dev/null
meas tran tf when isink=thalf fall=1 from=$&t_from > /dev/null
let tis = time * isink
let tqs = time * isrc
meas tran mti integ tis from=$&t_from to=$&t_to > /dev/null
meas tran mtq integ tqs from=$&t_from to=$&t_to > /dev/null
meas tran tsclk when v(sclk)=$&half rise=1 from=$&t_from > /dev/null
meas tran tsclk_fall when v(sclk)=$&half fall=1 from=$&t_from > /dev/null
meas tran tref_edge when v(refclk)=$&half rise=1 from=$&t_from > /dev/null
if ipk le 0 or ipkq le 0 or qti le 0 or qtq le 0 or tr lt 0 or tf lt 0 or mti le 0 or mtq le 0 or tsclk lt 0 or tsclk_fall lt tsclk or tref_edge lt 0
  echo "pulser: a measure failed"
  quit 1
end

let centre  = (mti / qti + mtq / qtq) / 2
let skew    = (mtq / qtq - mti / qti) * 1e12
let pulse   = (tf - tr) * 1e12
let qpc_ti  = qti * 1e12
let qpc_tq  = qtq * 1e12
let sdelay  = (tsclk - centre) * 1e12
let edge_to_centre = (centre - tref_edge) * 1e12
let sclk_high = (tsclk_fall - tsclk) * 1e12
let charge_ratio = qtq / qti
echo "pulse_ps = $&pulse"
echo "charge_pc = $&qpc_ti"
echo "charge_tq_pc = $&qpc_tq"
echo "charge_tq_over_ti = $&charge_ratio"
echo "sink_source_skew_ps = $&skew"
echo "sclk_high_ps = $&sclk_high"
echo "sclk_delay_ps = $&sdelay"
echo "refclk_to_centre_ps = $&edge_to_centre"

* inj_en low: no charge
alter ven dc = 0
tran 1p $&t_stop
let isink = -i(vpti)
let qoff = -1
meas tran qoff integ isink from=$&t_from to=$&t_to > /dev/null
if qoff eq -1
  echo "pulser: the charge measure failed with inj_en low"
  quit 1
end
let qoff_fc = qoff * 1e15
echo "charge_off_fc = $&qoff_fc"
alter ven dc = vddv

* ---- sample-delay trim: every code, read in its third reference period --------
* The 5 ps step limit keeps the sweep to minutes; the edges are placed by the
* truncation-error control, and the code-32 edge agrees with a 1 ps run to 0.1 ps.
* Delays are read with trig and targ, since an absolute time near 2 us keeps
* only about 1 ps in a measure's result.
setplot const
let half    = vddv / 2
let codes   = vector(64)
let firsts  = vector(64)
let highs   = vector(64)
let extra   = 0
let t_sweep = tsweepv
let t_end   = tsweepv + 64 * tcodev + trefv
save sclk refclk vbp i(vsup) @m.xdut.xmu.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmds1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmts1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmb0p.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmb1p.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmb2p.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmb3p.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmb4p.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmb5p.msky130_fd_pr__pfet_01v8[id]
tran 1p $&t_end 0 5p
let code = 0
while code < 64
  let t_code = t_sweep + code * tcodev
  let t_third = t_code + 2 * trefv
  let t_next = t_code + tcodev
  let d1 = -1
  let d3 = -1
  let h3 = -1
  let ts3 = -1
  let ts4 = -1
  meas tran d1 trig v(refclk) val=$&half rise=1 td=$&t_code targ v(sclk) val=$&half rise=1 td=$&t_code > /dev/null
  meas tran d3 trig v(refclk) val=$&half rise=1 td=$&t_third targ v(sclk) val=$&half rise=1 td=$&t_third > /dev/null
  meas tran ts3 when v(sclk)=$&half rise=1 from=$&t_third > /dev/null
  meas tran h3 trig v(sclk) val=$&half rise=1 td=$&t_third targ v(sclk) val=$&half fall=1 td=$&t_third > /dev/null
  meas tran ts4 when v(sclk)=$&half rise=4 from=$&t_code > /dev/null
  if d1 le 0 or d3 le 0 or h3 le 0 or ts3 gt t_next
    echo "pulser: no sclk edge in the third period of sample-delay code $&code"
    quit 1
  end
  if ts4 lt t_next
    let extra = extra + 1
  end
  let firsts[code] = d1 * 1e12
  let codes[code] = d3 * 1e12
  let highs[code] = h3 * 1e12
  let now = codes[code]
  let high = highs[code]
  echo "sd code $&code: sclk $&now ps after refclk in the third period, high $&high ps"
  let code = code + 1
end

* the trim's own supply paths: vbp unit, local diode, ramp and ladder
let itrim = @m.xdut.xmu.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmds1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmts1.msky130_fd_pr__pfet_01v8[id]
let itrim = itrim + @m.xdut.xmb0p.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmb1p.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmb2p.msky130_fd_pr__pfet_01v8[id]
let itrim = itrim + @m.xdut.xmb3p.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmb4p.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmb5p.msky130_fd_pr__pfet_01v8[id]
let i_avg = -1
let vbp_max = -1
let vbp_min = -1
let t_last = t_sweep + 64 * tcodev
meas tran i_avg avg itrim from=$&t_sweep to=$&t_last > /dev/null
meas tran vbp_max max v(vbp) from=$&t_sweep to=$&t_last > /dev/null
meas tran vbp_min min v(vbp) from=$&t_sweep to=$&t_last > /dev/null
if i_avg le 0 or vbp_min le 0
  echo "pulser: the trim's current or vbp measure failed"
  quit 1
end

let steps = codes[1,63] - codes[0,62]
let step_min = vecmin(steps)
let step_max = vecmax(steps)
let monotonic = 0
if step_min gt 0
  let monotonic = 1
end
let d0  = codes[0]
let d32 = codes[32]
let d63 = codes[63]
let f0  = firsts[0]
let f32 = firsts[32]
let f63 = firsts[63]
let g0  = f0 - d0
let g32 = f32 - d32
let g63 = f63 - d63
let trim_range = d63 - d0
let high_min = vecmin(highs)
let high_max = vecmax(highs)
let i_trim_ma = abs(i_avg) * 1e3
let vbp_pp_mv = (vbp_max - vbp_min) * 1e3
echo "sd_delay_code0_ps = $&d0"
echo "sd_delay_code32_ps = $&d32"
echo "sd_delay_code63_ps = $&d63"
echo "sd_first_code0_ps = $&f0"
echo "sd_first_code32_ps = $&f32"
echo "sd_first_code63_ps = $&f63"
echo "sd_first_less_steady_code0_ps = $&g0"
echo "sd_first_less_steady_code32_ps = $&g32"
echo "sd_first_less_steady_code63_ps = $&g63"
echo "sd_range_ps = $&trim_range"
echo "sd_step_min_ps = $&step_min"
echo "sd_step_max_ps = $&step_max"
echo "sd_monotonic = $&monotonic"
echo "sd_sclk_high_min_ps = $&high_min"
echo "sd_sclk_high_max_ps = $&high_max"
echo "sd_extra_sclk = $&extra"
echo "sd_vbp_pp_mv = $&vbp_pp_mv"
echo "sd_trim_current_ma = $&i_trim_ma"
.endc
.end
