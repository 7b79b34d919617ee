* Matched 3 dB T pad at 70 C written as one of the model's block runs:
* S-parameters and ngspice's noise figures (referred to .temp), read by
* jonvel.model.read_block.
.param kv={pow(10, 3/20)}            ; voltage loss factor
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
sp lin 5 26e9 30e9 1
set wr_vecnames
set wr_singlescale
wrdata block.txt s_1_1 s_1_2 s_2_1 s_2_2 nf nfmin rn sopt
.endc
.end
