*---------------------------------------------------------------------
* lna_gainstep.sp    switched shunt at c1, the low-gain mode
*---------------------------------------------------------------------
* lg high: the switch closes a resistor from c1 to vss through a DC block,
* about 10 dB off the interstage. No DC flows in the branch, so both
* stages keep their bias in both states. The switch's drain sits behind
* the block and its source on the resistor: off, its junction and overlap
* capacitance go straight to vss, a lossless shunt that Lc1 tunes out.
.subckt lna_gainstep c1 lg vss

xcdc   c1  gd  cap_cmim w=25u l=25u         ; 0.94 pF, 6 ohm at 28 GHz, small beside the branch
xmsw   gd  lgg gs  vss sg13_lv_nmos w=50u l=0.13u ng=10   ; 20 ohm on, 35 fF off: 1.7 times spread stays under 1.5 dB of step
xrsh   gs  vss vss rsil w=4u l=20u          ; 35 ohm, with the switch the step's 55 ohm at c1

* gate feed, as pd's: an edge on the pin reaches the gate as a slow one
xrlg   lg  lgg vss rppd w=0.5u l=20u        ; 10 kohm, with clg 2.4 ns at the gate
xclg   lgg vss cap_cmim w=12u l=12u         ; 0.22 pF, about four times the gate's own
xrpl   lg  vss vss rppd w=0.5u l=100u       ; 52 kohm pull-down: an open pin reads low, high gain
.ends lna_gainstep
