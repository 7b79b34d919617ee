* lna_bias: the current-mirror reference of both stages.
* Ports: iref (reference current in, from the platform), vb1 and vb2 (bias
* nodes of stage 1 and stage 2, each reached through that stage's own rppd
* base resistor), gnd.
*
* Both stages mirror one reference array. Every drop that a base current
* makes is matched: the reference's base current across Rbr (about 58 mV)
* equals each stage's base current across its Rf + Rb, less Vt ln of the
* ratio of current densities (0.5 mA an emitter in the reference, 0.33 mA in
* Q1, 0.53 mA in Q2), so each stage's current follows iref over beta,
* corners and temperature. The same 58 mV degenerates every device of the
* mirror against area mismatch: a unit's area error moves its current by
* Vt / (Vt + 58 mV), less than a third of what it would be undegenerated
* (the mm_icc row). The plan's mirror by emitter-count ratio with eight
* units on each side would have forced 64-emitter RF arrays at 4 mA, whose
* fT (about 70 GHz) leaves too little gain at 28 GHz (design notes).
*
* Compliance of iref: one VBE plus 58 mV, about 0.95 V at 27 C.

.subckt lna_bias iref vb1 vb2 gnd
* reference array: two separate unit devices (the kit draws mismatch per
* instance), diode-connected through Rbr; 0.5 mA each at iref = 1 mA
xqr_1 iref br gnd gnd npn13G2 Nx=1
xqr_2 iref br gnd gnd npn13G2 Nx=1
* base compensation: 1.4 uA of base current x 42 kohm = 58 mV, equal to the
* stages' base-current drops; 0.5 um x 80 um, one straight bar
xrbr iref br gnd rppd w=0.5u l=80.5u
* isolation from the reference node to each stage: with cv1 and cv2 a
* 2 kohm / 2 pF low-pass (40 MHz), so neither the reference's noise nor the
* other stage's signal reaches a base; the diode node itself carries no
* capacitor, which would make a second pole in its loop through Rbr
xrf1 iref vb1 gnd rppd w=0.5u l=3.7u
xrf2 iref vb2 gnd rppd w=0.5u l=3.7u
* decoupling of vb1 and vb2: 2 pF each (36 um x 36 um), 3 ohm at 28 GHz
xcv1 vb1 gnd cap_cmim w=36u l=36u
xcv2 vb2 gnd cap_cmim w=36u l=36u
.ends lna_bias
