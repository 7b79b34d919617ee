* gain2p S-parameters with the port sources swapped: port 1 = rfout,
* port 2 = rfin, so the file's S21 is the amplifier's reverse path
.include gain2p.cir
V1 rfout 0 dc 0 ac 1 portnum 1 z0 50
V2 rfin  0 dc 0 ac 0 portnum 2 z0 50
X1 rfin rfout gain2p
.control
set num_threads=1
sp lin 119 1e9 60e9 0
let Rbase = 50
wrs2p jonvel.s2p
.endc
.end
