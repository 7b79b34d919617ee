* Matched 50 ohm T pad of `att` dB between two .sp ports, noise by
* donoise. ngspice refers NF, NFmin and Rn to .temp, so the pad reads its
* loss at every temperature. The test rewrites the .param att and .temp
* lines.
.param att=3
.param kv={pow(10, att/20)}          ; voltage loss factor
.param rser={50*(kv-1)/(kv+1)}       ; series arms of a matched T pad
.param rsh={2*50*kv/(kv*kv-1)}       ; shunt arm of a matched T pad
.temp 70
.csparam Rbase=50
vp1   rfin  0     dc 0 ac 1 portnum 1 z0 50
R1    rfin  mid   {rser}
R3    mid   0     {rsh}
R2    mid   rfout {rser}
vp2   rfout 0     dc 0 ac 0 portnum 2 z0 50
.control
set num_threads=1
sp lin 31 26.5e9 29.5e9 1
set wr_vecnames
set wr_singlescale
wrdata spnoise.txt nf nfmin rn
.endc
.end
