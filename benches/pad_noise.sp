Jonvel: noise figure over 26.5-29.5 GHz of the bare IP and of the padded view, source at 290 K
*---------------------------------------------------------------------
* pad_noise.sp    noise figure, bare and padded, side by side
*---------------------------------------------------------------------
.include ../ip/jonvel_pad.sp
.param vdd=1.2
.param lgnd=20p
.param lg=0              ; 1 drives lg high: low gain

* One ideal source feeds both circuits, each through its own platform
* impedance (its resistor noiseless), so neither circuit's noise reaches
* the other's output.
vsup   vsup 0    dc {vdd}
vpd    pd   0    dc 0                     ; pd low: amplifier on
vlg    lg   0    dc {lg*vdd}              ; lg low (lg=0): high gain

* Sources at 290 K whatever the corner's temperature: an instance temp of
* -10.15 gives 290.00 K in ngspice 45 with the default TNOM (the pad test
* in tests/ holds this). The loads are noiseless, so each figure is its
* circuit's own.

* bare IP
lsup   vsup vsl  1n
rsup   vsl  vcc  0.5 noisy=0
iref   vsup iref dc 1m
lgnd   gin  0    {lgnd}
vsrc   emf  gin  dc 0 ac 1
rs     emf  rfin 50 temp=-10.15
rl     rfout 0   50 noisy=0
xdut   rfin rfout vcc iref pd lg gin 0 jonvel

* padded view
lsupp  vsup vslp 1n
rsupp  vslp vccp 0.5 noisy=0
irefp  vsup irefp dc 1m
lgndp  ginp 0    {lgnd}
vsrcp  emfp ginp dc 0 ac 1
rsp    emfp rfinp 50 temp=-10.15
rlp    rfoutp 0   50 noisy=0
xpad   rfinp rfoutp vccp irefp pd lg ginp 0 jonvel_pad

.control
set num_threads=1
op
* collector currents of each circuit, from this deck's own operating point
let ic1_ma = 1e3 * l.xdut.xlc1.l_s#branch
let ic2_ma = 1e3 * l.xdut.xlc2.l_s#branch
let pad_ic1_ma = 1e3 * l.xpad.xip.xlc1.l_s#branch
let pad_ic2_ma = 1e3 * l.xpad.xip.xlc2.l_s#branch
print ic1_ma ic2_ma pad_ic1_ma pad_ic2_ma

* output noise and gain over 20-36 GHz, each circuit from its own source;
* the 0.1 GHz grid holds the band's edges and 28 GHz
set wr_vecnames
noise v(rfout) vsrc lin 161 20e9 36e9
setplot noise1
wrdata noise_bare.txt inoise_spectrum
noise v(rfoutp) vsrcp lin 161 20e9 36e9
setplot noise3
wrdata noise_pad.txt inoise_spectrum
.endc
.end
