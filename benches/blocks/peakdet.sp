* peakdet: sq_peakdet clear, load and swing resolution
* ------------------------------------------------------------------------------
* peakdet.sp: clear, load and 3 % to 0.5 % swing decisions of sq_peakdet
* ------------------------------------------------------------------------------

.param fti = 4.1e9
.param vti = 0.95
.param amp0 = 0.1

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
vsup vdd 0 {vdd}
xbias vdd 0 vbn vbp sq_bias

* ------------------------------------------------------------------------------
* TI-TQ: antiphase 2 f0 through 100 ohm, amplitude stepped after the load
* (rising clk edges at k 40 ns; each phase starts and ends on an edge)
* ------------------------------------------------------------------------------
vamp amp 0 pwl(0 {amp0} 440n {amp0}
+ 440.01n {amp0*1.03}  640n {amp0*1.03}  640.01n {amp0*0.97}  840n {amp0*0.97}
+ 840.01n {amp0*1.02}  1040n {amp0*1.02} 1040.01n {amp0*0.98} 1240n {amp0*0.98}
+ 1240.01n {amp0*1.01} 1440n {amp0*1.01} 1440.01n {amp0*0.99} 1640n {amp0*0.99}
+ 1640.01n {amp0*1.005} 1840n {amp0*1.005} 1840.01n {amp0*0.995} 2040n {amp0*0.995})
bti tis 0 v = {vti} + v(amp) * sin(6.283185307 * {fti} * time)
btq tqs 0 v = {vti} - v(amp) * sin(6.283185307 * {fti} * time)
rti tis ti 100
rtq tqs tq 100

* ------------------------------------------------------------------------------
* Clock and controls from kit cells, 0.5 ns after the rising clk edge
* ------------------------------------------------------------------------------
vclk clkin 0 pulse({vdd} 0 0 100p 100p 19.9n 40n)
xclk clkin 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
vclr clrin 0 pwl(0 {vdd} 240.5n {vdd} 240.6n 0)
xclr clrin 0 0 vdd vdd pd_clear sky130_fd_sc_hd__buf_2
vld ldin 0 pwl(0 0 360.5n 0 360.6n {vdd} 400.5n {vdd} 400.6n 0)
xld ldin 0 0 vdd vdd pd_load sky130_fd_sc_hd__buf_2

xpd vdd 0 vbp ti tq clk pd_clear pd_load bigger sq_peakdet
xout bigger 0 0 vdd vdd bigger_buf sky130_fd_sc_hd__buf_2

.control
set num_threads=1
option klu=0
tran 10p 2040n 0 10p

* ------------------------------------------------------------------------------
* Decisions, read 1 ns before the rising edge that the logic samples on;
* the compare at 360 ns still sees the cleared hold
* ------------------------------------------------------------------------------
let half = v(vdd)[0] / 2

let w = (time gt 378.5e-9) * (time lt 379e-9)
let b_clear = vecmax(v(bigger) * w)
let w = (time gt 638.5e-9) * (time lt 639e-9)
let b_up3 = vecmax(v(bigger) * w)
let w = (time gt 838.5e-9) * (time lt 839e-9)
let b_dn3 = vecmax(v(bigger) * w)
let w = (time gt 1038.5e-9) * (time lt 1039e-9)
let b_up2 = vecmax(v(bigger) * w)
let w = (time gt 1238.5e-9) * (time lt 1239e-9)
let b_dn2 = vecmax(v(bigger) * w)
let w = (time gt 1438.5e-9) * (time lt 1439e-9)
let b_up1 = vecmax(v(bigger) * w)
let w = (time gt 1638.5e-9) * (time lt 1639e-9)
let b_dn1 = vecmax(v(bigger) * w)
let w = (time gt 1838.5e-9) * (time lt 1839e-9)
let b_up05 = vecmax(v(bigger) * w)
let w = (time gt 2038.5e-9) * (time lt 2039e-9)
let b_dn05 = vecmax(v(bigger) * w)
let w = (time gt 438.5e-9) * (time lt 439e-9)
let pk_base = vecmax(v(xpd.pkf) * w)
let w = (time gt 638.5e-9) * (time lt 639e-9)
let pk_up3 = vecmax(v(xpd.pkf) * w)

let clear = 0
if b_clear > half
  let clear = 1
end
let ok3 = (b_up3 gt half) * (b_dn3 lt half)
let ok2 = (b_up2 gt half) * (b_dn2 lt half)
let ok1 = (b_up1 gt half) * (b_dn1 lt half)
let ok05 = (b_up05 gt half) * (b_dn05 lt half)
let resolve = 100
if ok3 > 0
  let resolve = 3
  if ok2 > 0
    let resolve = 2
    if ok1 > 0
      let resolve = 1
      if ok05 > 0
        let resolve = 0.5
      end
    end
  end
end
let sens = 1000 * (pk_up3 - pk_base) / 3

echo "clear_ok = $&clear"
echo "resolve_pct = $&resolve"
echo "sens_mv_per_pct = $&sens"
.endc
.end
