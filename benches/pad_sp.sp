Jonvel: S-parameters 1-60 GHz of the bare IP and of the padded view, side by side
*---------------------------------------------------------------------
* pad_sp.sp    S-parameters, bare and padded, one 4-port run
*---------------------------------------------------------------------
.include ../ip/jonvel_pad.sp
.param vdd=1.2
.param lgnd=20p
.param off=0             ; 1 drives pd high: powered down
.param lg=0              ; 1 drives lg high: low gain
.csparam Rbase=50

* One ideal source feeds both circuits, each through its own platform
* impedance, so the two share no signal: ports 1-2 the bare IP, ports
* 3-4 the padded view.
vsup   vsup 0    dc {vdd}
vpd    pd   0    dc {off*vdd}             ; pd low (off=0): amplifier on
vlg    lg   0    dc {lg*vdd}              ; lg low (lg=0): high gain

* bare IP: supply, iref, grounds joined between the pads
lsup   vsup vsl  1n
rsup   vsl  vcc  0.5
iref   vsup iref dc 1m
lgnd   gin  0    {lgnd}
vp1    rfin  gin dc 0 ac 1 portnum 1 z0 50
vp2    rfout 0   dc 0 ac 0 portnum 2 z0 50
xdut   rfin rfout vcc iref pd lg gin 0 jonvel

* padded view: the same
lsupp  vsup vslp 1n
rsupp  vslp vccp 0.5
irefp  vsup irefp dc 1m
lgndp  ginp 0    {lgnd}
vp3    rfinp  ginp dc 0 ac 0 portnum 3 z0 50
vp4    rfoutp 0    dc 0 ac 0 portnum 4 z0 50
xpad   rfinp rfoutp vccp irefp pd lg ginp 0 jonvel_pad

.control
set num_threads=1
op
* collector currents of each circuit, from this deck's own operating point
let ic1_ma = 1e3 * l.xdut.xlc1.l_s#branch
let ic2_ma = 1e3 * l.xdut.xlc2.l_s#branch
let pad_ic1_ma = 1e3 * l.xpad.xip.xlc1.l_s#branch
let pad_ic2_ma = 1e3 * l.xpad.xip.xlc2.l_s#branch
let pad_rfin_mv = 1e3 * v(rfinp)
let pad_rfout_mv = 1e3 * v(rfoutp)
let pd_high = v(pd) gt 0.5 * v(vsup)
let lg_high = v(lg) gt 0.5 * v(vsup)
print ic1_ma ic2_ma pad_ic1_ma pad_ic2_ma pad_rfin_mv pad_rfout_mv pd_high lg_high

* the 4-port matrix for jonvel.post; wrs2p writes ports 1-2 only
sp lin 591 1e9 60e9 0
set wr_vecnames
wrdata pad_sp.txt S_1_1 S_2_1 S_3_1 S_4_1 S_1_2 S_2_2 S_3_2 S_4_2 S_1_3 S_2_3 S_3_3 S_4_3 S_1_4 S_2_4 S_3_4 S_4_4
.endc
.end
