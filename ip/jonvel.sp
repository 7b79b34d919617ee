*---------------------------------------------------------------------
* jonvel.sp    the IP, core between its coils and straps
*---------------------------------------------------------------------
.include coil.sp
.include coils.sp
.include jonvel_core.sp
.include straps.sp

* Two ground pins. Le returns to vssi beside rfin, so stage 1's input
* loop closes at the source's ground; Le2, the decoupling and the
* substrate return to vss beside rfout, where the load and the supply
* return. One common pin put the load current into stage 1's emitter
* loop and lost K with 10 pH between the pads.
.subckt jonvel rfin rfout vcc iref pd lg vssi vss
xcore  in   e1   c1   e2   c2   out  vcc iref pd  lg   vss  jonvel_core

* drawn paths from the arrays to their pads, counted by the layout script
xwin   pin  in   wire_in
xwe1   e1   le1  wire_e1
xwc1   c1   lc1  wire_c1
xwe2   e2   le2  wire_e2
xwc2   c2   lc2  wire_c2
xwout  out  rfout wire_out

* coils, front points in coils.sp
xlb    rfin pin  vssi coil ls={lb_ls} rdc={lb_rdc} rsk={lb_rsk} lsk={lb_lsk} cox={lb_cox} rsub={lb_rsub} csub={lb_csub} cs={lb_cs}
xle    le1  vssi vssi coil ls={le_ls} rdc={le_rdc} rsk={le_rsk} lsk={le_lsk} cox={le_cox} rsub={le_rsub} csub={le_csub} cs={le_cs}
xlc1   vcc  lc1  vss  coil ls={lc1_ls} rdc={lc1_rdc} rsk={lc1_rsk} lsk={lc1_lsk} cox={lc1_cox} rsub={lc1_rsub} csub={lc1_csub} cs={lc1_cs}
xle2   le2  vss  vss  coil ls={le2_ls} rdc={le2_rdc} rsk={le2_rsk} lsk={le2_lsk} cox={le2_cox} rsub={le2_rsub} csub={le2_csub} cs={le2_cs}
xlc2   vcc  lc2  vss  coil ls={lc2_ls} rdc={lc2_rdc} rsk={lc2_rsk} lsk={lc2_lsk} cox={lc2_cox} rsub={lc2_rsub} csub={lc2_csub} cs={lc2_cs}
.ends jonvel
