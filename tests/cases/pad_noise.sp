* Matched 50 ohm T pad of `att` dB: with the source resistor and the pad
* at 290 K and a noiseless load its noise figure equals its loss.
* The test rewrites the .param att and .temp lines.
.param att=3
.param kv={pow(10, att/20)}          ; voltage loss factor
.param rser={50*(kv-1)/(kv+1)}       ; series arms of a matched T pad
.param rsh={2*50*kv/(kv*kv-1)}       ; shunt arm of a matched T pad
.temp 27
* ngspice 45: a resistor's instance temp=X gives X + 273.15 + TNOM kelvin
* whatever .temp is; TNOM is 27 C, so temp=-10.15 is 290.00 K.
Vsrc  emf   0     dc 0 ac 1
Rs    emf   rfin  50     temp=-10.15  ; source resistor at 290 K
R1    rfin  mid   {rser} temp=-10.15  ; pad at 290 K: a passive at T0
R3    mid   0     {rsh}  temp=-10.15  ; adds (L - 1) T0 of noise
R2    mid   rfout {rser} temp=-10.15
Rl    rfout 0     50     noisy=0      ; load: NF excludes its noise
.control
set num_threads=1
noise v(rfout) Vsrc lin 31 26.5e9 29.5e9
setplot noise1
set wr_vecnames
wrdata noise.txt inoise_spectrum
.endc
.end
