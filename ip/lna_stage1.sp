* lna_stage1: the input stage. Inductively degenerated common emitter.
* Ports: in (from Lb), e1 (to the strap and Le), c1 (to Lc1 and stage 2),
* vb1 (bias node of lna_bias), gnd.
*
* Sized by the search at typical (runs/search_front.csv; the chosen row and
* why: design notes). With Le and its strap (119 pH) the real part of the input
* impedance is about wT Le plus rb, near 50 ohm; Lb and Cin tune out Q1's
* input capacitance at 28 GHz.

.subckt lna_stage1 in e1 c1 vb1 gnd
* series input capacitor and DC block: 0.50 pF (18.1 um square, 1.5 fF/um^2);
* 11 ohm of reactance at 28 GHz, part of the series tuning with Lb
xcin in b1 cap_cmim w=18.13u l=18.13u
* Q1: ten separate unit devices (Nx = 1), so that the kit draws each one's
* area mismatch and the array averages it (sigma / sqrt(10)); 3.3 mA in all,
* 0.33 mA an emitter: fT about 200 GHz, and the small emitter area keeps
* Cbc low, whose Miller feedback through Lc1 made a larger array (32 emitters)
* unstable at 4-15 GHz (design notes)
xq1_1 c1 b1 e1 gnd npn13G2 Nx=1
xq1_2 c1 b1 e1 gnd npn13G2 Nx=1
xq1_3 c1 b1 e1 gnd npn13G2 Nx=1
xq1_4 c1 b1 e1 gnd npn13G2 Nx=1
xq1_5 c1 b1 e1 gnd npn13G2 Nx=1
xq1_6 c1 b1 e1 gnd npn13G2 Nx=1
xq1_7 c1 b1 e1 gnd npn13G2 Nx=1
xq1_8 c1 b1 e1 gnd npn13G2 Nx=1
xq1_9 c1 b1 e1 gnd npn13G2 Nx=1
xq1_10 c1 b1 e1 gnd npn13G2 Nx=1
* Rb1: the stage's share of the bias drop. Q1's base current (about 4.4 uA)
* across Rf1 + Rb1 (2 k + 14.1 k) drops the 58 mV that the reference drops
* across its own Rbr, less Vt ln(density ratio), which sets 3.3 mA; 14 kohm
* at the base adds about 0.02 dB of noise (0.5 um x 27.1 um rppd bar)
xrb1 vb1 b1 gnd rppd w=0.5u l=27.07u
.ends lna_stage1
