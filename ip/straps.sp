* emitter_straps: the series inductance and resistance of the straps that
* join the emitter buses of the Q1 and Q2 arrays to the pads of Le and Le2.
* RC extraction gives no inductance, so these stay between the core and
* the emitter coils after the core is drawn; Le and Le2 are sized as the
* remainder of the degeneration that the match needs.
*
* Estimate: about 30 um of strap (Metal5 and TopMetal1 stacked, 10 um wide)
* from each emitter bus to its coil pad, at about 0.5 pH/um: 15 pH; DC
* resistance about 0.1 ohm. The coils' far ends reach the ground plane
* directly at their pads.

.subckt emitter_straps e1 le1 e2 le2
l_e1 e1 m1 15p
r_e1 m1 le1 0.1
l_e2 e2 m2 15p
r_e2 m2 le2 0.1
.ends emitter_straps
