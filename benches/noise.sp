Jonvel: noise figure over 26.5-29.5 GHz from .noise, source at 290 K
* Source: 50 ohm held at 290 K at every corner temperature (instance
* temp=-10.15 gives 290.00 K in ngspice 45 with the default TNOM; the pad
* test in tests/ guards this); load: 50 ohm, noiseless, and the supply's
* 0.5 ohm noiseless too, so the figure is the IP's own (this deck at tt with
* that resistor noisy: nf_max_db moved by less than 1e-6 dB). Writes
* noise.txt, which `python3 -m jonvel.post noise` turns into nf_max_db and
* nf_28g_db. Prints ic1_ma and ic2_ma from this deck's own operating point.

.include ../ip/jonvel.sp
.param vdd=1.2
.param lgnd=20p

vsup vsup 0 dc {vdd}
lsup vsup vsl 1n
rsup vsl vcc 0.5 noisy=0
iref vsup iref dc 1m
lgnd gin 0 {lgnd}
vsrc emf gin dc 0 ac 1
rs emf rfin 50 temp=-10.15
rl rfout 0 50 noisy=0
xdut rfin rfout vcc iref gin 0 jonvel

.control
set num_threads=1
op
* collector currents of Q1 and Q2: the DC current of their load coils
let ic1_ma = 1e3 * l.xdut.xlc1.l_s#branch
let ic2_ma = 1e3 * l.xdut.xlc2.l_s#branch
print ic1_ma ic2_ma
noise v(rfout) vsrc lin 31 26.5e9 29.5e9
setplot noise1
set wr_vecnames
wrdata noise.txt inoise_spectrum
.endc
.end
