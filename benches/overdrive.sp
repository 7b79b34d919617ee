Jonvel: Q2's collector-emitter voltage under a strong 28 GHz tone
*---------------------------------------------------------------------
* overdrive.sp    Q2's Vce under a strong 28 GHz tone
*---------------------------------------------------------------------
.include ../ip/jonvel.sp
.param vdd=1.2
.param lgnd=20p
.param lg=0                                   ; 1 drives lg high: low gain
.param pin=-20
.param vemf={sqrt(8*50*1m*pow(10, pin/10))}   ; EMF amplitude, pin dBm available
.options method=gear reltol=1e-4

* supply through the platform's impedance, iref from the supply
vsup   vsup 0    dc {vdd}
lsup   vsup vsl  1n
rsup   vsl  vcc  0.5
iref   vsup iref dc 1m

* grounds: the source's (gin) and the load's (0), joined between the pads
lgnd   gin  0    {lgnd}

* source: the tone from 0.5 ns, on the operating point
vtone  emf  gin  dc 0 sin(0 {vemf} 28e9 0.5n 0 0)
rs     emf  rfin 50
rl     rfout 0   50
vpd    pd   0    dc 0                     ; pd low: amplifier on
vlg    lg   0    dc {lg*vdd}              ; lg low (lg=0): high gain
xdut   rfin rfout vcc iref pd lg gin 0 jonvel

* Breakpoints every 1 ps from 0.4 ns hold the step, so each cycle's
* peak is resolved (36 points a cycle).
vtick  tick 0    dc 0 pwl(0 0 1p 1 2p 0) td=0.4n r=0
rtick  tick 0    1k

.control
set num_threads=1
showmod q.xdut.xcore.x2.xq2_1.qnpn13g2 : vce_max
save v(xdut.c2) v(xdut.e2) v(rfout)
tran 1p 20.5n 0 1p
let vce2 = v(xdut.c2) - v(xdut.e2)

* Q2's Vce: first nanosecond of the tone, the last two, and all
meas tran vce_first  max vce2 from=0.5n to=1.5n
meas tran vce_late1  max vce2 from=18.5n to=19.5n
meas tran vce_late2  max vce2 from=19.5n to=20.5n
meas tran vce_all    max vce2 from=0.5n to=20.5n
meas tran vce_idle   avg vce2 from=0n to=0.5n
meas tran out_max    max v(rfout) from=19.5n to=20.5n
meas tran out_min    min v(rfout) from=19.5n to=20.5n
let pout_dbm = 10 * log10(((out_max - out_min) / 2)^2 / 2 / 50 / 1m)
print vce_idle vce_first vce_late1 vce_late2 vce_all pout_dbm
.endc
.end
