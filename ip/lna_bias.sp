*---------------------------------------------------------------------
* lna_bias.sp    shared current-mirror reference of both stages
*---------------------------------------------------------------------
.subckt lna_bias iref vb1 vb2 vss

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
.ends lna_bias
