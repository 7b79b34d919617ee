* gain2p: ideal transconductance two-port standing in for an amplifier.
* Its Y matrix is known in closed form, so are its S-parameters and K:
*   Y11 = 1/Rin + jw(Cin + Cf)    Y12 = -jw Cf
*   Y21 = gm - jw Cf              Y22 = 1/Rout + jw(Cout + Cf)
.subckt gain2p rfin rfout
Rin   rfin  0    50        ; input matched to 50 ohm at low frequency
Cin   rfin  0    20f       ; input pole: |S11| rises across 1-60 GHz
G1    rfout 0    rfin 0 0.4 ; gm 0.4 S into 50||50 ohm: |S21| = 20 dB, inverting
Rout  rfout 0    50        ; output matched to 50 ohm at low frequency
Cout  rfout 0    30f       ; output pole, unlike the input: S22 != S11
Cf    rfin  rfout 3f       ; feedback: finite S12, so K is finite
.ends gain2p
