*---------------------------------------------------------------------
* lna_stage1.sp    input stage, degenerated common emitter
*---------------------------------------------------------------------
.subckt lna_stage1 in e1 c1 vb1 vss

* input coupling, top plate on the base: the bottom plate's 8 fF to
* substrate would shunt the degeneration on b1
xcin   b1  in  cap_cmim w=29.36u l=29.36u   ; 1.30 pF, series input match with Lb and Le, centred between the gain states

* Q1 array, eight unit devices
* One instance a unit, so the kit draws each area error and the array
* averages it; ten units put more bus capacitance on b1 than the match holds.
xq1_1  c1  b1  e1  vss  npn13G2 Nx=1         ; 0.46 mA each, eight units trade NF against b1 capacitance
xq1_2  c1  b1  e1  vss  npn13G2 Nx=1
xq1_3  c1  b1  e1  vss  npn13G2 Nx=1
xq1_4  c1  b1  e1  vss  npn13G2 Nx=1
xq1_5  c1  b1  e1  vss  npn13G2 Nx=1
xq1_6  c1  b1  e1  vss  npn13G2 Nx=1
xq1_7  c1  b1  e1  vss  npn13G2 Nx=1
xq1_8  c1  b1  e1  vss  npn13G2 Nx=1

* base feed
xrb1   vb1 b1  vss  rppd w=0.5u l=17.95u    ; 9.4 kohm, base-current drop matches the reference's for 3.7 mA
.ends lna_stage1
