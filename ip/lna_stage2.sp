* lna_stage2: the second stage, a common emitter behind a series capacitor.
* Ports: c1 (from stage 1 and Lc1), e2 (to the strap and Le2), c2 (to Lc2
* and the output match), vb2 (bias node of lna_bias), gnd.
*
* No cascode fits in 1.15 V, so Cbc feedback is tamed by the series base
* resistor Rst (least damped at low R, which the fast corner holds) and by
* the lossy emitter coil Le2 (Q 4). Sized by the search at typical.

.subckt lna_stage2 c1 e2 c2 vb2 gnd
* interstage coupling capacitor: 1.01 pF (25.9 um square); with Lc1 the
* interstage match from Q1's collector to Q2's base
xcc c1 b2a cap_cmim w=25.92u l=25.92u
* Rst: the stabilising series base resistor, 24 ohm (rsil, 7 ohm/sq, 2 um x
* 6.3 um), from the search; with it K is 1.24 at ff_cold (design notes)
xrst b2a b2 gnd rsil w=2u l=6.306u
* Rb2: Q2's base current (7.4 uA at tt) across Rf2 + Rb2 (2 k + 5.0 k) drops
* the reference's 58 mV less Vt ln(density ratio), which sets 5.3 mA (ic2_ma
* 5.29 in the sp bench at tt; the search's first-order sizing aimed at 5.6);
* a 0.5 um x 9.5 um rppd bar, fed at the capacitor's side of Rst
xrb2 vb2 b2a gnd rppd w=0.5u l=9.471u
* Q2: ten separate unit devices (Nx = 1), 5.3 mA in all, 0.53 mA an emitter;
* the current sets stage 2's output IP3, which sets the IP's input IP3
xq2_1 c2 b2 e2 gnd npn13G2 Nx=1
xq2_2 c2 b2 e2 gnd npn13G2 Nx=1
xq2_3 c2 b2 e2 gnd npn13G2 Nx=1
xq2_4 c2 b2 e2 gnd npn13G2 Nx=1
xq2_5 c2 b2 e2 gnd npn13G2 Nx=1
xq2_6 c2 b2 e2 gnd npn13G2 Nx=1
xq2_7 c2 b2 e2 gnd npn13G2 Nx=1
xq2_8 c2 b2 e2 gnd npn13G2 Nx=1
xq2_9 c2 b2 e2 gnd npn13G2 Nx=1
xq2_10 c2 b2 e2 gnd npn13G2 Nx=1
.ends lna_stage2
