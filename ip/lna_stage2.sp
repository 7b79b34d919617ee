*---------------------------------------------------------------------
* lna_stage2.sp    second stage, common emitter behind Cc
*---------------------------------------------------------------------
.subckt lna_stage2 c1 e2 c2 vb2 pdg vss

* interstage coupling
xcc    c1  b2a cap_cmim w=8.21u l=9.95u   ; 0.124 pF, with the 0.23 nH Lc1 and the off branch centres the interstage for both gain states
xrst   b2a b2  vss  rsil w=2u l=0.59u       ; 4.3 ohm series base resistor, damps Cbc feedback; more costs low-gain NF

* base feed
xrb2   vb2 b2a vss  rppd w=0.5u l=6.50u     ; 3.5 kohm, base-current drop matches the reference's for 5.3 mA

* Q2 array, eight unit devices
xq2_1  c2  b2  e2  vss  npn13G2 Nx=1         ; 0.67 mA each, current sets the output IP3
xq2_2  c2  b2  e2  vss  npn13G2 Nx=1
xq2_3  c2  b2  e2  vss  npn13G2 Nx=1
xq2_4  c2  b2  e2  vss  npn13G2 Nx=1
xq2_5  c2  b2  e2  vss  npn13G2 Nx=1
xq2_6  c2  b2  e2  vss  npn13G2 Nx=1
xq2_7  c2  b2  e2  vss  npn13G2 Nx=1
xq2_8  c2  b2  e2  vss  npn13G2 Nx=1

* power-down shunt on Q2's input, gate from lna_bias
* Off, Cbc of both arrays still passes the signal: with the bias switches
* alone S21 read -17.4 dB at ff_cold. Off in normal use, its drain's 4 fF
* sits on b2a beside Q2's 64 fF.
xmsh   b2a pdg vss  vss  sg13_lv_nmos w=6u l=0.13u ng=2   ; 150 ohm at ss_hot, S21 with pd high under -25 dB
.ends lna_stage2
