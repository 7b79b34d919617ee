*---------------------------------------------------------------------
* lna_bias.sp    shared current-mirror reference, power-down switches
*---------------------------------------------------------------------
.subckt lna_bias iref vb1 vb2 pd pdg vss

* reference array, diode-connected through Rbr
xqr_1  iref br  vss  vss  npn13G2 Nx=1       ; 0.5 mA each at iref = 1 mA
xqr_2  iref br  vss  vss  npn13G2 Nx=1
xrbr   iref br  vss  rppd w=0.5u l=80.5u    ; 42 kohm, 58 mV drop degenerates the mirror

* isolation to each stage
* No capacitor on the diode node itself: it would add a second pole in
* the loop through Rbr.
xrf1   iref vb1 vss  rppd w=0.5u l=3.7u     ; 2 kohm, with cv1 a 40 MHz low-pass
xrf2   iref vb2 vss  rppd w=0.5u l=3.7u     ; 2 kohm, with cv2 a 40 MHz low-pass

* bias node decoupling
xcv1   vb1 vss  cap_cmim w=36u l=36u        ; 2 pF, 3 ohm at 28 GHz
xcv2   vb2 vss  cap_cmim w=36u l=36u        ; 2 pF, 3 ohm at 28 GHz

* power-down, pd high: the reference current to vss, both bias nodes to vss
* The gates (these and stage 2's shunt, on pdg) see pd through an RC, so a
* fast edge on the pin reaches the bias nodes through the switches'
* overlap as a slow one.
xrpd   pd  pdg vss  rppd w=0.5u l=20u       ; 10 kohm, with cpd 1.5 ns at the gates
xcpd   pdg vss cap_cmim w=10u l=10u         ; 0.15 pF, five times the gates' own
xmr    iref pdg vss vss sg13_lv_nmos w=10u l=0.13u ng=2   ; 90 ohm at ss_hot, iref at 0.09 V with 1 mA
xm1    vb1  pdg vss vss sg13_lv_nmos w=2u l=0.13u ng=2    ; 0.45 kohm, cv1 to vss in 1 ns
xm2    vb2  pdg vss vss sg13_lv_nmos w=2u l=0.13u ng=2    ; 0.45 kohm, cv2 to vss in 1 ns
.ends lna_bias
