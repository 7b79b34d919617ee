Jonvel: power-up from a supply ramp, Q2's base and each unit's current
*---------------------------------------------------------------------
* supply_ramp.sp    power-up kick on Q2's base
*---------------------------------------------------------------------
.include ../ip/jonvel.sp
.param vdd=1.2
.param lgnd=20p
.param lg=0              ; 1 drives lg high: low gain
.param tramp=1n
.param tiref=0
.options method=gear reltol=1e-4

* supply ramps from 0 V in tramp, iref from tiref in tramp
vsup   vsup 0    dc 0 pwl(0 0 {tramp} {vdd})
lsup   vsup vsl  1n
rsup   vsl  vcc  0.5
iref   vsup iref dc 0 pwl(0 0 {tiref} 0 {tiref+tramp} 1m)

* grounds: the source's (gin) and the load's (0), joined between the pads
lgnd   gin  0    {lgnd}

* quiet 50 ohm source and load
rs     rfin gin  50
rl     rfout 0   50
vpd    pd   0    dc 0                     ; pd low: amplifier on
vlg    lg   0    dc {lg*vdd}              ; lg low (lg=0): high gain
xdut   rfin rfout vcc iref pd lg gin 0 jonvel

.control
set num_threads=1
showmod q.xdut.xcore.x2.xq2_1.qnpn13g2 : ikf vbe_max
save v(xdut.xcore.x1.b1) v(xdut.e1) v(xdut.xcore.x2.b2) v(xdut.e2)
+ @q.xdut.xcore.x1.xq1_1.qnpn13g2[ic] @q.xdut.xcore.x1.xq1_2.qnpn13g2[ic]
+ @q.xdut.xcore.x1.xq1_3.qnpn13g2[ic] @q.xdut.xcore.x1.xq1_4.qnpn13g2[ic]
+ @q.xdut.xcore.x1.xq1_5.qnpn13g2[ic] @q.xdut.xcore.x1.xq1_6.qnpn13g2[ic]
+ @q.xdut.xcore.x1.xq1_7.qnpn13g2[ic] @q.xdut.xcore.x1.xq1_8.qnpn13g2[ic]
+ @q.xdut.xcore.x2.xq2_1.qnpn13g2[ic] @q.xdut.xcore.x2.xq2_2.qnpn13g2[ic]
+ @q.xdut.xcore.x2.xq2_3.qnpn13g2[ic] @q.xdut.xcore.x2.xq2_4.qnpn13g2[ic]
+ @q.xdut.xcore.x2.xq2_5.qnpn13g2[ic] @q.xdut.xcore.x2.xq2_6.qnpn13g2[ic]
+ @q.xdut.xcore.x2.xq2_7.qnpn13g2[ic] @q.xdut.xcore.x2.xq2_8.qnpn13g2[ic]
+ @q.xdut.xcore.x3.xqr_1.qnpn13g2[ic] @q.xdut.xcore.x3.xqr_2.qnpn13g2[ic]
* the driver sets the step and stop time from tramp and tiref
tran 1p 101n 0 1p
let vbe1 = v(xdut.xcore.x1.b1) - v(xdut.e1)
let vbe2 = v(xdut.xcore.x2.b2) - v(xdut.e2)
meas tran vbe1_max max vbe1
meas tran vbe2_max max vbe2
print vbe1_max vbe2_max

* each unit's peak collector current
meas tran ic_q1_1  max @q.xdut.xcore.x1.xq1_1.qnpn13g2[ic]
meas tran ic_q1_2  max @q.xdut.xcore.x1.xq1_2.qnpn13g2[ic]
meas tran ic_q1_3  max @q.xdut.xcore.x1.xq1_3.qnpn13g2[ic]
meas tran ic_q1_4  max @q.xdut.xcore.x1.xq1_4.qnpn13g2[ic]
meas tran ic_q1_5  max @q.xdut.xcore.x1.xq1_5.qnpn13g2[ic]
meas tran ic_q1_6  max @q.xdut.xcore.x1.xq1_6.qnpn13g2[ic]
meas tran ic_q1_7  max @q.xdut.xcore.x1.xq1_7.qnpn13g2[ic]
meas tran ic_q1_8  max @q.xdut.xcore.x1.xq1_8.qnpn13g2[ic]
meas tran ic_q2_1  max @q.xdut.xcore.x2.xq2_1.qnpn13g2[ic]
meas tran ic_q2_2  max @q.xdut.xcore.x2.xq2_2.qnpn13g2[ic]
meas tran ic_q2_3  max @q.xdut.xcore.x2.xq2_3.qnpn13g2[ic]
meas tran ic_q2_4  max @q.xdut.xcore.x2.xq2_4.qnpn13g2[ic]
meas tran ic_q2_5  max @q.xdut.xcore.x2.xq2_5.qnpn13g2[ic]
meas tran ic_q2_6  max @q.xdut.xcore.x2.xq2_6.qnpn13g2[ic]
meas tran ic_q2_7  max @q.xdut.xcore.x2.xq2_7.qnpn13g2[ic]
meas tran ic_q2_8  max @q.xdut.xcore.x2.xq2_8.qnpn13g2[ic]
meas tran ic_qr_1  max @q.xdut.xcore.x3.xqr_1.qnpn13g2[ic]
meas tran ic_qr_2  max @q.xdut.xcore.x3.xqr_2.qnpn13g2[ic]
.endc
.end
