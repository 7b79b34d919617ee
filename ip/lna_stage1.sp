*---------------------------------------------------------------------
* lna_stage1.sp    input stage, degenerated common emitter
*---------------------------------------------------------------------
.subckt lna_stage1 in e1 c1 vb1 vss

* input coupling
xcin   in  b1  cap_cmim w=18.13u l=18.13u   ; 0.50 pF, with Lb tunes out Q1's input capacitance

* Q1 array, ten unit devices
* One instance a unit, so the kit draws each area error and the array
* averages it. A larger array (32 emitters) was unstable at 4-15 GHz.
xq1_1  c1  b1  e1  vss  npn13G2 Nx=1         ; 0.33 mA each, fT near 200 GHz
xq1_2  c1  b1  e1  vss  npn13G2 Nx=1
xq1_3  c1  b1  e1  vss  npn13G2 Nx=1
xq1_4  c1  b1  e1  vss  npn13G2 Nx=1
xq1_5  c1  b1  e1  vss  npn13G2 Nx=1
xq1_6  c1  b1  e1  vss  npn13G2 Nx=1
xq1_7  c1  b1  e1  vss  npn13G2 Nx=1
xq1_8  c1  b1  e1  vss  npn13G2 Nx=1
xq1_9  c1  b1  e1  vss  npn13G2 Nx=1
xq1_10 c1  b1  e1  vss  npn13G2 Nx=1

* base feed
xrb1   vb1 b1  vss  rppd w=0.5u l=27.07u    ; 14.1 kohm, base-current drop matches the reference's
.ends lna_stage1
