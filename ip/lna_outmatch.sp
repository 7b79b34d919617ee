* lna_outmatch: the output L-match to 50 ohm, shunt Lc2 (outside the core)
* and this series capacitor. Ports: c2, out, gnd.
* No shunt capacitor: Q2's output capacitance and the wire load at c2 are
* the L-match's shunt element together with Lc2.

.subckt lna_outmatch c2 out gnd
* series Cout: 0.18 pF (10.9 um square); with Lc2 (0.30 nH) it transforms
* Q2's output resistance to 50 ohm at 28 GHz, and blocks DC so that rfout
* sits at 0 V
xcout c2 out cap_cmim w=10.88u l=10.88u
.ends lna_outmatch
