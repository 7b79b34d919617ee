* Lone 50 ohm source resistor into a noiseless load: its noise
* temperature is T = inoise^2 / (4 k Rs). The test rewrites .temp, the
* Rs instance parameters and the .options line.
.temp 27
.options
Vsrc  emf   0     dc 0 ac 1
Rs    emf   rfout 50 temp=-10.15
Rl    rfout 0     50 noisy=0     ; noiseless load
.control
set num_threads=1
noise v(rfout) Vsrc lin 31 26.5e9 29.5e9
setplot noise1
set wr_vecnames
wrdata noise.txt inoise_spectrum
.endc
.end
