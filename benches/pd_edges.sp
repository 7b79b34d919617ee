Jonvel: pd edges under a -30 dBm 28 GHz tone: turn-off, wake-up and device voltages
*---------------------------------------------------------------------
* pd_edges.sp    turn-off and wake-up through the pd pin
*---------------------------------------------------------------------
* On from the operating point, a -30 dBm 28 GHz tone throughout. pd rises
* at trise (turn-off: the vcc pin's current against its value before the
* edge) and falls at tfall (wake-up: the tone's gain against its settled
* value at the end of the run). Both edges take 100 ps.
.include ../ip/jonvel.sp
.param vdd=1.2
.param lgnd=20p
.param lg=0              ; 1 drives lg high: low gain
.param trise=2n
.param tfall=112n
.param stop=242n
.param hold=2p            ; the held step through the wake-up
.options method=gear reltol=1e-4

* supply through the platform's impedance, iref from the supply
vsup   vsup 0    dc {vdd}
lsup   vsup vsl  1n
rsup   vsl  vcc  0.5
iref   vsup iref dc 1m

* pd from the platform's logic on the same supply
vpd    pdrv 0    dc 0 pwl(0 0 {trise} 0 {trise+100p} {vdd} {tfall} {vdd} {tfall+100p} 0)
rpd    pdrv pd   200                        ; the logic's output resistance
vlg    lg   0    dc {lg*vdd}                ; lg low (lg=0): high gain

* grounds: the source's (gin) and the load's (0), joined between the pads
lgnd   gin  0    {lgnd}

* source: -30 dBm available (20 mV EMF) throughout
vtone  emf  gin  dc 0 sin(0 20m 28e9 0 0 0)
rs     emf  rfin 50
rl     rfout 0   50
xdut   rfin rfout vcc iref pd lg gin 0 jonvel

* Breakpoints every hold from 1 ns before the falling edge hold the step
* through the wake-up, where the tone is read.
vtick  tick 0    dc 0 pwl(0 0 {hold} 1 {2*hold} 0) td={tfall-1n} r=0
rtick  tick 0    1k

.tran 1p {stop} 0 20p

.control
set num_threads=1
* Q1's and Q2's bases by the extracted core's flat names (x1_b1, x2_b2),
* the view that sign-off runs; a schematic core names them x1.b1, x2.b2.
save lsup#branch v(pd) v(rfout) v(xdut.xcore.x1_b1) v(xdut.e1) v(xdut.xcore.x2_b2) v(xdut.e2) v(xdut.c2)
run
let vbe1 = v(xdut.xcore.x1_b1) - v(xdut.e1)
let vbe2 = v(xdut.xcore.x2_b2) - v(xdut.e2)
let vce2 = v(xdut.c2) - v(xdut.e2)

* device voltages through both edges
meas tran vce2_hi  max vce2
meas tran vbe1_hi  max vbe1
meas tran vbe1_lo  min vbe1
meas tran vbe2_hi  max vbe2
meas tran vbe2_lo  min vbe2
let vce2_max_v    = vce2_hi
let vbe_fwd_max_v = max(vbe1_hi, vbe2_hi)
let vbe_rev_max_v = max(-vbe1_lo, -vbe2_lo)
let vbe_max_v     = max(vbe_fwd_max_v, vbe_rev_max_v)
print vce2_max_v vbe_fwd_max_v vbe_rev_max_v vbe_max_v

* the pin current, pd and the output on a 1 ps grid, for jonvel.post
linearize lsup#branch v(pd) v(rfout)
set wr_vecnames
set wr_singlescale
wrdata edges.txt lsup#branch v(pd) v(rfout)
.endc
.end
