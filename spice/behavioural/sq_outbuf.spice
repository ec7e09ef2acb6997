* ------------------------------------------------------------------------------
* sq_outbuf.spice: behavioural push-push output buffer
* ------------------------------------------------------------------------------

.subckt sq_outbuf_bhv vdd vss vbp ti tq out_p out_n gain=2 vcm=1.2 rout=50

bp    sidep vss v = {vcm}+{gain/2}*(v(ti)-v(tq))
bn    siden vss v = {vcm}-{gain/2}*(v(ti)-v(tq))
rp    sidep out_p {rout}
rn    siden out_n {rout}

.ends sq_outbuf_bhv
