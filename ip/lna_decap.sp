*---------------------------------------------------------------------
* lna_decap.sp    supply decoupling, direct and damped banks
*---------------------------------------------------------------------
* Lc1 and Lc2 share vcc, so the supply's impedance closes a loop from
* stage 2's output back to its input. With a few pF on chip K fell to
* 0.65 at 13 GHz.
.subckt lna_decap vcc vss

* direct bank, six units
xcd1   vcc vss  cap_cmim w=50u l=50u        ; 3.8 pF each, vcc near 0.6 ohm at 10-30 GHz
xcd2   vcc vss  cap_cmim w=50u l=50u
xcd3   vcc vss  cap_cmim w=50u l=50u
xcd4   vcc vss  cap_cmim w=50u l=50u
xcd5   vcc vss  cap_cmim w=50u l=50u
xcd6   vcc vss  cap_cmim w=50u l=50u

* damped bank, four units through Rd
xcb1   vcc dmp  cap_cmim w=50u l=50u        ; 15 pF in all, rings out the 800 MHz supply resonance
xcb2   vcc dmp  cap_cmim w=50u l=50u
xcb3   vcc dmp  cap_cmim w=50u l=50u
xcb4   vcc dmp  cap_cmim w=50u l=50u
xrd    dmp vss  vss  rsil w=20u l=8u        ; 3 ohm, near sqrt(1 nH / 38 pF)
.ends lna_decap
