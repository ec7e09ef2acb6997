sq_pulser testbench: charge pulse, width and sample clock placement
* ------------------------------------------------------------------------------
* pulser.sp: charge pulse, charge and sample clock placement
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
vsd0  sd0  0 dc 0
vsd1  sd1  0 dc 0
vsd2  sd2  0 dc 0
vsd3  sd3  0 dc 0
vsd4  sd4  0 dc 0
vsd5  sd5  0 dc {vdd}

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
.endc
.end
