Jonvel: stage 2 in place, two tones at 27.5 and 28.5 GHz held on c1, read at rfout
*---------------------------------------------------------------------
* twotone_c1.sp    two-tone transient of stage 2 in the IP
*---------------------------------------------------------------------
* c1 is held at its operating point plus the two tones through 1 F, so
* stage 2 sees a clean two-tone input whatever stage 1 makes. Small
* tones at F2 - F1 and at 2 F1 and 2 F2 stand in for stage 1's second
* order products on c1, which stage 2 mixes into IM3 (zero unless set).
* Windows and step as in twotone.sp.
.include ../ip/jonvel.sp
.param vdd=1.2
.param lgnd=20p
.param lg=0              ; 1 drives lg high: low gain
.param vheld=31.6228m    ; amplitude a tone on c1, -30 dBV
.param f1=27.5e9
.param f2=28.5e9
.param vdiff=0           ; amplitude of a tone at f2-f1 on c1
.param vharm=0           ; amplitude of each tone at 2 f1 and 2 f2 on c1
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

* rfin terminated, rfout loaded
rs     rfin gin  50
rl     rfout 0   50

* c1 held at the tones through a large capacitor
vf1    fa   0    dc 0 sin(0 {vheld} {f1})
vf2    fb   fa   dc 0 sin(0 {vheld} {f2})
vfd    fc   fb   dc 0 sin(0 {vdiff} {f2-f1})
vfh1   fd   fc   dc 0 sin(0 {vharm} {2*f1})
vfh2   fe   fd   dc 0 sin(0 {vharm} {2*f2})
cf     fe   xdut.c1 1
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
