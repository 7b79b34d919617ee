Jonvel: powered down, pd high through a supply ramp: vcc pin current, iref pin, device voltages
*---------------------------------------------------------------------
* pd_off.sp    powered down: pin current, iref pin, ramp stress
*---------------------------------------------------------------------
* Windows: 0-1 ns the supply, iref and pd ramp together; 1-60 ns settle;
* 60-70 ns idle (icc_off_ua at the vcc pin, pdown_mw, v_iref_off).
* Q2's Vce and both arrays' Vbe are watched over the whole run.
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

* pd high: the platform's logic on the same supply, ramping with it
vpd    pdrv 0    dc 0 pwl(0 0 1n {vdd})
rpd    pdrv pd   200                        ; the logic's output resistance
vlg    lg   0    dc {lg*vdd}                ; lg low (lg=0): high gain

* grounds: the source's (gin) and the load's (0), joined between the pads
lgnd   gin  0    {lgnd}

* quiet 50 ohm source and load
rs     rfin gin  50
rl     rfout 0   50
xdut   rfin rfout vcc iref pd lg gin 0 jonvel

.control
set num_threads=1
* Q1's and Q2's bases by the extracted core's flat names (x1_b1, x2_b2),
* the view that sign-off runs; a schematic core names them x1.b1, x2.b2.
save lsup#branch v(vsup) v(iref) v(xdut.xcore.x1_b1) v(xdut.e1) v(xdut.xcore.x2_b2) v(xdut.e2) v(xdut.c2)
tran 10p 70n 0 20p
let vbe1 = v(xdut.xcore.x1_b1) - v(xdut.e1)
let vbe2 = v(xdut.xcore.x2_b2) - v(xdut.e2)
let vce2 = v(xdut.c2) - v(xdut.e2)

* idle window, powered down
meas tran icc_a    avg lsup#branch from=60n to=70n
meas tran vsup_v   avg v(vsup) from=60n to=70n
meas tran iref_v   avg v(iref) from=60n to=70n

* device voltages over the whole run
meas tran vce2_hi  max vce2
meas tran vbe1_hi  max vbe1
meas tran vbe1_lo  min vbe1
meas tran vbe2_hi  max vbe2
meas tran vbe2_lo  min vbe2

let icc_off_ua    = 1e6 * icc_a
let pdown_mw      = vsup_v * (icc_a + 1m) * 1e3
let v_iref_off    = iref_v
let vce2_max_v    = vce2_hi
let vbe_fwd_max_v = max(vbe1_hi, vbe2_hi)
let vbe_rev_max_v = max(-vbe1_lo, -vbe2_lo)
let vbe_max_v     = max(vbe_fwd_max_v, vbe_rev_max_v)
print icc_off_ua pdown_mw v_iref_off vce2_max_v vbe_fwd_max_v vbe_rev_max_v vbe_max_v
.endc
.end
