Jonvel: Q1 and Q2 under a strong tone at rfin, on or powered down
*---------------------------------------------------------------------
* input_rating.sp    device voltages under a strong input tone
*---------------------------------------------------------------------
* The tone starts at 0.5 ns on the operating point of the pd state and
* runs 20 ns. Windows: the tone's first ns (first), 18.5-19.5 and
* 19.5-20.5 ns (late1, late2), and all of it (all).
.include ../ip/jonvel.sp
.param vdd=1.2
.param lgnd=20p
.param pin=-20                 ; dBm available from 50 ohm
.param freq=28e9
.param pd=0                    ; 0 on, 1 powered down
.param lg=0                    ; 1 drives lg high: low gain
.param step=1p
.param reltol=1e-4
.param thold=0.4n              ; breakpoints from here
.param pad=0                   ; 1: jonvel_pad in xdut's place (ratings.py --pad)
.csparam pad={pad}
.param vemf={sqrt(8*50*1m*pow(10, pin/10))}
.options method=gear reltol={reltol}

* supply through the platform's impedance, iref from the supply
vsup   vsup 0    dc {vdd}
lsup   vsup vsl  1n
rsup   vsl  vcc  0.5
iref   vsup iref dc 1m

* pd held from the operating point by the platform's logic
vpd    pdrv 0    dc {pd*vdd}
rpd    pdrv pd   200                        ; the logic's output resistance
vlg    lg   0    dc {lg*vdd}                ; lg low (lg=0): high gain

* grounds: the source's (gin) and the load's (0), joined between the pads
lgnd   gin  0    {lgnd}

* source: the tone from 0.5 ns
vtone  emf  gin  dc 0 sin(0 {vemf} {freq} 0.5n 0 0)
rs     emf  rfin 50
rl     rfout 0   50
xdut   rfin rfout vcc iref pd lg gin 0 jonvel

* Breakpoints every step from thold hold it, so each cycle's peak is
* resolved (36 points a cycle at 28 GHz and 1 ps).
vtick  tick 0    dc 0 pwl(0 0 {step} 1 {2*step} 0) td={thold} r=0
rtick  tick 0    1k

.tran {step} 20.5n 0 {step}

.control
set num_threads=1
showmod q.xdut.xcore.x2.xq2_1.qnpn13g2 : vce_max vbe_max ikf
save v(rfout) v(xdut.xcore.x1.b1) v(xdut.e1) v(xdut.c1) v(xdut.xcore.x2.b2) v(xdut.e2) v(xdut.c2)
+ @q.xdut.xcore.x1.xq1_1.qnpn13g2[ic] @q.xdut.xcore.x1.xq1_2.qnpn13g2[ic]
+ @q.xdut.xcore.x1.xq1_3.qnpn13g2[ic] @q.xdut.xcore.x1.xq1_4.qnpn13g2[ic]
+ @q.xdut.xcore.x1.xq1_5.qnpn13g2[ic] @q.xdut.xcore.x1.xq1_6.qnpn13g2[ic]
+ @q.xdut.xcore.x1.xq1_7.qnpn13g2[ic] @q.xdut.xcore.x1.xq1_8.qnpn13g2[ic]
+ @q.xdut.xcore.x2.xq2_1.qnpn13g2[ic] @q.xdut.xcore.x2.xq2_2.qnpn13g2[ic]
+ @q.xdut.xcore.x2.xq2_3.qnpn13g2[ic] @q.xdut.xcore.x2.xq2_4.qnpn13g2[ic]
+ @q.xdut.xcore.x2.xq2_5.qnpn13g2[ic] @q.xdut.xcore.x2.xq2_6.qnpn13g2[ic]
+ @q.xdut.xcore.x2.xq2_7.qnpn13g2[ic] @q.xdut.xcore.x2.xq2_8.qnpn13g2[ic]
+ @q.xdut.xcore.x3.xqr_1.qnpn13g2[ic] @q.xdut.xcore.x3.xqr_2.qnpn13g2[ic]
if pad > 0.5
  save v(rfin) @d.xdut.xdpi.diodevdd_2kv[id] @d.xdut.xdpi.diodevdd_2kv[capcur]
  save @d.xdut.xdni.diodevss_2kv[id] @d.xdut.xdni.diodevss_2kv[capcur]
  save @d.xdut.xdpo.diodevdd_2kv[id] @d.xdut.xdpo.diodevdd_2kv[capcur]
  save @d.xdut.xdno.diodevss_2kv[id] @d.xdut.xdno.diodevss_2kv[capcur]
end
run
let vce1 = v(xdut.c1) - v(xdut.e1)
let vce2 = v(xdut.c2) - v(xdut.e2)
let vbe1 = v(xdut.xcore.x1.b1) - v(xdut.e1)
let vbe2 = v(xdut.xcore.x2.b2) - v(xdut.e2)

* both arrays' Vce and Vbe each way: first ns, last two, all
meas tran vce2_first max vce2 from=0.5n to=1.5n
meas tran vce2_late1 max vce2 from=18.5n to=19.5n
meas tran vce2_late2 max vce2 from=19.5n to=20.5n
meas tran vce2_all   max vce2 from=0.5n to=20.5n
meas tran vbe1_first max vbe1 from=0.5n to=1.5n
meas tran vbe1_late1 max vbe1 from=18.5n to=19.5n
meas tran vbe1_late2 max vbe1 from=19.5n to=20.5n
meas tran vbe1_all   max vbe1 from=0.5n to=20.5n
meas tran vbe2_first max vbe2 from=0.5n to=1.5n
meas tran vbe2_late1 max vbe2 from=18.5n to=19.5n
meas tran vbe2_late2 max vbe2 from=19.5n to=20.5n
meas tran vbe2_all   max vbe2 from=0.5n to=20.5n
meas tran vbe1_lo_first min vbe1 from=0.5n to=1.5n
meas tran vbe1_lo_late1 min vbe1 from=18.5n to=19.5n
meas tran vbe1_lo_late2 min vbe1 from=19.5n to=20.5n
meas tran vbe1_lo_all   min vbe1 from=0.5n to=20.5n
meas tran vbe2_lo_first min vbe2 from=0.5n to=1.5n
meas tran vbe2_lo_late1 min vbe2 from=18.5n to=19.5n
meas tran vbe2_lo_late2 min vbe2 from=19.5n to=20.5n
meas tran vbe2_lo_all   min vbe2 from=0.5n to=20.5n
meas tran vce1_first max vce1 from=0.5n to=1.5n
meas tran vce1_late1 max vce1 from=18.5n to=19.5n
meas tran vce1_late2 max vce1 from=19.5n to=20.5n
meas tran vce1_all   max vce1 from=0.5n to=20.5n
meas tran vce2_idle  avg vce2 from=0n to=0.5n
meas tran out_max    max v(rfout) from=19.5n to=20.5n
meas tran out_min    min v(rfout) from=19.5n to=20.5n
let pout_dbm = 10 * log10(((out_max - out_min) / 2)^2 / 2 / 50 / 1m)
print vce2_idle vce2_first vce2_late1 vce2_late2 vce2_all pout_dbm
print vce1_first vce1_late1 vce1_late2 vce1_all
print vbe1_first vbe1_late1 vbe1_late2 vbe1_all vbe2_first vbe2_late1 vbe2_late2 vbe2_all
print vbe1_lo_first vbe1_lo_late1 vbe1_lo_late2 vbe1_lo_all vbe2_lo_first vbe2_lo_late1 vbe2_lo_late2 vbe2_lo_all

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

* padded view: each ESD diode's peak forward current, anode to cathode
* (pad to vcc; port ground to pad): id less its junction's charging
* current capcur, which id holds; and the input pad's swing
if pad > 0.5
  let cond_dpi = @d.xdut.xdpi.diodevdd_2kv[id] - @d.xdut.xdpi.diodevdd_2kv[capcur]
  let cond_dni = @d.xdut.xdni.diodevss_2kv[id] - @d.xdut.xdni.diodevss_2kv[capcur]
  let cond_dpo = @d.xdut.xdpo.diodevdd_2kv[id] - @d.xdut.xdpo.diodevdd_2kv[capcur]
  let cond_dno = @d.xdut.xdno.diodevss_2kv[id] - @d.xdut.xdno.diodevss_2kv[capcur]
  meas tran id_dpi max cond_dpi from=0.5n to=20.5n
  meas tran id_dni max cond_dni from=0.5n to=20.5n
  meas tran id_dpo max cond_dpo from=0.5n to=20.5n
  meas tran id_dno max cond_dno from=0.5n to=20.5n
  meas tran vpadi_max max v(rfin) from=0.5n to=20.5n
  meas tran vpadi_min min v(rfin) from=0.5n to=20.5n
end
.endc
.end
