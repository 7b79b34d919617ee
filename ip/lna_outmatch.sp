*---------------------------------------------------------------------
* lna_outmatch.sp    output L-match, series capacitor
*---------------------------------------------------------------------
* Q2's output capacitance and the c2 wiring are the match's shunt
* element together with Lc2, so no shunt capacitor is drawn.
.subckt lna_outmatch c2 out vss

xcout  c2  out cap_cmim w=8.70u l=8.70u     ; 115 fF, with Lc2 brings Q2's output to 50 ohm in band
.ends lna_outmatch
