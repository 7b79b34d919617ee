Jonvel: one tone at 28 GHz from 50 ohm at rfin, read at rfout
*---------------------------------------------------------------------
* onetone.sp    one-tone transient for gain compression
*---------------------------------------------------------------------
* A strong tone shifts the bias for several ns, so the gain is read
* from whole-cycle windows late in the run (28 cycles a ns).
.include ../ip/jonvel.sp
.param vdd=1.2
.param lgnd=20p
.param lg=0              ; 1 drives lg high: low gain
.param vemf=20m          ; EMF amplitude, 20 mV is -30 dBm available
.param f0=28e9
.param step=0.25p
.param stop=12n
.param reltol=1e-6
.options method=gear reltol={reltol}

* supply through the platform's impedance, iref from the supply
vsup   vsup 0    dc {vdd}
lsup   vsup vsl  1n
rsup   vsl  vcc  0.5
iref   vsup iref dc 1m

* grounds: the source's (gin) and the load's (0), joined between the pads
lgnd   gin  0    {lgnd}

* the tone from 50 ohm
vin    emf  gin  dc 0 sin(0 {vemf} {f0})
rs     emf  rfin 50
rl     rfout 0   50
vpd    pd   0    dc 0                     ; pd low: amplifier on
vlg    lg   0    dc {lg*vdd}              ; lg low (lg=0): high gain
xdut   rfin rfout vcc iref pd lg gin 0 jonvel

.tran {step} {stop} 0 {step}

.control
set num_threads=1
save rfout
run
linearize v(rfout)
set wr_vecnames
wrdata tone.txt v(rfout)
.endc
.end
