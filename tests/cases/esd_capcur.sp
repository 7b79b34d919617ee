ESD diode current: conduction alone, the junction's charging current taken out
*---------------------------------------------------------------------
* esd_capcur.sp    a diode's id less capcur, as benches/input_rating.sp
*---------------------------------------------------------------------
* 0.3 V peak at 28 GHz across 30 fF: about 1.6 mA of charging current
* and next to no conduction (is 1e-18 A); a 1 V step on 1 kohm after
* 0.2 ns conducts about 0.155 mA (0.845 V across d2), with no charging
* once settled.
v1     a 0 dc 0 sin(0 0.3 28e9)
d1     a 0 dm
v2     s 0 dc 0 pwl(0 0 0.2n 0 0.21n 1)
r2     s b 1k
d2     b 0 dm
.model dm d cj0=30f is=1e-18
.tran 0.5p 1n
.control
save @d1[id] @d1[capcur] @d2[id] @d2[capcur]
run
let cond1 = @d1[id] - @d1[capcur]
let cond2 = @d2[id] - @d2[capcur]
meas tran raw1 max @d1[id]
meas tran id1 max cond1
meas tran id2 max cond2 from=0.8n to=1n
.endc
.end
