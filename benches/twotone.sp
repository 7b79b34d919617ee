Jonvel: two tones at 27.5 and 28.5 GHz from 50 ohm at rfin, read at rfout and c1
*---------------------------------------------------------------------
* twotone.sp    two-tone transient of the whole IP
*---------------------------------------------------------------------
* The tones repeat every 2 ns, so a 2 ns window of the linearized run
* holds whole cycles of both tones and of IM3 at 26.5 and 29.5 GHz.
* IM3 sits 40-90 dB under the tones, so the step must stay at its
* maximum: where the truncation-error control cuts steps, the irregular
* steps leave an error of their own on the IM3 bins. trtol=1000 takes
* that control out of the way, so the step stays held at every level;
* a run at half the step is then the check of its accuracy.
.include ../ip/jonvel.sp
.param vdd=1.2
.param lgnd=20p
.param lg=0              ; 1 drives lg high: low gain
.param vemf=20m          ; EMF amplitude a tone, 20 mV is -30 dBm available
.param f1=27.5e9
.param f2=28.5e9
.param step=0.125p
.param stop=6n
.param reltol=1e-7
.param trtol=7           ; ngspice's own; 1000 holds the step
.options method=gear reltol={reltol} trtol={trtol}

* supply through the platform's impedance, iref from the supply
vsup   vsup 0    dc {vdd}
lsup   vsup vsl  1n
rsup   vsl  vcc  0.5
iref   vsup iref dc 1m

* grounds: the source's (gin) and the load's (0), joined between the pads
lgnd   gin  0    {lgnd}

* two tones in series from 50 ohm
v1     emf  mid  dc 0 sin(0 {vemf} {f1})
v2     mid  gin  dc 0 sin(0 {vemf} {f2})
rs     emf  rfin 50
rl     rfout 0   50
vpd    pd   0    dc 0                     ; pd low: amplifier on
vlg    lg   0    dc {lg*vdd}              ; lg low (lg=0): high gain
xdut   rfin rfout vcc iref pd lg gin 0 jonvel

.tran {step} {stop} 0 {step}

.control
set num_threads=1
save rfout xdut.c1
run
* time points: a held step gives stop / step of them and a few at the
* start; more are steps the truncation-error control cut
let points = length(time)
print points
linearize v(rfout) v(xdut.c1)
set wr_vecnames
wrdata tones.txt v(rfout) v(xdut.c1)
.endc
.end
