Jonvel: power-up, idle supply current and a -30 dBm 28 GHz tone in a transient run
* Supply: an ideal source at the corner's vdd through the platform's supply
* impedance (1 nH, 0.5 ohm), ramped from 0 V in 1 ns; iref ramps with it.
* Source: 50 ohm with a -30 dBm available 28 GHz tone (20 mV EMF amplitude)
* from t_tone; load: 50 ohm. Gear integration with reltol 1e-4 (L4).
*
* Windows:
*   0 - 60 ns      ramp and settle (the slowest node is each stage's base,
*                  charged through its bias resistors)
*   60 - 70 ns     idle: icc_ma and pdc_mw are the means over this window,
*                  icc_drift_pct the change of the mean from its first half
*                  to its second; rfout_dc_mv the mean of rfout (0 V DC: O3)
*   70 ns          a 1 mV, 10 ps kick from the source, to start any
*                  oscillation the amplifier holds on its own
*   70.5 - 75.5 ns idle output rms (idle_rms_uv): the kick's ring-down must
*                  be gone; an amplifier that oscillates shows here. The time
*                  step is held at 1 ps or less from 69 ns on, so gear's
*                  damping of long steps cannot hide a growing oscillation
*   76 ns          the tone starts
*   78 - 79 ns     gain_db from the tone's swing at rfout (28 whole cycles)
* Prints ic1_ma and ic2_ma at the end of the idle window.

.include ../ip/jonvel.sp
.param vdd=1.2
.param lgnd=20p
.options method=gear reltol=1e-4

vsup vsup 0 dc 0 pwl(0 0 1n {vdd})
lsup vsup vsl 1n
rsup vsl vcc 0.5
iref vsup iref dc 0 pwl(0 0 1n 1m)
* source: the tone (from 76 ns) plus the kick (at 70 ns), behind 50 ohm
vtone emf kick dc 0 sin(0 20m 28e9 76n 0 0)
lgnd gin 0 {lgnd}
vkick kick gin dc 0 pulse(0 1m 70n 2p 2p 10p 1)
rs emf rfin 50
rl rfout 0 50
xdut rfin rfout vcc iref gin 0 jonvel
* a timing source apart from the circuit: its corners, every 1 ps from 69 ns
* to the end, are breakpoints that hold the time step at 1 ps or less there
* (with steps of up to 20 ps gear read the tone's gain 0.5 dB low; with these
* breakpoints it reads within 0.1 dB of a run at 0.2 ps: design notes).
* A PULSE's count of pulses is not honoured by ngspice 45; a repeating PWL is.
vtick tick 0 dc 0 pwl(0 0 1p 1 2p 0) td=69n r=0
rtick tick 0 1k

.control
set num_threads=1
tran 1p 79n 0 20p
meas tran icc_a avg i(vsup) from=60n to=70n
meas tran vsup_v avg v(vsup) from=60n to=70n
meas tran icc_a1 avg i(vsup) from=60n to=65n
meas tran icc_a2 avg i(vsup) from=65n to=70n
meas tran ic1_a find l.xdut.xlc1.l_s#branch at=70n
meas tran ic2_a find l.xdut.xlc2.l_s#branch at=70n
meas tran idle_rms rms v(rfout) from=70.5n to=75.5n
meas tran rfout_dc avg v(rfout) from=60n to=70n
meas tran out_max max v(rfout) from=78n to=79n
meas tran out_min min v(rfout) from=78n to=79n
let icc_ma = -1e3 * icc_a
let pdc_mw = vsup_v * icc_ma
let icc_drift_pct = 100 * (icc_a2 - icc_a1) / icc_a
let ic1_ma = 1e3 * ic1_a
let ic2_ma = 1e3 * ic2_a
let idle_rms_uv = 1e6 * idle_rms
let rfout_dc_mv = 1e3 * rfout_dc
* transducer gain: (Vout^2 / 2 / 50) / (Vemf^2 / 8 / 50) = (2 Vout / Vemf)^2
let gain_db = 20 * log10(2 * (out_max - out_min) / 2 / 20m)
print icc_ma pdc_mw icc_drift_pct ic1_ma ic2_ma idle_rms_uv rfout_dc_mv gain_db
.endc
.end
