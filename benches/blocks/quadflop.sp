sq_quadflop testbench: sense in both quadrature senses at 1.9, 2.05 and 2.21 GHz
* ------------------------------------------------------------------------------
* quadflop.sp: quadrature sense flop over band and sense
* ------------------------------------------------------------------------------

.param rs = 300

vsup vdd  0 {vdd}
vdut vddd 0 {vdd}

* ------------------------------------------------------------------------------
* Bias: vbp as sq_bias sets it
* ------------------------------------------------------------------------------

ibp  vbp 0 50u
xmbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0

* ------------------------------------------------------------------------------
* Cases: I = cos, Q = -sin when Q leads and sin when it lags
* ------------------------------------------------------------------------------

* lead, 2.05 GHz, 0.6 V a side
vip1 sip1 0 sin({vdd} 0.6 2.05e+09 0 0 90)
vin1 sin1 0 sin({vdd} 0.6 2.05e+09 0 0 270)
vqp1 sqp1 0 sin({vdd} 0.6 2.05e+09 0 0 180)
vqn1 sqn1 0 sin({vdd} 0.6 2.05e+09 0 0 0)
rip1 sip1 ip1 {rs}
rin1 sin1 in1 {rs}
rqp1 sqp1 qp1 {rs}
rqn1 sqn1 qn1 {rs}
xdut1 vddd 0 vbp ip1 in1 qp1 qn1 sense1 sq_quadflop
xbuf1 sense1 0 0 vdd vdd out1 sky130_fd_sc_hd__buf_2

* lag, 2.05 GHz, 0.6 V a side
vip2 sip2 0 sin({vdd} 0.6 2.05e+09 0 0 90)
vin2 sin2 0 sin({vdd} 0.6 2.05e+09 0 0 270)
vqp2 sqp2 0 sin({vdd} 0.6 2.05e+09 0 0 0)
vqn2 sqn2 0 sin({vdd} 0.6 2.05e+09 0 0 180)
rip2 sip2 ip2 {rs}
rin2 sin2 in2 {rs}
rqp2 sqp2 qp2 {rs}
rqn2 sqn2 qn2 {rs}
xdut2 vddd 0 vbp ip2 in2 qp2 qn2 sense2 sq_quadflop
xbuf2 sense2 0 0 vdd vdd out2 sky130_fd_sc_hd__buf_2

* lead, 1.90 GHz, 0.6 V a side
vip3 sip3 0 sin({vdd} 0.6 1.9e+09 0 0 90)
vin3 sin3 0 sin({vdd} 0.6 1.9e+09 0 0 270)
vqp3 sqp3 0 sin({vdd} 0.6 1.9e+09 0 0 180)
vqn3 sqn3 0 sin({vdd} 0.6 1.9e+09 0 0 0)
rip3 sip3 ip3 {rs}
rin3 sin3 in3 {rs}
rqp3 sqp3 qp3 {rs}
rqn3 sqn3 qn3 {rs}
xdut3 vddd 0 vbp ip3 in3 qp3 qn3 sense3 sq_quadflop
xbuf3 sense3 0 0 vdd vdd out3 sky130_fd_sc_hd__buf_2

* lag, 1.90 GHz, 0.6 V a side
vip4 sip4 0 sin({vdd} 0.6 1.9e+09 0 0 90)
vin4 sin4 0 sin({vdd} 0.6 1.9e+09 0 0 270)
vqp4 sqp4 0 sin({vdd} 0.6 1.9e+09 0 0 0)
vqn4 sqn4 0 sin({vdd} 0.6 1.9e+09 0 0 180)
rip4 sip4 ip4 {rs}
rin4 sin4 in4 {rs}
rqp4 sqp4 qp4 {rs}
rqn4 sqn4 qn4 {rs}
xdut4 vddd 0 vbp ip4 in4 qp4 qn4 sense4 sq_quadflop
xbuf4 sense4 0 0 vdd vdd out4 sky130_fd_sc_hd__buf_2

* lead, 2.21 GHz, 0.6 V a side
vip5 sip5 0 sin({vdd} 0.6 2.21e+09 0 0 90)
vin5 sin5 0 sin({vdd} 0.6 2.21e+09 0 0 270)
vqp5 sqp5 0 sin({vdd} 0.6 2.21e+09 0 0 180)
vqn5 sqn5 0 sin({vdd} 0.6 2.21e+09 0 0 0)
rip5 sip5 ip5 {rs}
rin5 sin5 in5 {rs}
rqp5 sqp5 qp5 {rs}
rqn5 sqn5 qn5 {rs}
xdut5 vddd 0 vbp ip5 in5 qp5 qn5 sense5 sq_quadflop
xbuf5 sense5 0 0 vdd vdd out5 sky130_fd_sc_hd__buf_2

* lag, 2.21 GHz, 0.6 V a side
vip6 sip6 0 sin({vdd} 0.6 2.21e+09 0 0 90)
vin6 sin6 0 sin({vdd} 0.6 2.21e+09 0 0 270)
vqp6 sqp6 0 sin({vdd} 0.6 2.21e+09 0 0 0)
vqn6 sqn6 0 sin({vdd} 0.6 2.21e+09 0 0 180)
rip6 sip6 ip6 {rs}
rin6 sin6 in6 {rs}
rqp6 sqp6 qp6 {rs}
rqn6 sqn6 qn6 {rs}
xdut6 vddd 0 vbp ip6 in6 qp6 qn6 sense6 sq_quadflop
xbuf6 sense6 0 0 vdd vdd out6 sky130_fd_sc_hd__buf_2

* lead, 2.21 GHz, 0.3 V a side
vip7 sip7 0 sin({vdd} 0.3 2.21e+09 0 0 90)
vin7 sin7 0 sin({vdd} 0.3 2.21e+09 0 0 270)
vqp7 sqp7 0 sin({vdd} 0.3 2.21e+09 0 0 180)
vqn7 sqn7 0 sin({vdd} 0.3 2.21e+09 0 0 0)
rip7 sip7 ip7 {rs}
rin7 sin7 in7 {rs}
rqp7 sqp7 qp7 {rs}
rqn7 sqn7 qn7 {rs}
xdut7 vddd 0 vbp ip7 in7 qp7 qn7 sense7 sq_quadflop
xbuf7 sense7 0 0 vdd vdd out7 sky130_fd_sc_hd__buf_2

* lag, 2.21 GHz, 0.3 V a side
vip8 sip8 0 sin({vdd} 0.3 2.21e+09 0 0 90)
vin8 sin8 0 sin({vdd} 0.3 2.21e+09 0 0 270)
vqp8 sqp8 0 sin({vdd} 0.3 2.21e+09 0 0 0)
vqn8 sqn8 0 sin({vdd} 0.3 2.21e+09 0 0 180)
rip8 sip8 ip8 {rs}
rin8 sin8 in8 {rs}
rqp8 sqp8 qp8 {rs}
rqn8 sqn8 qn8 {rs}
xdut8 vddd 0 vbp ip8 in8 qp8 qn8 sense8 sq_quadflop
xbuf8 sense8 0 0 vdd vdd out8 sky130_fd_sc_hd__buf_2

.csparam vddv = {vdd}

.options method=trap

.control
set num_threads=1
tran 1p 40n 0 10p

* ------------------------------------------------------------------------------
* Sense of every case, averaged over the last 5 ns
* ------------------------------------------------------------------------------

set tags = ( lead_2g05 lag_2g05 lead_1g90 lag_1g90 lead_2g21 lag_2g21 lead_2g21_low lag_2g21_low )
compose want values 1 0 1 0 1 0 1 0
let half = vddv/2
let ok = 1
let n = 1
while n le 8
  let level = -10
  meas tran level avg v(sense$&n) from=35n to=40n > /dev/null
  if level lt -5
    echo "quadflop: no sense level in case $&n"
    quit 1
  end
  let bit = level gt half
  if bit ne want[n-1]
    let ok = 0
  end
  echo "sense_$tags[$&n] = $&bit"
  let n = n + 1
end
echo "sense_ok = $&ok"

meas tran idut avg vdut#branch from=35n to=40n > /dev/null
let iua = -idut/8*1e6
echo "i_quadflop_ua = $&iua"
.endc
.end
