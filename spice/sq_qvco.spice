* ------------------------------------------------------------------------------
* sq_qvco.spice: quadrature VCO, core with its three coils
* ------------------------------------------------------------------------------

.subckt sq_qvco vdd vss vbp ip in qp qn ti tq vtune b0 b1 b2 b3 b4 t0 t1

* active core, banks and varactors
xcore vdd vss vbp ip in qp qn ti tq vtune b0 b1 b2 b3 b4 t0 t1 sq_qvco_core

* tank coils, centre taps at vdd
xli   ip  in  vdd vss  sq_coil l=3n   f=2.05g
xlq   qp  qn  vdd vss  sq_coil l=3n   f=2.05g

* tail resonator coil, centre tap unused
xlt   ti  tq  tct vss  sq_coil l=1.5n f=4.1g

.ends sq_qvco
