outbuf: CML output buffer into the injection-stage load at 4.0 and 4.2 GHz
* ------------------------------------------------------------------------------
* outbuf.sp: output buffer swing and current
* ------------------------------------------------------------------------------

.include $ROOT/benches/sq_injload.spice

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

VSS    vss    0       0
VDD    vdd    0       {vdd}
VDD40  vdd40  0       {vdd}
VDD42  vdd42  0       {vdd}
VDDA   vdda   0       {vdd}
VDDB   vddb   0       {vdd}

* vbp as sq_bias gives it: one 50 uA unit in a diode
XMBP   vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
IBP    vbp    vss     50u

* ------------------------------------------------------------------------------
* Tail signals, 150 mV peak a side in antiphase, 100 ohm source
* ------------------------------------------------------------------------------

VTI40  si40   vss     sin(0.9 0.15 4.0g 0 0 0)
VTQ40  sq40   vss     sin(0.9 0.15 4.0g 0 0 180)
RTI40  si40   ti40    100
RTQ40  sq40   tq40    100

VTI42  si42   vss     sin(0.9 0.15 4.2g 0 0 0)
VTQ42  sq42   vss     sin(0.9 0.15 4.2g 0 0 180)
RTI42  si42   ti42    100
RTQ42  sq42   tq42    100

* Amplitude step of 20 % on the tail's swing at tt (1.06 Vppd across TI-TQ)
VTIA   sia    vss     sin(0.9 0.265 4.0g 0 0 0)
VTQA   sqa    vss     sin(0.9 0.265 4.0g 0 0 180)
RTIA   sia    tia     100
RTQA   sqa    tqa     100

VTIB   sib    vss     sin(0.9 0.318 4.0g 0 0 0)
VTQB   sqb    vss     sin(0.9 0.318 4.0g 0 0 180)
RTIB   sib    tib     100
RTQB   sqb    tqb     100

* ------------------------------------------------------------------------------
* Buffers and loads
* ------------------------------------------------------------------------------

XB40   vdd40 vss vbp ti40 tq40 op40 on40 sq_outbuf
XL40   op40 on40 vdd vss sq_injload

XB42   vdd42 vss vbp ti42 tq42 op42 on42 sq_outbuf
XL42   op42 on42 vdd vss sq_injload

XBA    vdda vss vbp tia tqa opa ona sq_outbuf
XLA    opa ona vdd vss sq_injload

XBB    vddb vss vbp tib tqb opb onb sq_outbuf
XLB    opb onb vdd vss sq_injload

.options method=trap
.control
set num_threads=1
tran 5p 6n 0 5p

* Figures come from vectors rather than meas, because meas prints name = value lines
* of its own. The window is the last 2 ns, after the coupling capacitors have settled.
let window = time ge 4n
let outside = 1 - window
let diff40 = v(op40) - v(on40)
let diff42 = v(op42) - v(on42)
let swing40 = 1000 * (vecmax(diff40 * window - outside) - vecmin(diff40 * window + outside))
let swing42 = 1000 * (vecmax(diff42 * window - outside) - vecmin(diff42 * window + outside))
let charge = integ(-i(vdd40) * window)
let span = integ(window)
let current = 1000 * charge[length(charge) - 1] / span[length(span) - 1]
let diffa = v(opa) - v(ona)
let diffb = v(opb) - v(onb)
let swinga = 1000 * (vecmax(diffa * window - outside) - vecmin(diffa * window + outside))
let swingb = 1000 * (vecmax(diffb * window - outside) - vecmin(diffb * window + outside))

* share of a 20 % input step that reaches the output, 0 for a perfect limiter
if swing40 > 0 and swing40 < 2000 and swing42 > 0 and swing42 < 2000 and current > 0 and swinga > 0 and swingb > 0
  let am_gain = 100 * (swingb / swinga - 1) / 0.2
  echo "swing_mvppd_4g0 = $&swing40"
  echo "swing_mvppd_4g2 = $&swing42"
  echo "swing_mvppd_tail = $&swinga"
  echo "am_gain_pct = $&am_gain"
  echo "outbuf_ma = $&current"
else
  echo "outbuf: swing or current out of range"
  quit 1
end
.endc
.end
