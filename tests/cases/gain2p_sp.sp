* gain2p S-parameters, port 1 = rfin, port 2 = rfout -> jonvel.s2p
.include gain2p.cir
V1 rfin  0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50
X1 rfin rfout gain2p
.control
set num_threads=1
* 0.5 GHz steps: 1, 26.5, 28, 29.5 and 60 GHz are grid points
sp lin 119 1e9 60e9 0
* ngspice 45 .sp creates no Rbase vector; wrs2p needs one for its # line
let Rbase = 50
wrs2p jonvel.s2p
.endc
.end
