* jonvel: the IP. The drawn core between its coils (lumped pi models of
* spirals from the coil front, ip/coils.sp), the emitter straps and the
* estimated wire loads.
* Ports: rfin, rfout (50 ohm, rfout at 0 V DC), vcc (1.15-1.25 V), iref
* (reference current in, 1 mA; compliance about 0.95 V), gnd.
*
*  rfin -Lb- in [core] c1 -Lc1- vcc      e1 -strap- Le  - gnd
*                      c2 -Lc2- vcc      e2 -strap- Le2 - gnd
*                      out -------- rfout

.include coil.sp
.include coils.sp
.include jonvel_core.sp
.include wires.sp
.include straps.sp

.subckt jonvel rfin rfout vcc iref gnd
xcore in e1 c1 e2 c2 out vcc iref gnd jonvel_core
xw in inp e1 e1p c1 c1p e2 e2p c2 c2p out rfout gnd wires_core
xs e1p le1 e2p le2 emitter_straps
* coils: each a front point (i, j); the figures are in ip/coils.sp
xlb  rfin inp gnd coil ls={lb_ls} rdc={lb_rdc} rsk={lb_rsk} lsk={lb_lsk} cox={lb_cox} rsub={lb_rsub} csub={lb_csub} cs={lb_cs}
xle  le1  gnd gnd coil ls={le_ls} rdc={le_rdc} rsk={le_rsk} lsk={le_lsk} cox={le_cox} rsub={le_rsub} csub={le_csub} cs={le_cs}
xlc1 vcc  c1p gnd coil ls={lc1_ls} rdc={lc1_rdc} rsk={lc1_rsk} lsk={lc1_lsk} cox={lc1_cox} rsub={lc1_rsub} csub={lc1_csub} cs={lc1_cs}
xle2 le2  gnd gnd coil ls={le2_ls} rdc={le2_rdc} rsk={le2_rsk} lsk={le2_lsk} cox={le2_cox} rsub={le2_rsub} csub={le2_csub} cs={le2_cs}
xlc2 vcc  c2p gnd coil ls={lc2_ls} rdc={lc2_rdc} rsk={lc2_rsk} lsk={lc2_lsk} cox={lc2_cox} rsub={lc2_rsub} csub={lc2_csub} cs={lc2_cs}
.ends jonvel
