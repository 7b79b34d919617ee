*---------------------------------------------------------------------
* jonvel_pad.sp    the IP behind a pad with ESD at each RF port
*---------------------------------------------------------------------
.include jonvel.sp

* Schematic view, not drawn. At each RF port the pad, the kit's 2 kV
* diode pair and a shunt coil to the port's ground; the coil resonates
* the pad's and the diodes' 86 fF in band, so the bare matches see
* nearly 50 ohm, and takes a strike of either polarity to ground.
.subckt jonvel_pad rfin rfout vcc iref pd lg vssi vss
xip    rfin rfout vcc iref pd lg vssi vss jonvel

* rfin: pad, diode pair, shunt coil to vssi
cpadi  rfin vssi 30.7f                       ; 80 um x 80 um TopMetal2 pad to substrate, 6400 um^2 x 3.233 aF/um^2 + 320 um x 31.175 aF/um (ihp-sg13g2-extract.tech, topmetal2->subs, typical)
xdpi   vcc  rfin vssi diodevdd_2kv           ; kit's 2 kV diode to vcc, reverse-biased 1.2 V at the 0 V pad
xdni   vcc  rfin vssi diodevss_2kv           ; kit's 2 kV diode to vssi, 0 V at the pad; the pair holds 55 fF
xlp1   rfin vssi vssi coil ls={lp1_ls} rdc={lp1_rdc} rsk={lp1_rsk} lsk={lp1_lsk} cox={lp1_cox} rsub={lp1_rsub} csub={lp1_csub} cs={lp1_cs}   ; 0.38 nH, Q 14.4 (front 60,1): resonates 86 fF at 27.9 GHz, the best low-gain S11 of those tried at 0.38-0.45 nH

* rfout: pad, diode pair, shunt coil to vss
cpado  rfout vss 30.7f                       ; as cpadi
xdpo   vcc  rfout vss diodevdd_2kv           ; as xdpi
xdno   vcc  rfout vss diodevss_2kv           ; as xdni, to vss
xlp2   rfout vss vss coil ls={lp2_ls} rdc={lp2_rdc} rsk={lp2_rsk} lsk={lp2_lsk} cox={lp2_cox} rsub={lp2_rsub} csub={lp2_csub} cs={lp2_cs}   ; 0.47 nH, Q 14.9 (front 65,1): leaves 17 fF, which the output match holds; the least S21 loss of those tried at 0.31-0.54 nH
.ends jonvel_pad
