*---------------------------------------------------------------------
* coil.sp    TopMetal2 spiral, lumped pi model
*---------------------------------------------------------------------
* Parameters from the scalable model in jonvel/spiral.py; ip/coils.sp
* holds the chosen front points. The defaults are a mid coil.
*
*   a --ls--rdc--+--rsk--+-- b
*                +--lsk--+
*   a ------cs-------------- b
*   a --cox-- xa --rsub||csub-- sub     (the same at b through xb)

.subckt coil a b sub
+ ls=2.62966e-10 rdc=0.7656 rsk=4.92541 lsk=4.29243e-11
+ cox=8.49468e-15 rsub=3805.45 csub=1.38439e-14 cs=6.5e-16

* series branch: the trace
L_s   a  n1  {ls}    ; spiral inductance (Mohan current sheet), less the skin branch's share at 28 GHz
R_dc  n1 n2  {rdc}   ; DC resistance of the TopMetal2 trace, 11 mohm/sq x length / width
R_sk  n2 b   {rsk}   ; skin effect: at high f the current takes this path, so R rises with f
L_sk  n2 b   {lsk}   ; skin effect: shorts rsk at low f; rsk/lsk set R(28 GHz) and its slope in f

* underpass
C_s   a  b   {cs}    ; overlap of the TopMetal1 underpass with the turns it crosses (0 for one turn)

* shunt at end a: half the trace's capacitance through the oxide, then the lossy substrate
C_oxa a  xa  {cox}   ; trace to silicon through 11.23 um of oxide, half of the coil's total
R_sba xa sub {rsub}  ; substrate (50 ohm cm) resistance under that half of the coil
C_sba xa sub {csub}  ; substrate (silicon) capacitance under that half of the coil

* shunt at end b: the other half
C_oxb b  xb  {cox}   ; as C_oxa
R_sbb xb sub {rsub}  ; as R_sba
C_sbb xb sub {csub}  ; as C_sba
.ends coil
