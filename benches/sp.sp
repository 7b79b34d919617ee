Jonvel: S-parameters 1-60 GHz between 50 ohm ports, and an AC run of the same deck
* The IP between two 50 ohm ports; vcc through the platform's supply
* impedance (1 nH, 0.5 ohm); iref from a current source on the supply.
* Writes jonvel.s2p (1-60 GHz, 0.1 GHz steps) and ac.txt (28 GHz), which
* `python3 -m jonvel.post sp` turns into s21_min_db, s11_max_db, s22_max_db,
* s21_28g_db, k_min, delta_max and s21_ac_err_db. Prints ic1_ma and ic2_ma
* from this deck's own operating point.

.include ../ip/jonvel.sp
.param vdd=1.2
.param lgnd=20p
.csparam Rbase=50

vsup vsup 0 dc {vdd}
lsup vsup vsl 1n
rsup vsl vcc 0.5
iref vsup iref dc 1m
lgnd gin 0 {lgnd}
vp1 rfin gin dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50
xdut rfin rfout vcc iref gin 0 jonvel

.control
set num_threads=1
op
* collector currents of Q1 and Q2: the DC current of their load coils
let ic1_ma = 1e3 * l.xdut.xlc1.l_s#branch
let ic2_ma = 1e3 * l.xdut.xlc2.l_s#branch
print ic1_ma ic2_ma
sp lin 591 1e9 60e9 0
let Rbase = 50
wrs2p jonvel.s2p
ac lin 3 27.9e9 28.1e9
set wr_vecnames
wrdata ac.txt v(rfout)
.endc
.end
