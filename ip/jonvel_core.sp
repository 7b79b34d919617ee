* jonvel_core: the drawn core of the amplifier. The four blocks and the
* supply decoupling; coils, straps and wire loads sit outside (jonvel.sp).
* Ports: in (after Lb), e1, c1, e2, c2 (to Le, Lc1, Le2, Lc2), out (to
* rfout), vcc, iref, gnd.

.include lna_stage1.sp
.include lna_stage2.sp
.include lna_bias.sp
.include lna_outmatch.sp

.subckt jonvel_core in e1 c1 e2 c2 out vcc iref gnd
x1 in e1 c1 vb1 gnd lna_stage1
x2 c1 e2 c2 vb2 gnd lna_stage2
x3 iref vb1 vb2 gnd lna_bias
x4 c2 out gnd lna_outmatch
* supply decoupling. Lc1 and Lc2 share vcc, so vcc's impedance closes a loop
* from stage 2's output back to its input: with the platform's 1 nH and only
* a few pF on chip, K fell to 0.65 at 13 GHz (design notes). Six 3.8 pF
* units straight to gnd hold vcc near 0.6 ohm at 10-30 GHz (K 2.4 then);
* 50 um x 50 um each, so their own ESR (55 mohm each) parallels down
xcd1 vcc gnd cap_cmim w=50u l=50u
xcd2 vcc gnd cap_cmim w=50u l=50u
xcd3 vcc gnd cap_cmim w=50u l=50u
xcd4 vcc gnd cap_cmim w=50u l=50u
xcd5 vcc gnd cap_cmim w=50u l=50u
xcd6 vcc gnd cap_cmim w=50u l=50u
* damped bank: 15 pF through about 3 ohm, near the characteristic impedance
* of the 1 nH supply inductance against the 38 pF on chip (5 ohm), so the
* supply resonance near 800 MHz rings out instead of holding
xcb1 vcc dmp cap_cmim w=50u l=50u
xcb2 vcc dmp cap_cmim w=50u l=50u
xcb3 vcc dmp cap_cmim w=50u l=50u
xcb4 vcc dmp cap_cmim w=50u l=50u
xrd dmp gnd gnd rsil w=20u l=8u
.ends jonvel_core
