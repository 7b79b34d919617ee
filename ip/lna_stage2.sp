*---------------------------------------------------------------------
* lna_stage2.sp    second stage, common emitter behind Cc
*---------------------------------------------------------------------
.subckt lna_stage2 c1 e2 c2 vb2 vss

* interstage coupling
xcc    c1  b2a cap_cmim w=25.92u l=25.92u   ; 1.01 pF, interstage match with Lc1
xrst   b2a b2  vss  rsil w=2u l=6.306u      ; 24 ohm series base resistor, damps Cbc feedback

* base feed
xrb2   vb2 b2a vss  rppd w=0.5u l=9.471u    ; 5.0 kohm, base-current drop matches the reference's

* Q2 array, ten unit devices
xq2_1  c2  b2  e2  vss  npn13G2 Nx=1         ; 0.53 mA each, current sets the output IP3
xq2_2  c2  b2  e2  vss  npn13G2 Nx=1
xq2_3  c2  b2  e2  vss  npn13G2 Nx=1
xq2_4  c2  b2  e2  vss  npn13G2 Nx=1
xq2_5  c2  b2  e2  vss  npn13G2 Nx=1
xq2_6  c2  b2  e2  vss  npn13G2 Nx=1
xq2_7  c2  b2  e2  vss  npn13G2 Nx=1
xq2_8  c2  b2  e2  vss  npn13G2 Nx=1
xq2_9  c2  b2  e2  vss  npn13G2 Nx=1
xq2_10 c2  b2  e2  vss  npn13G2 Nx=1
.ends lna_stage2
