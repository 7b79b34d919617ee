* gain2p AC transfer: 1 V EMF behind 50 ohm, 50 ohm load -> ac.txt
* v(rfout) = S21 / 2 for a 50 ohm system
.include gain2p.cir
Vs    emf   0 dc 0 ac 1
Rsrc  emf   rfin 50        ; source resistance = z0
X1    rfin  rfout gain2p
Rload rfout 0 50           ; load = z0
.control
set num_threads=1
ac lin 119 1e9 60e9
set wr_vecnames
wrdata ac.txt v(rfout)
.endc
.end
