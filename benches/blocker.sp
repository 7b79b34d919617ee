Jonvel: recovery of a small 28 GHz tone after a strong 27 GHz burst
*---------------------------------------------------------------------
* blocker.sp    small-tone gain through and after a blocker burst
*---------------------------------------------------------------------
* On, a small tone at 28 GHz from 0 on the operating point; the burst at
* 27 GHz from tburst for tlength. v(rfout) goes out on a uniform grid of
* the step for jonvel.ratings, which reads the tone's recovery after the
* burst in 1 ns windows (28 and 27 periods).
.include ../ip/jonvel.sp
.param vdd=1.2
.param lgnd=20p
.param lg=0                    ; 1 drives lg high: low gain
.param ptone=-30               ; dBm available from 50 ohm
.param pburst=-10
.param ftone=28e9
.param fburst=27e9
.param tburst=10n
.param tlength=100n
.param stop=170n
.param step=1p
.param reltol=1e-4
.param etone={sqrt(8*50*1m*pow(10, ptone/10))}
.param eburst={sqrt(8*50*1m*pow(10, pburst/10))}
.options method=gear reltol={reltol}

* supply through the platform's impedance, iref from the supply
vsup   vsup 0    dc {vdd}
lsup   vsup vsl  1n
rsup   vsl  vcc  0.5
iref   vsup iref dc 1m

* pd held low from the operating point by the platform's logic
vpd    pdrv 0    dc 0
rpd    pdrv pd   200                        ; the logic's output resistance
vlg    lg   0    dc {lg*vdd}                ; lg low (lg=0): high gain

* grounds: the source's (gin) and the load's (0), joined between the pads
lgnd   gin  0    {lgnd}

* source: the tone, and the burst as two opposite tones tlength apart,
* which cancel after it (whole periods: 2700 at 27 GHz and 100 ns)
vtone  emf  mid1 dc 0 sin(0 {etone} {ftone} 0 0 0)
vbon   mid1 mid2 dc 0 sin(0 {eburst} {fburst} {tburst} 0 0)
vboff  mid2 gin  dc 0 sin(0 {-eburst} {fburst} {tburst+tlength} 0 0)
rs     emf  rfin 50
rl     rfout 0   50
xdut   rfin rfout vcc iref pd lg gin 0 jonvel

* Breakpoints every step from the burst's end hold it through the read.
* Before and through the burst the step is only capped: with breakpoints
* there, Q2 in hard saturation stopped every run with 'timestep too
* small'. Where only capped, the small tone reads about 0.15 dB low.
vtick  tick 0    dc 0 pwl(0 0 {step} 1 {2*step} 0) td={tburst+tlength} r=0
rtick  tick 0    1k

.tran {step} {stop} 0 {step}

.control
set num_threads=1
save v(rfout)
run
linearize v(rfout)
set wr_vecnames
set wr_singlescale
wrdata blocker.txt v(rfout)
.endc
.end
