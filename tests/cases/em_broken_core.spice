* em_broken_core.spice    an extracted core that ngspice refuses
.subckt jonvel_core in e1 c1 e2 c2 out vcc iref vss
X0 c1 x1_b1 e1 vss npn13g2 nx=1
X1 c2 x2_b2 e2 vss npn13g2 nx=1
X2 iref x3_br vss vss npn13g2 nx=1
X3 x1_b1 vss nokit_device
.ends jonvel_core
