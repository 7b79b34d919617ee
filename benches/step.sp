Jonvel: the gain step, S-parameters 1-60 GHz in both states of lg
*---------------------------------------------------------------------
* step.sp    S-parameters with lg low and with lg high
*---------------------------------------------------------------------
* The sp bench's ports, supply and grounds; the .sp run is made twice,
* lg low (high gain) into hi.s2p and lg high (low gain) into lo.s2p, so
* the step is read from one operating point's mismatch sample.
.include ../ip/jonvel.sp
.param vdd=1.2
.param lgnd=20p
.param off=0             ; 1 drives pd high: powered down
.param lg=0              ; the state of the first run; the second has lg high
.csparam Rbase=50

* supply through the platform's impedance, iref from the supply
vsup   vsup 0    dc {vdd}
lsup   vsup vsl  1n
rsup   vsl  vcc  0.5
iref   vsup iref dc 1m

* grounds: the source's (gin) and the load's (0), joined between the pads
lgnd   gin  0    {lgnd}

* ports
vp1    rfin  gin dc 0 ac 1 portnum 1 z0 50
vp2    rfout 0   dc 0 ac 0 portnum 2 z0 50
vpd    pd   0    dc {off*vdd}             ; pd low (off=0): amplifier on
vlg    lg   0    dc {lg*vdd}              ; lg low (lg=0): high gain
xdut   rfin rfout vcc iref pd lg gin 0 jonvel

.control
set num_threads=1
* high gain
op
let hi_lg = v(lg) gt 0.5 * v(vsup)
let hi_pd = v(pd) gt 0.5 * v(vsup)
print hi_lg hi_pd
sp lin 591 1e9 60e9 0
let Rbase = 50
wrs2p hi.s2p
* low gain: the same sample with lg high
alterparam lg=1
reset
op
let lo_lg = v(lg) gt 0.5 * v(vsup)
let lo_pd = v(pd) gt 0.5 * v(vsup)
print lo_lg lo_pd
sp lin 591 1e9 60e9 0
let Rbase = 50
wrs2p lo.s2p
.endc
.end
