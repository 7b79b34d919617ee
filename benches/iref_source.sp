Jonvel: iref from a PMOS 1:1 mirror on the supply, or from the ideal source; S-parameters
*---------------------------------------------------------------------
* iref_source.sp    the IP fed by a platform's current mirror
*---------------------------------------------------------------------
.include ../ip/jonvel.sp
.param vdd=1.2
.param lgnd=20p
.param lg=0              ; 1 drives lg high: low gain
.param mirror=1
.param iin=1m
.csparam Rbase=50

* supply through the platform's impedance
vsup   vsup 0    dc {vdd}
lsup   vsup vsl  1n
rsup   vsl  vcc  0.5

* iref: the mirror from the supply, fed by iin, or iin alone as in sp.sp
.if (mirror > 0)
xmin   gate gate vsup vsup sg13_lv_pmos w=200u l=1u ng=20   ; input side, diode; 10 um fingers
xmout  pin  gate vsup vsup sg13_lv_pmos w=200u l=1u ng=20   ; output side, 1:1
iin    gate 0    dc {iin}
.else
iref   vsup pin  dc {iin}
.endif
vpin   pin  iref dc 0                                       ; reads the current at the pin

* grounds: the source's (gin) and the load's (0), joined between the pads
lgnd   gin  0    {lgnd}

* ports
vp1    rfin  gin dc 0 ac 1 portnum 1 z0 50
vp2    rfout 0   dc 0 ac 0 portnum 2 z0 50
vpd    pd   0    dc 0                     ; pd low: amplifier on
vlg    lg   0    dc {lg*vdd}              ; lg low (lg=0): high gain
xdut   rfin rfout vcc iref pd lg gin 0 jonvel

.control
set num_threads=1
op
* delivered current, the pin, the source's room and the collector currents
let iref_ma = 1e3 * vpin#branch
let v_iref = v(iref)
let source_room = v(vsup) - v(iref)
let ic1_ma = 1e3 * l.xdut.xlc1.l_s#branch
let ic2_ma = 1e3 * l.xdut.xlc2.l_s#branch
print iref_ma v_iref source_room ic1_ma ic2_ma

* Touchstone over sp.sp's grid; ngspice 45 makes no Rbase vector itself
sp lin 591 1e9 60e9 0
let Rbase = 50
wrs2p jonvel.s2p
.endc
.end
