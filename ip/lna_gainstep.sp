*---------------------------------------------------------------------
* lna_gainstep.sp    switched shunt at c1, the low-gain mode
*---------------------------------------------------------------------
* lg high: the switch closes a resistor from c1 to vss through a DC block,
* about 10 dB off the interstage. No DC flows in the branch, so both
* stages keep their bias in both states. The switch's drain sits behind
* the block and its source on the resistor: off, its junction and overlap
* capacitance go straight to vss, a lossless shunt that Lc1 tunes out.
.subckt lna_gainstep c1 lg pdg vss

xcdc   c1  gd  cap_cmim w=25u l=25u         ; 0.94 pF, 6 ohm at 28 GHz, small beside the branch's 30 ohm
xmsw   gd  lgg gs  vss sg13_lv_nmos w=80u l=0.13u ng=16   ; 12 ohm on, 54 fF off, under half the branch: the step spans 8.5-11.4 dB over the corners
xrsh   gs  vss vss rsil w=4u l=7.70u        ; 14.6 ohm, centres the step (8.5-11.4 dB) over the corners; less raises the low-gain NF

* gate feed, as pd's: an edge on the pin reaches the gate as a slow one
xrlg   lg  lgg vss rppd w=0.5u l=20u        ; 10 kohm, with clg and the gate 4 ns
xclg   lgg vss cap_cmim w=14u l=14u         ; 0.30 pF, about three times the gate's own, 4 ns with Rlg
xrpl   lg  vss vss rppd w=0.5u l=100u       ; 52 kohm pull-down: an open pin reads low, high gain

* pd high holds the gate at vss, so lg's edges move no charge through Cdc
* and Lc1 to the vcc pin; lg high then sinks 1.2 V over Rlg, 0.12 mA
xmcl   lgg pdg vss vss sg13_lv_nmos w=16u l=0.13u ng=2   ; 55 ohm at ss_hot: an lg edge lifts lgg 7 mV, 0.4 fC on the switch; 16 fF on lgg beside Clg's 0.30 pF
.ends lna_gainstep
