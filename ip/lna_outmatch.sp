*---------------------------------------------------------------------
* lna_outmatch.sp    output L-match, series capacitor
*---------------------------------------------------------------------
* Q2's output capacitance and the c2 wiring are the match's shunt
* element together with Lc2, so no shunt capacitor is drawn.
.subckt lna_outmatch c2 out vss

xcout  c2  out cap_cmim w=10.05u l=10.05u   ; 153 fF, with the 0.26 nH Lc2 brings Q2's output to 50 ohm in both gain states
.ends lna_outmatch
