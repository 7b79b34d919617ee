Jonvel: noise figure over 26.5-29.5 GHz from .noise, source at 290 K
*---------------------------------------------------------------------
* noise.sp    noise figure over the band, 290 K source
*---------------------------------------------------------------------
.include ../ip/jonvel.sp
.param vdd=1.2
.param lgnd=20p
.param lg=0              ; 1 drives lg high: low gain
.param cpad_in=0
.param cpad_out=0

* supply through the platform's impedance, its resistor noiseless
vsup   vsup 0    dc {vdd}
lsup   vsup vsl  1n
rsup   vsl  vcc  0.5 noisy=0
iref   vsup iref dc 1m

* grounds: the source's (gin) and the load's (0), joined between the pads
lgnd   gin  0    {lgnd}

* a platform's pad at each RF port, outside the IP: none in sign-off.
* A 0 F capacitor still stamps the matrix and moved the results' last
* digit, so a zero leaves the capacitor out.
.if (cpad_in > 0)
cpadi  rfin  gin  {cpad_in}
.endif
.if (cpad_out > 0)
cpado  rfout 0    {cpad_out}
.endif

* Source at 290 K whatever the corner's temperature: an instance temp of
* -10.15 gives 290.00 K in ngspice 45 with the default TNOM (the pad test
* in tests/ holds this). The load is noiseless, so the figure is the IP's.
vsrc   emf  gin  dc 0 ac 1
rs     emf  rfin 50 temp=-10.15
rl     rfout 0   50 noisy=0
vpd    pd   0    dc 0                     ; pd low: amplifier on
vlg    lg   0    dc {lg*vdd}              ; lg low (lg=0): high gain
xdut   rfin rfout vcc iref pd lg gin 0 jonvel

.control
set num_threads=1
op
* collector currents, from this deck's own operating point
let ic1_ma = 1e3 * l.xdut.xlc1.l_s#branch
let ic2_ma = 1e3 * l.xdut.xlc2.l_s#branch
print ic1_ma ic2_ma

* output noise and gain over 20-36 GHz, for jonvel.post and the
* datasheet's curve; the 0.1 GHz grid holds the band's edges and 28 GHz
noise v(rfout) vsrc lin 161 20e9 36e9
setplot noise1
set wr_vecnames
wrdata noise.txt inoise_spectrum
.endc
.end
