Jonvel: operating point, the iref pin's voltage and the supply current
*---------------------------------------------------------------------
* op.sp    pin voltages and device currents at the operating point
*---------------------------------------------------------------------
.include ../ip/jonvel.sp
.param vdd=1.2
.param lgnd=20p
.param off=0             ; 1 drives pd high: powered down
.param lg=0              ; 1 drives lg high: low gain

* supply through the platform's impedance, iref from the supply
vsup   vsup 0    dc {vdd}
lsup   vsup vsl  1n
rsup   vsl  vcc  0.5
iref   vsup iref dc 1m

* grounds: the source's (gin) and the load's (0), joined between the pads
lgnd   gin  0    {lgnd}

* 50 ohm source and load
rs     rfin  gin 50
rl     rfout 0   50
vpd    pd   0    dc {off*vdd}             ; pd low (off=0): amplifier on
vlg    lg   0    dc {lg*vdd}              ; lg low (lg=0): high gain
xdut   rfin rfout vcc iref pd lg gin 0 jonvel

.control
set num_threads=1
op
* pin voltages; the platform's current source sees vdd less v(iref)
let v_iref = v(iref)
let iref_headroom = v(vsup) - v(iref)
let v_vcc = v(vcc)
let icc_ma = -1e3 * vsup#branch
let ic1_ma = 1e3 * l.xdut.xlc1.l_s#branch
let ic2_ma = 1e3 * l.xdut.xlc2.l_s#branch
let ilg_ma = -1e3 * vlg#branch
print v_iref iref_headroom v_vcc icc_ma ic1_ma ic2_ma ilg_ma
* first unit of each array, terminal currents into the device (the units
* of an array share their nodes, so each carries the same)
let ic_q1_ma = 1e3 * @q.xdut.xcore.x1.xq1_1.qnpn13g2[ic]
let ib_q1_ma = 1e3 * @q.xdut.xcore.x1.xq1_1.qnpn13g2[ib]
let ie_q1_ma = 1e3 * @q.xdut.xcore.x1.xq1_1.qnpn13g2[ie]
let ic_q2_ma = 1e3 * @q.xdut.xcore.x2.xq2_1.qnpn13g2[ic]
let ib_q2_ma = 1e3 * @q.xdut.xcore.x2.xq2_1.qnpn13g2[ib]
let ie_q2_ma = 1e3 * @q.xdut.xcore.x2.xq2_1.qnpn13g2[ie]
let ic_qr_ma = 1e3 * @q.xdut.xcore.x3.xqr_1.qnpn13g2[ic]
let ib_qr_ma = 1e3 * @q.xdut.xcore.x3.xqr_1.qnpn13g2[ib]
let ie_qr_ma = 1e3 * @q.xdut.xcore.x3.xqr_1.qnpn13g2[ie]
* emitter coils, each carrying its array's emitter current
let ie1_ma = 1e3 * l.xdut.xle.l_s#branch
let ie2_ma = 1e3 * l.xdut.xle2.l_s#branch
print ic_q1_ma ib_q1_ma ie_q1_ma ic_q2_ma ib_q2_ma ie_q2_ma ic_qr_ma ib_qr_ma ie_qr_ma ie1_ma ie2_ma
.endc
.end
