* wires_core: estimated wire loads on the core's nets, while the core is a
* schematic. Each net pair is (core side, coil or port side). Dropped once
* the core is drawn and extracted; the emitter straps (straps.sp) stay.
*
* Estimates, per net: about 0.06 fF/um for Metal5 and TopMetal1 lines over
* the substrate (some 11 um of oxide below TopMetal2, 6 um below Metal5),
* each coil's landing pad (10 um x 10 um of TopMetal2 and the via stack to
* Metal5) about 3 fF, and the bottom plates of the cap_cmim devices, which
* the kit's model leaves to extraction, at about 4.6 aF/um^2 to substrate.
* Series resistance only where a net is long and carries DC or RF current.

.subckt wires_core in inp e1 e1p c1 c1p e2 e2p c2 c2p out outp vss
* input: pad for Lb, 40 um of line to Cin, Cin's bottom plate (b1 side is inside stage 1)
c_in   in   vss 6f
r_in   in   inp 0.2
* emitter buses of the Q1 and Q2 arrays; the buses are short and wide, 10 mohm
* each, and the strap's own R and L are in straps.sp
c_e1   e1   vss 4f
r_e1   e1   e1p 0.01
c_e2   e2   vss 5f
r_e2   e2   e2p 0.01
* collector buses to the Lc1 and Lc2 pads, each with Cc's or Cout's plate
c_c1   c1   vss 8f
r_c1   c1   c1p 0.3
c_c2   c2   vss 9f
r_c2   c2   c2p 0.3
* output: Cout's plate, 40 um of line, the port pad
c_out  out  vss 8f
r_out  out  outp 0.2
.ends wires_core
