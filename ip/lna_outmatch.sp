*---------------------------------------------------------------------
* lna_outmatch.sp    output L-match, series capacitor
*---------------------------------------------------------------------
* Q2's output capacitance and the c2 wiring are the match's shunt
* element together with Lc2, so no shunt capacitor is drawn.
.subckt lna_outmatch c2 out vss

xcout  c2  out cap_cmim w=10.88u l=10.88u   ; 0.18 pF, with Lc2 brings Q2's output to 50 ohm
.ends lna_outmatch
