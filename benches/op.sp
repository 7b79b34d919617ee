Jonvel: operating point, the iref pin's voltage and the supply current
*---------------------------------------------------------------------
* op.sp    pin voltages at the operating point
*---------------------------------------------------------------------
.include ../ip/jonvel.sp
.param vdd=1.2
.param lgnd=20p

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
xdut   rfin rfout vcc iref gin 0 jonvel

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
print v_iref iref_headroom v_vcc icc_ma ic1_ma ic2_ma
.endc
.end
