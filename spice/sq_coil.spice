* ------------------------------------------------------------------------------
* sq_coil.spice: pi model of a centre-tapped differential coil
* ------------------------------------------------------------------------------

* l is the differential inductance, q the quality factor at f. The series
* resistance is split with the inductance at the centre tap. Oxide capacitance
* and substrate resistance scale with l (about 10 fF per nH at each end).

.subckt sq_coil a b ct vss l=3n f=2.05g q={coil_q} cox={l*1e-5} rsub=1k

* series branch
la   a    na   {l/2}
ra   na   ct   {3.14159265*f*l/q}
rb   ct   nb   {3.14159265*f*l/q}
lb   nb   b    {l/2}

* oxide and substrate
coxa a    sa   {cox}
rsa  sa   vss  {rsub}
coxb b    sb   {cox}
rsb  sb   vss  {rsub}

.ends sq_coil
