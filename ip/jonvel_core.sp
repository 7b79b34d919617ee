*---------------------------------------------------------------------
* jonvel_core.sp    drawn core, the six blocks joined
*---------------------------------------------------------------------
.include lna_stage1.sp
.include lna_stage2.sp
.include lna_bias.sp
.include lna_outmatch.sp
.include lna_decap.sp
.include lna_gainstep.sp

.subckt jonvel_core in e1 c1 e2 c2 out vcc iref pd lg vss
* Mismatch samples are drawn in instance order, so keep this order: a
* reordering gives every sample other draws.
x1     in   e1   c1   vb1  vss  lna_stage1
x2     c1   e2   c2   vb2  pdg  vss  lna_stage2
x3     iref vb1  vb2  pd   pdg  vss  lna_bias
x4     c2   out  vss  lna_outmatch
x5     vcc  vss  lna_decap
x6     c1   lg   pdg  vss  lna_gainstep
.ends jonvel_core
