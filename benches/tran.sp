Jonvel: power-up, idle supply current and a -30 dBm 28 GHz tone in a transient run
*---------------------------------------------------------------------
* tran.sp    idle current, ring-down and a 28 GHz tone
*---------------------------------------------------------------------
* Windows: 0-60 ns ramp and settle; 60-70 ns idle (icc_ma, pdc_mw,
* icc_drift_pct, rfout_dc_mv); 70 ns a 1 mV kick; 70.5-75.5 ns idle
* output rms; 76 ns the tone starts; 78-79 ns gain_db over 28 cycles.
.include ../ip/jonvel.sp
.param vdd=1.2
.param lgnd=20p
.param lg=0              ; 1 drives lg high: low gain
.options method=gear reltol=1e-4

* supply and iref ramp from 0 V in 1 ns, through the platform's impedance
vsup   vsup 0    dc 0 pwl(0 0 1n {vdd})
lsup   vsup vsl  1n
rsup   vsl  vcc  0.5
iref   vsup iref dc 0 pwl(0 0 1n 1m)

* grounds: the source's (gin) and the load's (0), joined between the pads
lgnd   gin  0    {lgnd}

* source: -30 dBm available (20 mV EMF) from 76 ns, the kick at 70 ns
vtone  emf  kick dc 0 sin(0 20m 28e9 76n 0 0)
vkick  kick gin  dc 0 pulse(0 1m 70n 2p 2p 10p 1)
rs     emf  rfin 50
rl     rfout 0   50
vpd    pd   0    dc 0                     ; pd low: amplifier on
vlg    lg   0    dc {lg*vdd}              ; lg low (lg=0): high gain
xdut   rfin rfout vcc iref pd lg gin 0 jonvel

* Breakpoints every 1 ps from 69 ns hold the step there: at 20 ps steps
* gear read the tone 0.5 dB low and could damp a growing oscillation.
* A PULSE's count is not honoured by ngspice 45; a repeating PWL is.
vtick  tick 0    dc 0 pwl(0 0 1p 1 2p 0) td=69n r=0
rtick  tick 0    1k

.control
set num_threads=1
tran 1p 79n 0 20p

* idle window
meas tran icc_a    avg i(vsup) from=60n to=70n
meas tran vsup_v   avg v(vsup) from=60n to=70n
meas tran icc_a1   avg i(vsup) from=60n to=65n
meas tran icc_a2   avg i(vsup) from=65n to=70n
meas tran ic1_a    find l.xdut.xlc1.l_s#branch at=70n
meas tran ic2_a    find l.xdut.xlc2.l_s#branch at=70n
meas tran rfout_dc avg v(rfout) from=60n to=70n

* ring-down and tone
meas tran idle_rms rms v(rfout) from=70.5n to=75.5n
meas tran out_max  max v(rfout) from=78n to=79n
meas tran out_min  min v(rfout) from=78n to=79n

let icc_ma        = -1e3 * icc_a
let pdc_mw        = vsup_v * icc_ma
let icc_drift_pct = 100 * (icc_a2 - icc_a1) / icc_a
let ic1_ma        = 1e3 * ic1_a
let ic2_ma        = 1e3 * ic2_a
let idle_rms_uv   = 1e6 * idle_rms
let rfout_dc_mv   = 1e3 * rfout_dc
* transducer gain (2 Vout / Vemf)^2
let gain_db       = 20 * log10(2 * (out_max - out_min) / 2 / 20m)
print icc_ma pdc_mw icc_drift_pct ic1_ma ic2_ma idle_rms_uv rfout_dc_mv gain_db
.endc
.end
