Jonvel: S-parameters 1-60 GHz between 50 ohm ports, and an AC run of the same deck
*---------------------------------------------------------------------
* sp.sp    S-parameters, K and the AC cross-check
*---------------------------------------------------------------------
.include ../ip/jonvel.sp
.param vdd=1.2
.param lgnd=20p
.param cpad_in=0
.param cpad_out=0
.param off=0             ; 1 drives pd high: powered down
.param lg=0              ; 1 drives lg high: low gain
.csparam Rbase=50

* supply through the platform's impedance, iref from the supply
vsup   vsup 0    dc {vdd}
lsup   vsup vsl  1n
rsup   vsl  vcc  0.5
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

* ports
vp1    rfin  gin dc 0 ac 1 portnum 1 z0 50
vp2    rfout 0   dc 0 ac 0 portnum 2 z0 50
vpd    pd   0    dc {off*vdd}             ; pd low (off=0): amplifier on
vlg    lg   0    dc {lg*vdd}              ; lg low (lg=0): high gain
xdut   rfin rfout vcc iref pd lg gin 0 jonvel

.control
set num_threads=1
op
* collector currents, from this deck's own operating point
let ic1_ma = 1e3 * l.xdut.xlc1.l_s#branch
let ic2_ma = 1e3 * l.xdut.xlc2.l_s#branch
let pd_high = v(pd) gt 0.5 * v(vsup)
let lg_high = v(lg) gt 0.5 * v(vsup)
print ic1_ma ic2_ma pd_high lg_high

* Touchstone for jonvel.post; ngspice 45 makes no Rbase vector itself
sp lin 591 1e9 60e9 0
let Rbase = 50
wrs2p jonvel.s2p

* the same deck as an AC run at 28 GHz
ac lin 3 27.9e9 28.1e9
set wr_vecnames
wrdata ac.txt v(rfout)
.endc
.end
