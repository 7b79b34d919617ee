* A small flat jonvel_core in the extraction's naming, for jonvel.blocks
.subckt jonvel_core in e1 c1 e2 c2 out vcc iref pd lg vss
X0 x1_b1 in cap_cmim l=28.04u w=28.04u
X1 c1 x1_b1 e1 vss npn13g2 nx=1
X2 x1_b1 vb1 vss rppd l=17.95u w=0.5u b=0
X3 c1 x2_b2a cap_cmim l=11.39u w=11.39u
X4 c2 x2_b2a e2 vss npn13g2 nx=1
X5 iref vb1 vss rppd l=3.7u w=0.5u b=0
X6 iref vb2 vss rppd l=3.7u w=0.5u b=0
X7 vb1 vss cap_cmim l=36u w=36u
X8 iref x3_br vss vss npn13g2 nx=1
X9 c2 out cap_cmim l=8.7u w=8.7u
X10 vcc vss cap_cmim l=50u w=50u
X11 vcc x5_dmp cap_cmim l=50u w=50u
X12 c1 x6_gd cap_cmim l=25u w=25u
X13 x6_gd x6_lgg x6_gs vss sg13_lv_nmos w=5u l=0.13u ng=1
X14 x6_gs vss vss rsil l=20u w=4u b=0
X15 lg x6_lgg vss rppd l=20u w=0.5u b=0
X16 x6_lgg pdg vss vss sg13_lv_nmos w=10u l=0.13u ng=2
Cw0 c1 vss 1e-14
Cw1 c2 vss 2e-14
Cw2 vb1 vss 3e-15
Cw3 e1 x2_b2a 1e-16
Cw4 net_1 x1_b1 4e-16
Cw5 net_1 vss 5e-15
Cw6 x6_gd vss 2e-15
Cw7 c1 x6_gd 3e-16
Rfloat0 net_1 0 1e15
.ends jonvel_core
