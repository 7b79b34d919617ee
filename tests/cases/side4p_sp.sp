* gain2p twice in one .sp, as the pad benches run two circuits: ports 1-2
* the bare two-port, ports 3-4 the same behind a matched 0.3 dB T pad at
* its output, so S21 of the second is S21 of the first less 0.3 dB
* exactly, and no port of one sees the other.
.include gain2p.cir
.param att=0.3
.param kv={pow(10, att/20)}          ; voltage loss factor
.param rser={50*(kv-1)/(kv+1)}       ; series arms of a matched T pad
.param rsh={2*50*kv/(kv*kv-1)}       ; shunt arm of a matched T pad
.csparam Rbase=50
V1 rfin  0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50
X1 rfin rfout gain2p
V3 rfinp  0 dc 0 ac 0 portnum 3 z0 50
V4 rfoutp 0 dc 0 ac 0 portnum 4 z0 50
X2 rfinp mid gain2p
R1 mid  mid2   {rser}
R3 mid2 0      {rsh}
R2 mid2 rfoutp {rser}
.control
set num_threads=1
* 0.5 GHz steps: 1, 26.5, 28, 29.5 and 60 GHz are grid points
sp lin 119 1e9 60e9 0
set wr_vecnames
set wr_singlescale
wrdata pad_sp.txt S_1_1 S_2_1 S_3_1 S_4_1 S_1_2 S_2_2 S_3_2 S_4_2 S_1_3 S_2_3 S_3_3 S_4_3 S_1_4 S_2_4 S_3_4 S_4_4
.endc
.end
