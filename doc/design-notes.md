# Jonvel: design notes

Each design failure met while building the amplifier, with its cause and its fix. Figures name
the run that made them. "Exploration" runs were throw-away ngspice decks outside the repository
with ideal coils (series Q 15 at 28 GHz) and an ideal bias, before the blocks existed; they are
not reproducible from the repository and are quoted only for the decision they drove.

## Circuit

1. **A 32-emitter input array was unstable at 4-15 GHz.** Exploration, tt: Q1 and Q2 as 8 units
   of Nx = 4 at 4 and 5.5 mA gave |S11| up to 1.45 and K down to -21 at 5 GHz. Cause: Cbc of a
   large array with the inductive collector load Lc1 gives a negative input conductance below
   the interstage resonance (Miller, -w^2 Cbc gm Lc1), and the large array's low current density
   (fT about 110 GHz) leaves little of its own damping. Fix: unit devices at Nx = 1, ten a stage,
   at 0.3-0.6 mA an emitter (fT about 200-250 GHz), a quarter of the Cbc.

2. **The plan's mirror forces slow RF arrays.** The plan sets each mirror ratio by emitter count
   between equal-count arrays of at least eight units. At 0.5 mA a reference that means eight
   reference emitters at 62 uA each, and the RF array must run at the same density: 64 emitters
   for 4 mA, fT about 70 GHz (ngspice .op and .ac of one npn13G2 at 82 uA an emitter: fT 84 GHz)
   and 8.4 dB of maximum stable gain at 28 GHz (exploration .sp of 8 units of Nx = 8 at 4 mA),
   against 15.4 dB for 8 units of Nx = 1. Fix (ip/lna_bias.sp): one shared reference of two
   units at 0.5 mA an emitter; each stage's current is set by matching its base-current drop
   across Rf + Rb to the reference's drop across Rbr (58 mV), less Vt ln of the density ratio.
   The same 58 mV degenerates every mirror device against area mismatch by
   Vt / (Vt + 58 mV); on the first circuit mm_icc read 3.1 % (signoff run, 20 samples) and
   3.2 % over 300 samples. On the re-tuned, extracted core: 2.4 % (signoff run, 20 samples) and
   3.4 % over 300 samples; with the power-down switches drawn, whose instances draw other
   samples, 3.2 % (20 samples, the datasheet's run C) and 3.4 % over 300 samples (make
   mismatch300, runs/mismatch300.txt), under 5 %.

3. **The shared supply closed a loop around stage 2.** Search candidate with a few pF of
   decoupling, sp bench at tt: K 0.65 at 13 GHz; the same netlist with an ideal vcc: K 2.68.
   Cause: Lc1 and Lc2 both return to vcc, and vcc's impedance (1 nH and 0.5 ohm of the platform
   against the on-chip capacitance) couples stage 2's output current into stage 2's input
   node c1 (the L2 finding). Fix (ip/jonvel_core.sp): six 3.8 pF units straight to ground
   (K 2.45 with these alone) and a damped bank of four units through about 3 ohm for the
   supply resonance.

4. **Input IP3 was short at the gain the plan budgets.** Two-tone transients of a 19.6 dB
   candidate at tt (27.9 and 28.1 GHz, three levels): IIP3 about -7 to -8.5 dBm, which leaves
   nothing for ff_cold's 2-3 dB more gain against the -10 dBm row. With S21 held at 18 dB or
   more and an IIP3 estimate of -6 dBm or more, the search found no feasible point (seed 1,
   64 x 40; every front point missed by up to 0.03 dB). Fix: the search holds S21 over the band
   at 17 dB or more (the locked row is 12 dB at every corner after extraction), Q2 runs at
   5.3 mA (ic2_ma at tt, sp bench), and Le2 is a lossy 44 pH coil. Chosen point at ff_cold: IIP3 estimate -7.6 dBm
   (one -30 dBm two-tone, 1 GHz apart; jonvel.search.two_tone, run by hand). The row itself
   belongs to the cascade model, not built yet.

5. **The tone's gain read 0.5 dB low in the transient bench.** tran at tt with steps of up to
   20 ps: gain_db 17.28 dB against S21 17.80 dB at 28 GHz. The same deck with a fixed 0.2 ps
   step: 17.80 dB; with 1 ps: 17.60 dB; at -50 dBm the error stayed, so it was not compression.
   Cause: gear integration damps a 28 GHz signal at 20 ps steps; the same damping could hide a
   growing oscillation in the idle window. A PULSE source meant to force
   breakpoints did nothing: ngspice 45 does not honour its count of pulses (106 time points in a
   test deck). Fix (benches/tran.sp): a repeating PWL timing source from 69 ns, breakpoints every
   1 ps through the idle and tone windows: 17.74 dB, 17 s a run.

6. **IIP3 depends on the tone spacing.** The chosen point at tt: -5.0 dBm with tones 1 GHz apart
   (27.5/28.5 GHz), about 2-3 dB more with tones 200 MHz apart in the earlier candidate. Cause:
   the second-order products at the difference frequency meet the bias network's and the base
   coupling's impedance, which differ at 200 MHz and 1 GHz. The search's estimate uses the 1 GHz
   spacing, the lower reading; the model's two-tone runs must state their spacing.

7. **Most of the search's front loses K at the fast, cold corner.** make front-corners
   (runs/front_corners.txt): of the 64 front points at slow, typical and fast process, 1.15 and
   1.25 V, 0 and 70 C, 55 drop below K = 1 at the fast process and 0 C (both supplies); 9 meet
   every row at all twelve. Cause: the search runs at tt only, where K 1.2 was its bound, and the
   fast HBT at 0 C has the most gain and the least damping. Fix: the chosen point is the front's
   row with the largest K at tt (1.79), one of the nine; signoff run: K 1.24 at ff_cold.

8. **The gain peaks below the band.** sp at tt (make tt, doc/s21_nf_tt.png): S21 peaks at
   20.8 dB at 20.1 GHz and falls from 18.6 to 17.0 dB across 26.5-29.5 GHz. Cause: the search
   maximises S21 at 28 GHz under the K and IIP3 constraints, and lower-Q coils (Q 4-8 at Lc1,
   Lc2, Le2) with the series base resistor buy K at the cost of a centred response. Not fixed in
   this first cut: every row holds; a band-flatness objective for the search is open.

## Search and tooling

9. **The search's |Delta| margin was out of reach.** With |Delta| at most 0.95 as a constraint
   no candidate was feasible (seed 1, 64 x 40: least violation 0.026). Cause: below 2 GHz the
   series capacitors make both ports nearly total reflectors, so |Delta| is about |S11 S22|,
   near 0.98, whatever the sizing. Fix: |Delta| at most 0.99 in the search; the locked row is
   below 1.

10. **Zero-size capacitors.** The first candidate netlists had cap_cmim of w = l = 0.000 um: the
   side formula mixed F/um^2 with F/m^2. Fix: jonvel/candidate.py solves in um;
   tests/test_candidate.py checks the capacitance of the side it gives against the kit's
   area-and-edge terms.

11. **A feasible point without its IIP3.** A front row met every constraint but K by rounding
   (K 1.2000), so its IIP3 estimate never ran, yet it was listed with violation 0.0000. Fix:
   jonvel.search.feasible() needs the IIP3 estimate as well.

12. **The block comments gave stage 2's current as the search aimed it.** lna_stage2.sp said
   5.6 mA; the sp bench at tt (signoff sim, its own operating point) reads ic2_ma 5.29 mA and
   ic1_ma 3.36 mA against the 3.29 mA aimed. Cause: jonvel.candidate.rb_for sets each base
   resistor from a first-order drop (the reference's Rbr drop less Vt ln of the density ratio,
   beta from a fit), which leaves out the emitter's DC resistance (Le2's coil, strap and bus,
   about 0.45 ohm) and the fit's error; which of them moves stage 2 by 6 % was not traced. Fix:
   the comments in ip/lna_stage2.sp and ip/lna_bias.sp give the simulated currents. No figure
   moved: every row is judged on the simulated circuit, and the search took each candidate's
   power from the currents of its own sp run (ic1_ma_sp, ic2_ma_sp in runs/search_front.csv).

## Measurement (jonvel/)

13. **Resistor noise temperature in ngspice 45.** An instance `temp=X` gives X + 273.15 + TNOM
   kelvin whatever `.temp` is (measured with a lone 50 ohm source resistor into a noiseless
   load), so `temp=-10.15` holds 290.00 K at 0, 27 and 70 C only while TNOM is 27 C; with
   `.options tnom=0` it gives 263 K. `dtemp` follows `.temp`; `noisy=0` silences a resistor.
   The pad test (tests/test_noise.py and the ngspice case decks) holds the noise bench's
   convention to 290 K at all three temperatures.

14. **wrs2p wrote nothing.** ngspice 45's `.sp` makes no Rbase vector, so `wrs2p` stops with "No
   Rbase vector given". Fix: `let Rbase = 50` before `wrs2p` (benches/sp.sp).

15. **Reordering the core's instances moved the mismatch rows.** Putting lna_outmatch before
   lna_bias in ip/jonvel_core.sp, a change of comments and order only, moved mm_icc from 0.031
   to 0.029 and mm_s21 from 16.62 to 16.64 dB (signoff sim tran and sp at tt, and a signoff run
   in .ci/run on a clean clone). Cause: the fixed-seed mismatch samples are drawn in instance
   order, so the same seed gives other devices other draws. Fix: the first circuit's order is
   back (mm_icc 0.031 again, signoff sim tran at tt) and a comment beside the instances says
   why; a change of order is a new sample set, to be stated with the figures it gives.

## Coils (jonvel/spiral.py)

16. **No coil near 44 pH.** The first geometry grid left no coil within 2.5 % of the 43.7 pH
   group. Fix: inner diameters in 1 um steps below 30 um, and finer widths.

17. **The Q cap bent Q(f).** Capping Q at 15 by raising the skin branch alone made Q fall between
   5 and 15 GHz on 32 front coils. Fix: the whole resistance curve (Rdc, Rsk, Lsk together) is
   scaled until Q(28 GHz) is 15; Rdc rises by at most 1.12 times.

18. **Ties on the Q/area front.** Capped coils that round to the same Q tied. Fix: capped coils
   count as exactly 15, so only the smallest of them stays in its group.

19. **Large coils peak below the band.** Above 0.8 nH, 119 of 134 front coils reach their peak Q
   below 28 GHz (self-resonance 44-65 GHz). Not a fault of the model; the chosen coils are all
   below 0.41 nH, where Q still rises through the band.

## Operating point, noise reference and ratings

20. **The operating point at ss_hot needs gmin stepping.** sp and noise benches at ss_hot (decks
   as signoff builds them, run by hand): "The temperature limiting function received NaN", then
   dynamic gmin stepping, and 24 r3_cmc warnings "V(i1,c) voltage is greater than specified by
   vmax" from rbr, rf1, rf2, rb1, rb2 and rst; none at tt, ss_cold or ff_cold. Cause: the kit's
   npn13G2 with its self-heating on (selft=1). A lone npn13G2 between ideal sources (Vbe 0.85 V,
   Vce 1.2 V, and also switched off) prints the same NaN and steps gmin at 70 C, and at tt from
   about 45-50 C up; with selft=0 it does not, and the whole IP with selft=0 has a clean log.
   ngspice's thermal limiter zeroes the NaN and the first Newton solve fails. The vmax warnings
   follow from that failed solve: the r3_cmc default vmax is 9.9e9 V, so they only flag
   iterates above 1e10 V on the nets fed by the ideal iref source, and `.nodeset v(iref)=0.9`
   removes all of them (the NaN and the gmin stepping stay). The final operating point is the
   circuit's own: gmin stepping ends at the nominal gmin, and the transient bench at ss_hot
   (ramp, 70 ns) agreed within 0.05 % on the first circuit (ic1 3.027 against 3.025 mA, ic2 5.350
   against 5.348 mA).
   No fix in the IP. The benches keep the kit's self-heating, because it sets the hot currents.

21. **`.sp` noise figures are referred to the circuit temperature.** A 3 dB pad reads 3.000 dB
   from `.sp` with donoise at 27 and at 70 C, where a 290 K source gives 3.075 and 3.380 dB, so a
   figure read as written at ss_hot is 0.38 dB low on the pad. Fix: jonvel/noise.py converts NF
   and NFmin by F290 = 1 + (F - 1) T / 290 and Rn by T / 290 (read_sp_noise), and
   tests/test_noise.py runs the pad (tests/cases/pad_sp.sp) at both temperatures. The locked NF
   row is from `.noise`, whose source is held at 290 K.

22. **A fast supply ramp kicked Q2's base.** make supply-ramp on the first circuit: with a 1 ns
   ramp Q2's base-emitter voltage peaked at 1.01-1.05 V about 0.25 ns after the ramp, and each
   Q2 unit carried 3.4-4.5 mA against the kit's ikf of 2.25 mA, at every corner and with iref
   late; with 10 ns the worst was 2.14 mA. Cause: c1 follows vcc through Lc1, and Cc carried
   that step onto b2a, which reached a stiff potential only through Rb2 (5 kohm, about 5 ns with
   a 1.01 pF Cc) to vb2, itself still low while cv2 charged through Rf2 from iref; with Lc1 alone
   fed from a 10 us ramp the kick was gone. Fix: the re-tuned stage 2 (Cc 0.20 pF, Rb2 3.5 kohm,
   about 0.7 ns) lets b2a follow; make supply-ramp on the extracted core
   (runs/supply_ramp.txt): with a 1 ns ramp Q2's Vbe peaks at 0.897 V and the worst unit carries
   0.74 mA, at every corner and with iref 100 ns late. 1 ns is the fastest ramp tried, so the
   datasheet rates ramps of 1 ns or slower.

23. **A strong input takes Q2 past vce_max.** make overdrive (runs/overdrive.txt, extracted
   core): the largest 28 GHz input that keeps Q2's Vce at or below the kit's 1.6 V, first cycles
   included, is -20.75 dBm at ff_cold (first cycle 1.591 V, steady 1.590 V), -17.50 dBm at tt,
   -15.25 dBm at ss_cold and -14.00 dBm at ss_hot (0.25 dB steps). The first cycles set it: the
   steady state alone would allow about 0.25 dB more at ff_cold, ss_hot and ss_cold. On the
   first circuit the figure was -23.00 dBm at ff_cold. From -8 dBm at ff_cold, -6 dBm at tt and
   ss_cold and -4 dBm at ss_hot the runs stop with 'timestep too small'. Fix: the datasheet
   states -20.75 dBm as the largest input at 28 GHz. The circuit is not changed for it.

## Ground return, stability and band on the drawn core

"Exploration" runs in this section are scratch copies of the sp and noise benches with the
extracted core (signoff extract) in place of jonvel_core and the sizes edited in the copy;
they are quoted for the decision they drove.

24. **One ground pin could not hold the pads' ground inductance.** The second review's run of
   the first circuit at ff_cold, one common inductance between the IP's ground and the ports'
   ground: K 1.58 at 5 pH, 0.33 at 10 pH, -0.27 at 20 pH. Cause: the load current returned
   through it, and it sat in stage 1's emitter loop. A bench could not even show it, because
   ngspice makes a port named `gnd` node 0 inside every subcircuit. Fix: every ground port is
   `vss`, and the IP has two returns: `vssi` beside rfin takes Le, Lb's substrate and the
   source, `vss` beside rfout takes Le2, the decoupling, the substrate, the load and the supply.
   The benches join the two by lgnd, 20 pH.

25. **Two returns still lost K with the first circuit's sizes.** signoff sim sp at ff_cold with
   the two returns: K 1.004 at 20 pH (minimum at 8 GHz), 1.24 at 0 pH, 0.07 at 100 pH. The same
   netlist with ideal grounds and 20 pH in series with Lc1 instead: K 0.90. Cause: the pads'
   inductance carries Q1's collector current (Lc1 draws it from the decoupling at vss, Le
   returns it at vssi), so it adds to the collector load in the Miller term -w^2 Cbc gm L
   of note 1. Fix: the re-tuned point below. On that point make ground-sweep held K above 1 at
   every corner for every inductance it tried; note 85 gives the limit on the present drawing.

26. **The estimated wire loads hid an instability.** The first circuit's core, drawn and
   extracted, without the estimated wire loads: K 0.76 at 6.6 GHz at ff_cold (0.60 on the bare
   schematic; 0.99 with the estimates, 1.19 with extraction and estimates together). Cause:
   ip/wires.sp put 0.2-0.3 ohm in series with c1, c2 and the ports, which damped the loop of
   note 25; Magic's extraction gives capacitance only, and the drawn buses are wide. Fix: the
   wire loads are gone, every locked row runs on the extracted core, and the re-tuned point
   keeps K at 1.82 at ff_cold (signoff sim sp).

27. **Centring the band cost the input match.** With the peak moved into the band the input's
   real part stayed at 24-32 ohm at 28 GHz whatever the emitter coil (exploration, eight-unit
   arrays: an ideal Le of 0.05, 0.15 and 0.3 nH gave 17.7, 29.5 and 31.7 ohm, with less gain
   each step). Causes: capacitance from b1 to ground bypasses the degeneration (21.4 fF drawn,
   8 fF of it the bottom plate of a 1.7 pF Cin), and Q1's Cbc, multiplied by the stage's gain
   into its inductive load, shunts the base. Fix: Cin drawn with its top plate on b1 (b1 to
   ground 12.6 fF, signoff extract), base fingers 1 um wide, and the match tuned for ff_cold,
   where the stage gains most: S11 -8.97 dB there is the least margin of any row. The search
   (make search, seed 2, 96 x 100, runs/search_front.csv) found no candidate that met the plan's
   -10 dB guard over 25.0-31.4 GHz with the peak in band, so the point was tuned by hand on the
   extracted core against the locked rows at the four corners. It does not keep the plan's
   -10 dB guard band at ff_cold.

28. **Six-unit arrays cost noise.** Exploration and signoff sim noise at tt, extracted: six
   units in Q1 read NF 4.28 dB, of which 0.9 dB was the loss of the 0.63 nH Lb at Q 10 that the
   small array needs (3.39 dB with Lb lossless); ten units put 17 fF on b1. Fix: eight units in
   each array (also the plan's least count for mismatch averaging), Lb 0.46 nH: NF 3.13 dB at tt
   and 3.99 dB at ss_hot (signoff sim noise).

29. **A short Le2 cost input IP3.** With Le2 at 21 pH (front point 5:12) the two-tone estimate
   (jonvel.search.two_tone, -30 dBm a tone 1 GHz apart, on the extracted core) read -9.4 dBm at
   ff_cold. Fix: Le2 at 35 pH (11:12): -7.5 dBm at ff_cold, -4.5 dBm at tt, for 0.6 dB less S21
   at tt; Cout re-tuned to 115 fF for S22 at ff_cold (-9.08 dB). The row itself is the model's.

30. **The emitter-straps fault is no longer caught.** With the straps (11.4 pH each) dropped,
   the re-tuned point keeps every sp row (exploration: K 1.64 at ff_cold, S21 at least 14.1 dB)
   and its IIP3 estimate falls from -7.5 to -9.6 dBm at ff_cold, above the -10 dBm row. Cause:
   the design has the K margin the review asked for. The fault stays in signoff/jonvel.toml as a
   listed miss (signoff/pending); the design is not weakened to catch it.

## Layout (layout/jonvel_core.py)

31. **Via and grid rules.** The kit's npn13G2 cell already carries Via1 and Metal2 on its
   emitter, so added Via1 broke V1.b: the script lands on that Metal2. Resistor lengths off the
   5 nm grid drew off-grid PCells: w and l are snapped, and the block files give 10 nm values.
   Overlapping stacks clashed: each cell fills its vias on one grid. One plate sheet over a bank
   with an empty slot broke Slt.c: neighbouring plates are bridged instead. A wider Rst came
   within 0.31 um of the npn's pSD ring (EXTB.c): its top edge is aligned with the bus.

32. **Bus capacitance.** Base and collector buses of 3 um in Metal1/Metal2 put 27-28 fF on b1
   and c1; Metal3 buses 1.6 um wide brought that to 18-21 fF, before the plate swap of note 27.
   A TopMetal1-only emitter bus gave 20.7 pH of strap; TopMetal2 over it and a 6.7 um unit
   pitch give 11.4 pH for eight units (ip/straps.sp, generated from the drawing).

33. **Cuts of a parent too close to a child's.** With eight units in Q2 the top cell's TopVia2
   under the e2 pad came 1.00 um from the emitter bus's own TopVia2 (TV2.b: 1.06 um; signoff run
   signoff/jonvel_core.toml). Cause: each cell fills its cuts on its own grid, and a parent's
   grid need not line up with a child's. Fix: sub-cells are filled first, and a cell drops any
   cut that would come within the spacing of its sub-cells' cuts; DRC clean again.

## Extraction's effect on every row

34. **Schematic against extracted.** The table below gives each row's figure on the bare
   schematic core (no wire loads) and on the extracted core, both between the same coil models,
   straps and 20 pH of ground (`signoff sim signoff/jonvel.toml sp noise tran --corner
   tt,ss_hot,ss_cold,ff_cold --samples 0`, with and without `--schematic`, on the committed
   point). The point is tuned on the extracted core, so the schematic misses both matches: the
   drawn core's capacitance (b1 12.6 fF, c1 14.6 fF, c2 14.2 fF, the base-emitter and
   collector-emitter couplings) is part of the match. Extraction lowers S21 by 0.7-1.3 dB except
   at ff_cold, raises K, and lowers NF by about 0.26 dB; the cause of the NF move was not
   traced.

   | row (schematic / extracted) | tt | ss_hot | ss_cold | ff_cold |
   |---|---|---|---|---|
   | S21 min, dB | 16.08 / 15.36 | 14.49 / 13.31 | 15.78 / 14.48 | 16.72 / 17.00 |
   | S11 max, dB | -7.23 / -11.45 | -10.05 / -13.91 | -9.53 / -13.48 | -4.94 / -8.97 |
   | S22 max, dB | -7.12 / -11.88 | -9.18 / -14.40 | -8.86 / -14.40 | -5.20 / -9.08 |
   | K min | 1.84 / 2.13 | 2.34 / 2.65 | 1.94 / 2.21 | 1.56 / 1.82 |
   | \|Delta\| max | 0.972 / 0.972 | 0.962 / 0.963 | 0.968 / 0.969 | 0.975 / 0.976 |
   | NF max, dB | 3.40 / 3.13 | 4.24 / 3.99 | 3.40 / 3.16 | 2.85 / 2.58 |
   | DC power, mW | 11.95 / 11.94 | 11.86 / 11.86 | 11.61 / 11.60 | 11.95 / 11.93 |
   | tone gain, dB | 16.49 / 15.75 | 14.63 / 13.78 | 15.93 / 14.98 | 17.58 / 17.20 |
   | idle rms, uV | 0.057 / 0.058 | 0.050 / 0.051 | 0.061 / 0.060 | 0.063 / 0.064 |

## Faults

35. **The Cout slip no longer makes a clean catch.** The planted decimal slip in Cout's width
   (w=0.870u for 8.70u) is now drawn too, since the layout follows the block files, and the
   script draws that plate with its top plate on a net of its own (signoff's fault run: the
   extracted Cout sits between net_128_5_3_c1 and out). S21 reads -27 dB at tt, ss_cold and
   ff_cold, but at ss_hot the operating point fails on the floating node, and signoff counts an
   error as no catch. Cause: the script connects a plate below the width it was written for
   without a check. Not fixed here: the fault stays as a listed miss (signoff/pending), and a
   slip of the same kind in the coil choice (tests/faults/lc2_index_slip.patch, Lc2's group 49
   typed as 19) is caught by the S21 row at every corner.

36. **A rating record mixed two circuits.** The first make overdrive record was taken while
   ip/straps.sp was being regenerated, so its levels came partly from one circuit and partly
   from the next. Cause: each run of jonvel/ratings.py read ip/ as it stood when that run
   started. Fix: the driver copies ip/ once a record, and the record's first lines name the
   core it ran on and the commit; runs/overdrive.txt and runs/supply_ramp.txt were taken again
   on the committed circuit with the extracted core.

## The cascade model (jonvel/model.py, jonvel/modelbench.py)

The figures in notes 37-41 come from `python3 -m jonvel.modelbench --corner C --netlist
build/extracted/jonvel_core.spice --out DIR`, run by hand into scratch folders while the bench
was written, unless a note names a signoff run.

37. **A shunt block has no Fmin form.** The interstage block (Lc1 from c1 to the decoupled
   supply, both ports on c1) came back from `.sp` with NFmin 0 dB, Rn near 1e-25 ohm and an
   optimum source reflection of -1, so the noise factor at any other source divides by zero.
   Cause: a shunt element's noise is a current at the node, least with a short across it.
   Fix: the three passive blocks (input, interstage, output) take F = 1 + (T / 290)(1 / GA - 1),
   exact for a passive two-port at one temperature; every block's figure at a 50 ohm source
   must match ngspice's own NF within 0.01 dB, or the bench stops.

38. **IM3 on c1 sat on the solver's floor.** At reltol 1e-4 the stage-1 intercept at c1 moved
   by 3.0 dB between a 0.25 ps and a 0.125 ps step at tt (IM3 about 70 dB under the tones at
   -35 dBm), and at 1e-5 by up to 0.9 dB at ss_cold. Cause: c1 sits at 1.2 V, so a relative
   tolerance of 1e-5 is 12 uV, near the IM3 itself (4 uV at -35 dBm). Linear interpolation onto
   the FFT grid was suspected first: breakpoints at every step held the grid and tripled the
   run time, but the settings still differed by 0.4 dB, and a spline of ngspice's own time points gave the same tones as
   `linearize`, since the solver already took every step at the maximum. Fix: reltol 1e-6
   (coarse) and 1e-7 (fine); 1e-6 and 1e-7 agree within 0.1 dB at the lowest level.

39. **Three levels from -35 dBm were too low for stage 1 at the slow corners.** With levels of
   -35, -30 and -25 dBm the fit at c1 still moved by 1.5 dB between settings at ss_cold and
   0.35 dB at ss_hot; from -30 to -20 dBm the IM3 slope at c1 rose to 3.39 at ss_cold. Fix:
   four levels, -35 to -20 dBm, for stage 1, and -30 to -20 dBV on c1 for stage 2; a level set
   whose slopes miss 1 +- 0.1 or 3 +- 0.3 is moved 5 dB down (twice at most), with reltol cut by
   three times as many dB. Settled means within 0.2 dB between the two windows and 0.5 dB
   between the settings.

40. **A warning taken for a failure.** At ss_hot the stage-1 block run stopped the bench on
   "singular matrix: check node vb1", which ngspice prints before the dynamic gmin stepping
   that then converges (note 20). Fix: a run fails on an error line, a time step too small, a
   stepping that fails or no convergence, not on that warning.

41. **Two layout builds at once broke each other.** With two faults rebuilt by `make layout`
   side by side, one stopped in the kit's PCell library ("No such file or directory:
   '/tmp/bondpad_code_pre.py'"). Cause: the library writes each preprocessed module to one fixed
   temporary file and deletes it. Fix: the Makefile draws under `flock` on one lock file, so
   drawings run one at a time.

42. **The model's fault is not caught.** The planted slip (tests/faults/rb2_decimal_slip.patch,
   Rb2 drawn 65.0 um long for 6.50 um, ten times its 3.5 kohm) starves stage 2, but in
   signoff's fault run (`signoff run signoff/jonvel.toml --only faults`) the model read
   -9.51 dBm at ff_cold, above the -10 dBm row, and gave no settled figure at tt, ss_hot and
   ss_cold: stage 1 at c1 moved by 1.9 to 2.2 dB between settings, and stage 2 drifted by 0.75
   to 0.97 dB between the two windows. Cause: the starved stage's base feed (35 kohm with
   2 pF, about 70 ns) is still moving when the 6 ns run ends, and its IM3 slope bends from
   -30 dBV on c1, so only levels near the solver's floor fit. The same runs at ff_cold put the
   whole IP at -11.24 dBm, from levels where stage 2 no longer fits a cubic. Other single size
   slips in the block files, tried by hand on the extracted netlist at ff_cold: Rb1 a tenth
   (-7.00 dBm) and ten times (-6.90), Rbr a tenth (-7.33), Rf2 ten times (no settled figure),
   Rst's width ten times (-8.17), Cv2 a tenth (-7.35), Cin ten times (-7.31); and Cc ten times,
   drawn (-5.21, its plate's parasitics take 6.9 dB off the gain to c1). None moves the model's
   figure past its row. The 2.7 dB margin at ff_cold is held by stage 2's degeneration (Le2 and
   its strap), which no block file carries. The fault stays as a listed miss
   (signoff/pending). Dropping the emitter straps (the straps_dropped fault, note 30) leaves the
   model at -7.39 dBm at ff_cold against -7.30 dBm with them: stage 2's own intercept on c1
   rises by 1.3 dB as the gain ahead of it rises by 1.2 dB.

43. **The sweep's IIP3 moved with its levels.** The first `make ip3-sweep` fitted -39 to -29 dBm
   and failed its own check at tt: coarse and fine settings differed by 0.86 dB, since the
   coarse one reads IM3 about 0.6 dB low 69 dB under the tones. Fix: levels of -35 to -27 dBm at
   tt and -37 to -29 dBm at ff_cold. There IM3 rises at 3.08-3.10 dB/dB, so the fitted figure
   (-5.86 and -8.51 dBm) lies 1-1.5 dB below each level's own (-4.38 to -4.81, -7.36 to -7.69
   dBm); across the level sets tried the tt figure ranged from -4.4 to -5.9 dBm. The record
   gives both, and the datasheet holds the model against the fitted, lower one. The
   compression runs settle for 10 ns, because under a strong tone the bias shifts for several
   nanoseconds.

44. **Two slips in the new scripts.** The first `make deliverables` took the corner from the
   first line of signoff's run.sp, which names the process ("ss"), and read the first of two
   `.param vdd` lines where signoff sets the second. Fix: the corner comes from the run
   folder's name, the last vdd is used, and both are checked against the corner table. And
   the model bench kept an earlier run's copy of ip/ when its work folder was reused, so a
   rerun by hand could simulate an outdated IP (signoff empties its folders, so its runs were
   not affected). Fix: the copy is made afresh on every run.

## Wiring current, wiring resistance and the re-tune

"Candidate" runs in this section are the sp and noise benches (and a two-tone estimate at
ff_cold, jonvel.search.two_tone) on jonvel.candidate's netlist, the schematic blocks with the
extracted core's wiring capacitors (jonvel.search.use_wiring), run by a scratch driver at the
four corners. On the point they started from they agreed with the extracted core within
0.02 dB of S21 and 0.01 dB of NF (signoff sim sp noise). They are quoted for the decision they
drove; every figure of the chosen point is from the extracted core.

45. **Each stage's collector current left its row through two TopVia1 cuts.** make em on the
   drawing before this change (its record at commit e44da74): Q2's collector landing at 2.04
   times the kit's TopVia1 limit and its 1.6 um Metal3 bus at 1.56 times its limit at ss_hot,
   Q1's landing at 1.35 and its bus at 1.04 at ff_cold. Cause: each collector bus was fed at
   one end of its row, from the coil's pad through one 3 um x 2.4 um landing, and DRC and LVS
   do not see current. Fix (layout/jonvel_core.py): a TopMetal1 strap 2.2 um wide over each
   collector bus, landed on it at every unit through four TopVia1 and 32-36 Via3 and Via4 cuts,
   and fed from a pad over the row's middle; the emitter stacks grow to 3 um squares (9
   TopVia1, 36 cuts a level). make em (runs/em.txt): every bus and cluster at 0.37 of its limit
   or less at every corner, also with the kit's high-end resistances.

46. **The wiring's resistance was in no signed-off figure.** The field solve of make em on the
   same drawing gave 0.48 ohm in each emitter path, 2.8 and 3.0 ohm in the collector paths and
   4.0 ohm from Cin's top plate to Q1's bases, at the kit's typical values; extraction gives
   capacitance only. Fix: the paths are redrawn as in note 45, with the in pad landed from
   Metal5 and base buses of Metal3 to Metal5, and the layout script counts each path's cuts and
   squares into ip/straps.sp (wire_in, wire_e1, wire_c1, wire_e2, wire_c2, wire_out), which
   ip/jonvel.sp puts between the core and its coils, so every locked row runs with it. The
   count agrees with make em's field solve within 30 % (runs/em.txt). Stage 1's base path is
   carried in series with the in pad, where it sees the same signal current through Cin. On
   the first redrawn core, before the re-tune and with 1.44 ohm in stage 1's base path, the
   wiring took 0.44 dB off S21 at tt and added 0.17 dB of NF (signoff sim sp noise, with the
   wire resistors and with each at 1 uohm).

47. **Wide base landings cost more noise than their resistance saved.** A TopMetal1 strap over
   each base bus and base landings 3.2 um wide (24 cuts a level) cut stage 1's base path to
   0.68 ohm but put 9.8 fF more from b1 to ground and 8 fF more between b1 and e1 than the
   drawing before this change (signoff extract of both): NF at tt was 3.35 dB against 3.21 dB
   with neither. Cause: as in note 27, capacitance on b1 bypasses the degeneration, and
   capacitance across base and emitter lowers the array's fT. Fix: no TopMetal1 over the base
   buses, base landings 2 um wide (6-8 cuts a level); stage 1's path is then 1.04 ohm with the
   in pad.

48. **Two paths of the drawing stay out of the netlist.** Stage 2's base path, from Rst to the
   bases (1.62 ohm counted, 1.36 ohm in make em's solve), is in series with Rst inside the
   core, where no port reaches it, so ip/straps.sp lists it in its comments only. Candidate runs
   with Rst 1.47 ohm higher: S21 0.13-0.15 dB lower, NF 0.02 dB higher, K 0.04 higher. The
   reference's emitter path to the vss pad (2.10 ohm, make em) lifts the reference's emitters
   off the pins to which Le and Le2 return, so both stages run hotter: an operating point of the
   extracted IP at tt with 2.1 ohm added in the reference's emitters (a scratch copy) moved Q1
   from 3.676 to 3.745 mA and Q2 from 5.287 to 5.396 mA, 2 %.

49. **The re-tune put S21's peak below the band.** The chosen point (Lb 59:1, Le 49:0, Lc1 58:1,
   Le2 11:8, Lc2 50:1, Rst 10.7 ohm, Cc 0.15 pF) came from a coordinate search over the coils
   (front points of area at most 5000 um^2), the capacitors, Rst and both base resistors, that
   minimised NF at tt with S21 at 14.6 dB or more, S11 and S22 at -11.5 dB or better, K at 1.6
   or more at every corner, the two-tone estimate at ff_cold at -7 dBm or more and 14 mW at tt.
   On the extracted core it peaks at 23.5 GHz at tt, and S21 falls by 2.1 dB across the band at
   every corner (make band). Three attempts to keep the plan's in-band peak (candidate runs):
   a penalty on the slope from this point stopped at 1.88 dB and 24.5 GHz; a search from Lc1 at
   52:0 reached 1.43 dB and 25.4 GHz with S11 at -9.9 to -11.2 dB at ff_cold and NF 2.35-2.39 dB;
   over Lc1 50:0-52:0, Lc2 48:0-50:1 and Cc at 0.8 and 1.0 times, every point under 1 dB of
   slope had S11 between -6.0 and -8.0 dB at ff_cold and NF of 2.39-2.64 dB. Cause: the larger
   Lc1 that holds the input match at ff_cold, through Q1's Cbc, and lowers the noise also tunes
   the interstage below the band. The matches at every corner and the noise are kept; the
   gain's tilt across the band is stated in the datasheet, and the plan's peak in band is not
   met.

50. **The re-tuned IP takes a smaller input.** make overdrive (runs/overdrive.txt): the largest
   28 GHz input that keeps Q2 within the kit's vce_max is -23.75 dBm at ff_cold, against
   -20.75 dBm on the earlier point (-20.50 dBm at tt, -18.00 at ss_cold, -17.00 at ss_hot).
   Cause: 2.7 dB more gain at ff_cold (S21 at 28 GHz 20.01 against 17.29 dB), so Q2's
   collector swings further for the same input. Not fixed: the datasheet states the new
   rating; the power-down mode and the ratings on and off are later work (review R13).

51. **The sweep's IM3 slope was steep, and on the re-tuned point it finds no settled figure.**
   The first ladder of make ip3-sweep fitted -37 to -29 dBm at ff_cold with slopes of
   3.08-3.10 and read -8.51 dBm, 1.2 dB under the model. Cause: from -36 dBm up the fifth and
   higher orders bend IM3 (local slopes 3.05, 3.10 and 3.19 up to -27 dBm at every setting
   tried). The levels had been raised there because lower levels read IM3 high: at 0.125 ps
   and reltol 1e-7 ngspice cut 12-52 % of the steps below the maximum, and the uneven steps put
   an error on the IM3 bins (iip3_lvl -8.02 dBm at -49 dBm against -7.28 with held steps).
   Tighter reltol cut more steps and read worse; vntol, a spline of the raw points and 30 ns of
   settling did not mend it, and breakpoints at every step read 0.3 dB the other way (scratch
   runs at ff_cold on the earlier extracted core). Fix (jonvel/ip3sweep.py, benches/twotone.sp):
   both settings hold their step (0.0625 ps at 1e-7, 0.03125 ps at 1e-8), each run counts its
   cut steps, the windows start at 4 ns, and the fit takes the lowest four levels of a -51 to
   -27 dBm ladder whose settings agree within 0.05 dB and whose slopes are within 3 +- 0.05. On
   the earlier point this read -7.33 dBm at ff_cold against the model's -7.30 dBm. On the
   re-tuned point (runs/ip3_sweep.txt) it found no four levels at tt, where the settings differ
   by 0.09-0.25 dB from -51 to -42 dBm, and at ff_cold its -6.66 dBm moved by 0.12 dB with the
   finest step against a 0.1 dB limit; the record keeps both misses. Each level's own figure
   lies 1.3-3.4 dB above the model's at both corners, so the model, which holds the row,
   errs low. The model's own in-place fits still run at the earlier settings (stage 1's slope
   3.13 at tt, 0.31 dB from its coarse step); moving them to held steps is open.

## Power-down (pin pd)

"Trial" runs in this section appended the power-down devices, unwired, to the extracted core of
the drawing before them (commit 3deafe5) and ran benches/sp.sp with pd high and low at the four
corners from a scratch driver. They are quoted for the decision they drove; every figure of the
drawn switches is from the extracted core (signoff sim, the datasheet's runs F and G).

52. **The bias switches alone left S21 with pd high above -20 dB.** Trial runs with the
   switches on iref, vb1 and vb2 only: S21 with pd high -17.41 (ff_cold) to -18.55 dB
   (ss_hot) at its highest over the band, at 29.5 GHz. Cause: with both arrays off their
   base-collector capacitance still carries the signal through both stages and both tanks;
   on the schematic an ideal short on b2 took it to -51 dB at tt, so the path runs through
   stage 2. Fix (ip/lna_stage2.sp): a shunt switch from b2a, between Cc and Rst, to vss on
   the same gate node, 6 um (150 ohm at ss_hot). Extracted: -25.62 to -27.10 dB (run G). The
   drawn power-down circuit as a whole lowers S21 over the band by 0.09-0.11 dB in normal use
   (run A against the drawing before it). Trials of the other choices: 4 um at b2a -23.72 dB at
   worst; 10 um on Q1's base b1 -24.08 dB at worst, but S11 at ff_cold went from -18.73 to
   -17.32 dB, since capacitance on b1 bypasses the degeneration (note 27).

53. **The S-parameter post step refused the powered-down IP.** The first sp run with pd high
   stopped in jonvel.post with "|S21| is not above |S12|; ports swapped?", the check that
   catches swapped ports on an amplifier. Cause: powered down, the IP is a passive network,
   and S21 equals S12 within the print. Fix (benches/sp.sp, jonvel/post.py): the deck prints
   pd_high from its own operating point, and the post step reads a powered-down run without
   the port-order check and gives only the band's S21, S11 and S22 (s21_max_db among them). A
   run whose log has no single pd_high line gives no figure.

54. **The shunt's first drain strap loaded b2a.** The first drawing gave xmsh the Via1 column
   and Metal2 strap of the iref switch: b2a's capacitance to vss rose from 3.90 to 5.03 fF,
   with 0.23 fF more to pdg, mostly from the strap's edge. Fix (layout/jonvel_core.py): a
   switch that carries no DC keeps its Metal1 drain strip, and b2a gains 0.81 fF and 0.14 fF
   to pdg, about 0.02 dB of S21.

55. **make em misread the switches.** With pd high, the first make em read the iref switch's
   current as zero, stopped on nanoamp leakage into the off switches ("a part with terminals
   and no return") and failed its pad check on 20 pA of leakage in c1. Cause: the kit's NMOS
   model reports its currents from whichever of drain and source is higher, so the two fingers
   of the iref switch, one with its drain on vss, cancelled; and the record's checks had no
   allowance for leakage. Fix (jonvel/em.py): a 0 V source in series with each finger's drain
   in the run's copy of the core reads its current, terminals under 1e-3 of their net's
   largest current are left out (the record says so), and the pad check allows 1 nA beside its
   0.5 %. runs/em.txt: worst 0.395 of the limit, the iref switch's source strip at ff_cold
   with pd high; 0.367 with pd low, as before.

56. **The model's stage-1 fit left its checks once the switches were drawn.** signoff sim
   model at ss_cold (the datasheet's run E, first attempt): stage 1's intercept at c1 moved by
   0.208 dB between its two windows (limit 0.2) and by 0.87 dB between its two settings (limit
   0.5), where the drawing before read 0.035 and 0.198 dB. The same core with its NMOS taken
   out read 0.119 and 0.38 dB (python3 -m jonvel.modelbench by hand), so no one device moved
   it. Cause: at 0.125 ps and reltol 1e-7 ngspice cut 6-50 % of the steps (51,011-71,917 time
   points against a grid of 48,000), and the uneven steps leave an error on IM3 that small
   changes of the circuit move (note 51). Three settings were tried at the failing corners:
   0.125 ps at 1e-6 with 0.0625 ps at 1e-7 held the steps but left 0.507 dB between them at
   ss_hot, where the coarse reltol reaches IM3's level at the lowest drive (-110 dBV at c1);
   the sweep's 0.0625 ps at 1e-7 with 0.03125 ps at 1e-8 held both (-0.035 dB at ss_hot,
   +0.025 dB at tt) but took 8-9 minutes a corner, and its planted fault, which tries every
   level set, ran past 15 minutes at tt. Fix (jonvel/twotone.py): 0.125 ps at 3e-7 and
   0.0625 ps at 1e-7; the fine step is held and reads within 0.03 dB of the sweep's finest,
   and the bench takes about 4 minutes a corner. Run E: every corner within both checks.

57. **Breakpoints at every step stopped the strongest rating runs.** make input-ratings on the
   schematic core: with the 1 ps grid held by breakpoints, the blocker stopped with 'timestep
   too small' at every corner at -10, -12 and -14 dBm, where Q2 sits in hard saturation (Vce
   near 0.3 V); a tighter reltol, gmin, itl4, trapezoidal integration and the self-heating off
   did not mend it, and the same runs completed with the step only capped. Fix
   (benches/blocker.sp, jonvel/ratings.py): the blocker holds the step by breakpoints only
   from the burst's end, where the small tone is read, and a rating run that stops is retried
   once with the step capped at 0.5 ps, no breakpoints and reltol 1e-5 (runs/input_ratings.txt:
   10 runs retried, 10 ran). Where the step is only capped, the tone reads about 0.15 dB low,
   which the record states. The levels of make overdrive that never ran are likely the same
   failure.

58. **Powered down, Q1 conducts on the input's peaks.** make input-ratings (runs/input_ratings.txt,
   extracted core): with pd high and a 28 GHz tone of +1.25 dBm at ff_cold, Q1's Vce reaches
   1.610 V, above vce_max, while Q2's Vce and both arrays' Vbe, the limits of the plan, hold
   up to +4.25 dBm. Cause: powered down, b1 is held at vss only through Rb1 (9.4 kohm), so the
   input reaches it through Cin and forward-biases Q1 on its positive peaks; the current
   pulses ring c1 through Lc1 above the supply. Not fixed: a switch on b1 strong enough to hold
   it would cost S11 (note 52). The rating holds Q1's Vce as well (+1.00 dBm at ff_cold,
   +3.50 dBm at 5 GHz), and the datasheet states it as the isolation the platform's T/R switch
   must give in transmit.

59. **A stopped run still writes complete-looking output.** A run that stops with 'timestep too
   small' goes on through its .control block and writes a wrdata file of full length. Fix
   (jonvel/ratings.py): the rating runner reads the log for the failure and the blocker's
   runner also checks that the run reached its stop time.

60. **The model's planted fault took CI past its aim.** The first whole .ci/run with the
   settings of note 56 took 2955 s on a clean clone, 2438 s of it in the faults of
   signoff/jonvel.toml, where the Rb2 slip's model runs went on for 25 minutes: their slopes
   miss at every level set, and each lower set runs with a reltol tighter by three times its
   step. Fix (jonvel/modelbench.py): a level set's coarse runs, which only check a fit, start
   once the fine runs' slopes fit, and the bench runs four ngspice at once instead of two.
   The fault's model then took 5.3 minutes at tt and 3.8 at ff_cold (python3 -m
   jonvel.modelbench by hand on the patched, extracted core), with the same verdict.

## Gain step (pin lg)

61. **The gain step's branch, off, detunes stage 1's tank.** With lna_gainstep added at c1 as
   x6 and lg low, `signoff sim signoff/jonvel.toml sp --corner tt --schematic` moved S21's peak
   from 25.6 to 23.5 GHz, its lowest in band from 19.53 to 17.72 dB, S11 from -13.29 to
   -6.75 dB (above the locked -8 dB), S22 from -13.67 to -10.60 dB and K from 1.41 to 1.30; the
   collector currents and every mismatch draw of x1-x5 stayed the same, and with x6 left out
   the figures were those of the core before it. Cause: the off switch's drain capacitance
   (about 35 fF) in series with Cdc (0.94 pF) is a shunt capacitor on c1, which Lc1 resonates.
   Fix: stage 1's tank is re-tuned with the branch in place and off (jonvel/gainstep.py, the
   architecture's sizing case); until then the locked rows are judged on a detuned interstage.

62. **The first drawing of the step switch loaded its own drain.** The first layout of
   lna_gainstep covered Msw's fingers with a Metal2-Metal5 drain plate (the source strips under
   it, the drain strips widened and cut up along their length) and set the switch just above
   the e1 pad's corner. The extracted core gave 7.20 fF between x6_gd and x6_gs and 0.70 fF
   between x6_gd and e1, on top of the switch's own off capacitance. Cause: drain metal over
   and beside every source strip, and Cdc's bottom plate 0.25 um from the e1 pad. Fix
   (layout/jonvel_core.py): the strips stay as the kit's PCell draws them, the drain strips
   rise to a Metal1-Metal5 bar beside the channel, and the block sits 2 um above the e1 pad,
   which gave 5.35 fF and 0.08 fF. A bar of 110 cuts a level instead of 60 took 0.24 ohm off
   the drain path and put 1.0 fF more on x6_gd, so the 60-cut bar stays.

63. **make em stopped on the drawn step switch with lg high.** The record refused the drawing
   with "x6_gd: its DC current has no way out": with the gate high, the fingers' drain readings
   summed to 0.14-3.8 nA into x6_gd, a net that only Cdc's plate and the switch reach. Cause:
   make em takes each finger's source current as its drain current reversed, and with the gate
   on the gate's leakage splits between both, so a reversed finger's reading lands on the wrong
   net. Fix (jonvel/em.py): a switch with a side on a net that nothing else reaches carries no
   DC. The same record gets lg's pin current from benches/op.sp (ilg_ma), since Rpl runs
   between two pads, where KCL alone leaves its current open.

64. **The step against the low-gain NF.** The branch's sizing case (runs/gainstep_sizing.txt,
   runs A-G, the extracted core before the branch with the branch added) put the off switch's
   capacitance back in band with Lc1 at (50, 0), 0.23 nH, and then searched the coils, the
   series capacitors, Rst and the branch by a pattern search against every sizing case. The
   step follows the node impedance at c1 over the corners and spans 2.8-3.0 dB of the 3 dB
   window, and NF with lg high grows as the branch's resistance falls: with a noiseless branch
   NF at tt fell from 6.51 to 5.60 dB (a run by hand with `noisy=0` on the branch, run B's c1),
   so the branch's own noise gives about 0.9 dB and stage 2 behind a stage-1 gain cut by the
   step gives the rest. Attempts: C (the search from 80 um, 25 ohm) 6.20 dB at ss_hot with a
   step of 7.59 dB; D (Le free) 6.23 dB at 8.04 dB; E (the high-gain intercept estimate held at
   ff_cold) 6.23 dB at 8.02 dB; F (Rst and Cdc free) 6.23 dB at 8.43 dB; G, the chosen point at
   18 ohm, 6.31 dB at 8.56 dB. Drawn and extracted, the drain's 16 fF of wiring lowered the
   step to 7.89-10.71 dB at 18 ohm; 15, 13.5, 14.3 and 14.6 ohm gave 8.79-11.70 dB at 13.5 ohm
   and 8.54-11.44 dB at 14.6 ohm (signoff sim of step on the extracted core), which is kept, with
   NF 6.74 dB at ss_hot and 6.11 dB at ss_cold. The step row is met; the NF row stays in
   signoff/pending with its best figures.
65. **S11 in low gain at ff_cold.** S11 rests at ff_cold on Q1's Cbc times stage 1's gain into
   c1, which the step cuts (the review's G2). Centred between the states, high gain reads
   -12.55 dB and low gain -8.97 dB at ff_cold on the extracted core; the sizing attempts C-G
   reached -9.1 to -9.5 dB there in low gain, trading against the high-gain S11 and the NF. The
   row stays in signoff/pending.
66. **The smaller interstage capacitor broke a TopMetal1 space to MIM.** Cc at 0.124 pF drawn
   square (9.04 um) moved its top plate 0.9 um down, under the c1 strap that lands on it, and
   DRC found the strap 0.36 um from the MIM (MIM.e, 0.60 um). Fix: Cc is drawn 8.21 um by
   9.95 um, the same capacitance with its top edge where the strap lands.

## The model's intercept and the transistor sweep

The figures in notes 67-71 come from `python3 -m jonvel.modelbench` and from scratch two-tone
decks of benches/twotone.sp and benches/twotone_c1.sp, run by hand into build/, unless a note
names a record. Notes 67-69 ran on the drawing before the gain step was sized (commit a37f91e).

67. **The model's IIP3 read 3.1 dB under the transistors at tt.** Run E gave -6.91 dBm at tt,
   the sweep's own levels about -3.8 dBm. Cause: the in-place fits took levels up to -20 dBm,
   where the fifth order steepens IM3 (stage 1's slope 3.13 at tt), so a straight-line fit
   places the intercept low, and they ran on steps that ngspice cut (note 51). Adding the two
   stages with their phases was then tried and read -1.83 dBm at tt, 1.9 dB high: stage 1's IM3
   at rfout (10.4 per EMF^3, at -93 degrees) and stage 2's (20.3, at +43 degrees) partly cancel,
   and the transistors do not. A deck holding c1 at the waveform of the in-place run found why.
   With the two tones alone stage 2 gave -84.22 dBV of lower IM3 at -33 dBm, with c1's IM3 added
   -87.16 dBV, and with c1's products at F2 - F1 and 2 F added as well -83.39 dBV, against
   -83.64 dBV in place. Stage 1's difference product on c1, 40 dB under the tones at 1 GHz,
   is mixed by stage 2 into IM3 about as strongly as stage 1's own IM3. Fix (jonvel/model.py,
   jonvel/modelbench.py, benches/twotone_c1.sp): the cascade adds four terms with their phases,
   stage 1's IM3 through stage 2 (T2 from the blocks' two-ports), stage 2's own, and stage 2's
   mixing of stage 1's F2 - F1 and 2 F products, which two more held runs with small tones at
   F2 - F1 and 2 F on c1 give. Every level sits 40-70 dB under the tones, both settings hold
   their step, and each product per drive is taken at zero power on a line through three
   levels 4 dB apart. On that drawing the model read -3.66, -1.46, -2.11 and -6.48 dBm at tt,
   ss_hot, ss_cold and ff_cold, against -3.67, -1.43, -2.07 and -6.46 dBm for the whole IP in
   the same runs; the two stages alone in phase read -4.91, -2.51, -3.44 and -7.39 dBm.

68. **The sweep gave no settled figure.** runs/ip3_sweep.txt before this work found no four
   levels at tt and an unsettled -6.66 dBm at ff_cold (note 51). Cause: it fitted the lowest
   levels, 76-95 dB under the tones, where the two settings differ by 0.09-0.25 dB, and steps
   were cut from -30 dBm up. Fix (jonvel/ip3sweep.py): the fit takes the levels where IM3 sits
   40-70 dB under the tones, four or more, with the settings' agreement (0.05 dB) judged there
   only, and takes each tone's gain and each IM3 side per EMF^3 at zero power on a line against
   the tone power, as the model does. In that window IM3 still rises at 3.02-3.17 dB/dB, and
   straight lines through the same levels read lower, so the record prints both. The
   tolerance is the largest of the figure's move between the windows, between the settings and
   at a finer step, and must stay under 0.1 dB. All four locked corners run, in the state that
   `make ip3-sweep LG=0|1` drives.

69. **The truncation-error control cut the steps at the upper levels.** At 0.0625 ps and reltol
   1e-7 ngspice cut 807 steps at -27 dBm and 5477 at -21 dBm (tt), and a tighter reltol cut more.
   Fix (benches/twotone.sp, benches/twotone_c1.sp, jonvel/twotone.py): trtol=1000 takes the
   control out of the way, so every run holds its maximum step and the step's own check is a run
   at half of it. Held, 0.125 ps at 1e-7 read within 0.03 dB of 0.03125 ps at 1e-8 from -39 to
   -21 dBm at rfout and c1 (tt), and 0.25 ps at 1e-7 within 0.07 dB, at a quarter of the time.
   The model runs its figures at 0.25 ps with a check at 0.125 ps and 1e-8; the sweep at 0.25 and
   0.125 ps with 0.0625 ps at its lowest fitted level.

70. **The low-gain interstage failed the passive noise check.** The interstage block with lg high
   read 0.019-0.023 dB under ngspice's own NF at 50 ohm, against a 0.01 dB limit (tt). Cause: the
   conducting switch's channel makes 0.75 % more noise than kT, so the block is not passive at
   one temperature. Fix (jonvel/model.py): a passive block's added noise is scaled by ngspice's
   NF at 50 ohm against the passive form's, which must stay within 2 % of kT's.

71. **The gain step is not drawn, so no extracted core holds it.** The core of main carries x6
   (lna_gainstep) and its lg port, which the layout script does not draw yet, so `signoff
   extract` stops on LVS. Until it does, the model and the sweep run on the drawing of the other
   five blocks extracted alone (the schematic core without x6) with the branch's devices added
   flat at c1 and the 4 fF on c1 and on the drain that jonvel/gainstep.py estimates for its
   wiring (build/m/hybrid_core.spice, named in runs/ip3_sweep.txt). On it the model read
   -5.36 dBm at tt in high gain and +0.22 dBm in low gain, against -5.37 and +0.25 dBm for the
   whole IP in the same runs, and S21 19.47 and 9.40 dB against 19.38 and 9.38 dB.

72. **The model's planted fault is caught.** With the fits of note 67, the Rb2 slip
   (tests/faults/rb2_decimal_slip.patch, drawn and extracted as in note 71) reads -13.66 dBm at
   ff_cold in high gain, against -13.69 dBm for the whole IP in the same runs, under the -10 dBm
   row, where note 42 had no settled figure. The starved stage 2's own intercept falls to
   -3.66 dBV on c1. The run took 5.5 CPU-minutes. At tt the same run gives no figure: stage 1's
   products leave their line by 0.049 of their value (limit 0.02), as the starved stage 2's
   input loads c1. Fix (signoff/pending): the fault is no longer a listed miss, since the
   ff_cold row catches it; the other corners are not run by hand yet.

73. **CI stopped on two planted faults.** The clean-clone CI of commit fb08c3b ended in SIGNOFF
   FAIL after 7019 s: the gain step's fault (tests/faults/gs_rsh_decimal_slip.patch) did not
   apply, its hunk written for Rsh at 9.64 um before the resize to 7.70 um (note 64), and the
   Rb2 slip's model run passed signoff's hour. Cause: the patch was not re-made with the resize,
   and the earlier model (note 60) tried lower level sets at a reltol tighter by three times
   their step on the starved stage 2, with no bound on a run's time. Fix: the hunk on the block
   file as it is (0.770 um for 7.70 um), caught by the step row at 12.87-15.23 dB (signoff's
   fault run, build/ft_short); the model of notes 67-72 merged, whose runs are a fixed count
   (three levels a stage, two moves at most, each run on a held step): the Rb2 slip took about
   3.5 minutes a corner (note 75).

74. **The model gave no figure at ss_hot and ss_cold on the drawn core.** With the levels 4 dB
   apart from -33 dBm, stage 1's IM3 sat 76.8 and 74.5 dB under the tones at the lowest level,
   over the 70 dB edge, so the set moved a whole step to -29, -25 and -21 dBm, where the
   products left their line by 0.029 and 0.049 of their value (limit 0.02): at -21 dBm the
   seventh order bends IM3. Cause: a ladder of whole 4 dB steps cannot place three levels
   between 70 dB under the tones and the bend. Fix (jonvel/modelbench.py, move_db): the levels
   3 dB apart, and a set outside the window moves by what its IM3 reads (two dB under the
   tones for each dB of level) to 1 dB inside the edge: ss_hot -29.1 to -23.1 dBm with a
   residual of 0.0083, ss_cold -30.2 to -24.2 dBm with 0.0068. Over the corners (signoff sim
   of model, build/sim_model4, the drawn, extracted core) the model reads -4.94, -3.05, -3.65
   and -7.16 dBm in high gain and +0.38, +1.28, +1.17 and -0.65 dBm in low gain at tt, ss_hot,
   ss_cold and ff_cold, within 0.03 and 0.04 dB of the whole IP in the same runs; the rise is
   4.33-6.52 dB and S21 agrees with the whole IP within 0.12 dB and 0.011 dB.

75. **Note 72 does not hold on the drawn core.** The Rb2 slip, drawn and extracted with the
   gain step (signoff sim of model on the patched copy at every locked corner), gives no figure
   at any corner: the starved stage 2 loads c1, so stage 1's IM3 bends 5.88, 6.30 and 4.42 dB
   over its levels at tt, ss_cold and ff_cold (limit 4), and at ss_hot the IIP3 moves 0.28 dB
   between the windows. signoff counts a run with no figure as no catch. Not fixed: the fault
   stays a listed miss (signoff/pending).

76. **The edge benches held a 1 ps step.** pd_edges (eight runs) and lg_edges (twelve) took
   12-13 minutes a run at tt, most of CI's spec time (2956 s). Cause: the step held at 1 ps for
   130 ns and 81 ns of a 28 GHz tone, and lg_edges with pd high held it too, though no tone is
   read there. Fix (benches/pd_edges.sp, benches/lg_edges.sp): the held step is a parameter,
   hold, at 2 ps, and with pd high lg_edges runs on the solver's own steps. At tt the 2 ps runs
   read as the 1 ps ones: wake-up 50 and 51 ns, turn-off 8.48 and 8.59 ns, lg's settling 8.5
   and 5.0 ns, the device voltages the same to five digits, the step in the transient 9.977 dB
   against 10.017 dB; with pd high the edge current read 20.26 uA either way. The clean-clone
   CI of commit 32dd3de then passed in 2529 s with spec at 1455 s (pd_edges 535-671 s a run),
   still over the 30-minute aim (signoff/pending, ci_time).

77. **lg's edges with pd high move 15-21 uA through the vcc pin (gs_off_icc).** With pd high,
   the largest 1 ns mean of the vcc pin's current through lg's edges reads 15.5-21.0 uA over the
   corners against the row's 1 uA (extracted core, gate RC 4 ns). Cause: the switch's gate
   charge reaches c1 through Cdc and returns through Lc1; the peak mean goes as that charge over
   the gate's RC. Attempts: the RC at 4 ns; Rlg at 60 kohm for 24 ns (schematic at tt, by hand
   in a copy), which read 3.72 uA against 17.69 uA at 4 ns on the same schematic, with the tone
   not settled 40 ns after lg falls. 1 uA would take about 90 ns, where the settling rows
   (at most 100 ns, about 2.5 RCs) fail. Not fixed: the next attempt is a clamp that holds the
   gate low while pd is high, so no charge moves, at the cost of lg's pin current through Rlg
   with lg and pd both high; it is not drawn yet, and the row stays in signoff/pending.

78. **The clamp on the switch's gate meets gs_off_icc.** Attempt three of note 77: xmcl, a kit
   NMOS 16 um / 0.13 um from lgg to vss with its gate on pdg, holds the switch's gate at vss
   while pd is high, so lg's edges move no charge through Cdc and Lc1. The clamp sits left of
   Rlg under the lg pad, its sources on a vss strap up the core's west edge to the decoupling's
   bus. What is left is the 7 mV that lg's 0.12 mA through Rlg lifts lgg across the clamp's on
   resistance, 0.4 fC on the switch at each edge: a first clamp of 10 um read 0.64 uA at tt on
   the schematic (by hand, in build/); 16 um reads 0.34-0.46 uA over the corners on the
   schematic, against 1 uA. The cost: with lg and pd both high the lg pin draws 0.12 mA through
   Rlg and the clamp, besides the pull-down's 23 uA; the vcc pin does not see it.
   The first drawing ran pdg in Metal4 west over stage 1's row, under c1's collector strap: the
   extraction put 8.95 fF from c1 to pdg, which moved the step at tt from 10.06 to 9.82 dB and
   its phase from 4.1 to 6.7 degrees (`signoff sim signoff/jonvel.toml step --corner tt`). Fix
   (layout/jonvel_core.py): pdg climbs between the stages, runs west above the gain step under
   the decoupling, and comes down over the clamp's vss strap; c1 to pdg is 0.30 fF, and at tt
   the step reads 10.05 dB, its phase 4.2 degrees and S21 17.52 dB, against 17.54 dB on the
   drawing before the clamp. On that drawing, extracted, gs_off_icc reads 0.45, 0.43, 0.39 and
   0.52 uA at tt, ss_hot, ss_cold and ff_cold (`signoff sim signoff/jonvel.toml lg_edges --at
   off=1`, build/clamp_x), and the settling rows 7.0-11.5 ns and 5.0-5.5 ns (lg_edges with pd
   low on the first drawing, build/clamp_x0). jonvel_core stays at SIGNOFF PASS.

79. **The padded view loses 0.61-0.68 dB of S21 against the bare IP (pad_s21_delta).** With
   Lp1 at (60,1) and Lp2 at (65,1), the padded view's S21 sits 0.607-0.677 dB under the bare
   IP's in high gain and 0.479-0.553 dB in low gain over the corners, against the row's 0.5 dB
   (`signoff sim signoff/jonvel.toml pad_sp --at lg=0`, build/pad_sp_lg0, and lg=1,
   build/pad_sp_lg1). Cause: the shunt coils' own loss. At Q 14-15 each coil is about 1 kohm
   across 50 ohm, about 0.2 dB a port; with both coils lossless (ideal 0.384 nH and 0.452 nH,
   by hand in a copy at tt) the difference fell from 0.67 dB to 0.23 dB, the diodes' and the
   residual mismatch's share. Attempts: Lp1 over nine front points of 0.30-0.47 nH with Lp2 at
   (60,1) gave 0.64 dB at best at the worst corner, (62,0), and 1.02 dB at (55,1); Lp2 over
   eight points of 0.31-0.54 nH with Lp1 at (61,1) gave 0.67 dB at best, (65,1). A third
   attempt left part of the capacitance to the matches, a larger coil at each port for less
   loss: Lp1 and Lp2 both at (68,0), 0.54 nH at Q 15, read 0.595-0.711 dB in high gain and
   0.482-0.694 dB in low gain (`signoff sim signoff/jonvel.toml pad_sp --at lg=0`, then lg=1,
   in a copy). By hand: a shunt of Q 15 that tunes 86 fF is about 990 ohm, 0.21 dB at a 50 ohm
   port, and tuning less of it trades that loss for mismatch (0.20 dB at 1.2 times the coil,
   0.26 dB at twice); with the diodes' 0.07 dB a port the pair of ports costs about 0.55 dB
   even between ideal 50 ohm ports. Not fixed: no point of the front, Q at most 15, holds
   0.5 dB; the best is the chosen pair, 0.607-0.677 dB in high gain and 0.479-0.553 dB in low
   gain; the NF difference stays at 0.27-0.40 dB.

80. **Behind the pad the low-gain matches miss where the bare IP holds them.** In low gain the
   padded view's S11 reads -9.51 dB at tt (bare -10.61 dB) and its S22 -9.72 dB at ff_cold
   (bare -10.06 dB), against -10 dB (build/pad_sp_lg1); S11 at ff_cold, -8.28 dB, follows the
   bare IP's own miss there (note 65). Cause: the pad's tank is not quite transparent, and
   the low-gain matches hold less margin than the high-gain ones (high gain: S11 -13.55 dB
   and S22 -15.90 dB at worst). A smaller Lp1 helps low gain at the cost of high gain:
   (55,1), 0.30 nH, gave -10.15 dB at tt in low gain, but -10.12 dB at ff_cold in high gain
   and 1.02 dB of S21 difference; for Lp2, 0.54 nH (68,1) gave -9.80 dB at ff_cold; both coils
   at (68,0), 0.54 nH (note 79's third attempt), gave S11 -7.27 dB and S22 -9.85 dB at ff_cold
   in low gain. Not fixed: the matches' centring between the gain states (note 65) is where the
   margin must come from. Notes 79 and 80 ran on the drawing whose pdg route passed over stage
   1 (note 78). On the drawing with the route above the gain step the chosen coils read within
   0.02 dB of those figures in S21's difference and 0.05 dB in the low-gain matches: S21
   0.621-0.697 dB under the bare IP's in high gain and 0.477-0.551 dB in low gain, low-gain S11
   -9.56 dB at tt and -8.33 dB at ff_cold, S22 -9.74 dB at ff_cold; high-gain S11 at ff_cold
   moved from -13.55 to -12.00 dB, still met (datasheet run P, build/pad_r).

81. **The sweep refused a whole window for one level's cut steps.** make ip3-sweep in both
   states on the drawing before the clamp (commit c3f884e) gave a settled IIP3 at ss_cold in high
   gain only. Cause: at the window's upper end one level had its steps cut by ngspice past the
   0.1 % of its grid that a level may hold (92 steps at -27 dBm at tt, 137 at -24 dBm at ss_hot,
   87 at -30 dBm at ff_cold, 159-170 at -21 dBm in low gain), and the fit refused every level of
   the window for it. Fix (jonvel/ip3sweep.py): the fit takes the longest run of neighbouring
   levels, four or more, in the window where IM3 sits 40-70 dB under the tones, each passing its
   checks; a level left out is named in the record, and the checks on the figure (the two
   windows, the two settings, the finer step at the lowest level, 0.1 dB) are unchanged. On the
   drawing with the clamp (commit 71d8392, runs/ip3_sweep.txt and runs/ip3_sweep_lg.txt) every
   corner settles within 0.01 dB in both states: high gain -4.92, -3.05, -3.65 and -7.15 dBm at
   tt, ss_hot, ss_cold and ff_cold, low gain +0.41, +1.30, +1.19 and -0.62 dBm; the model reads
   -4.93, -3.04, -3.64, -7.15 and +0.39, +1.28, +1.18, -0.64 dBm in the same records, within
   0.03 dB. The low-gain P1dB (-9.98, -10.87, -10.45 and -7.98 dBm) is not settled: the gain
   still moves 0.023-0.032 dB between the two windows after the 10 ns settle, against 0.02 dB.

82. **The padded view's ESD diodes read their junctions' charging current.** The first deck
   of the padded view's input rating (`make input-ratings PAD=1`) read each ESD diode's current
   as ngspice's `@d[id]`: at 0 dBm with `pd` high at ff_cold, 1.09 mA in diodevdd_2kv and 1.78
   mA in diodevss_2kv at rfin, with the pad at +0.27/-0.30 V, far from either diode's turn-on.
   Cause: ngspice's diode `id` holds the junction's capacitance current (`capcur`) beside the
   conduction; 0.3 V at 28 GHz drives about 1.6 mA through 30 fF. Fix: benches/input_rating.sp
   measures `id` less `capcur`, the conduction alone (tests/cases/esd_capcur.sp: 1.6 mA of
   `id`, no conduction). With it the diodes conduct at most 0.0002 uA at any rating level (the
   pad at +0.42/-0.46 V at the pd-high rating, 3.75 dBm) and 3.87 uA at 8 dBm, the ladder's top
   run (runs/input_ratings_pad.txt). The kit states no current rating for the cells
   (sg13g2_esd.lib holds their models alone), so the figure is reported, unrated.

83. **CI stopped on the Lc2 slip's patch.** The clean-clone CI of commit 1f30a59 ended in SIGNOFF
   FAIL on faults: tests/faults/lc2_index_slip.patch did not apply. Cause: the padded view's Lp1
   and Lp2 lines, added to ip/coil_choice.txt after Lc2's, changed the hunk's trailing context.
   Fix: the hunk re-made on the file as it stands; on a patched copy `signoff sim
   signoff/jonvel.toml sp` reads S21 5.92-9.46 dB over the corners against 12 dB, caught. The
   same CI took 1087 s in all, spec 578 s and faults 354 s, on an otherwise idle machine; the
   CI of commit 0e505f0 with the patch re-made passed in 1029 s (spec 568 s, faults 315 s),
   within the 30-minute aim that the run of commit 32dd3de (2529 s, note 76) had missed; why
   it ran faster was not traced (pd_edges took about 230 s a run at tt here by hand, against
   535-671 s in that CI). pd_edges with a 4 ps held step read the same figures as at 2 ps at tt in 189 s
   against 227 s, too little to take, so the bench keeps 2 ps.

84. **make deliverables and the mismatch record stopped or fell short on the padded view.** Three
   failures met while adding the view's deliverables and the 300-sample record in both states.
   First, `make deliverables` stopped on signoff sim's exit status 1. Cause: the padded view's
   rows that miss (pad_s21_delta, the low-gain matches) make signoff sim exit 1, though every
   run gave its figures. Fix (jonvel/corner_runs.py): with misses_ok, which deliver sets, an exit
   status of 1 stands when every printed row was measured (met or missed); a run with no figure
   still stops it. Second, the delivered view did not simulate ('unknown subckt
   diodevdd_2kv'). Cause: the project's own kit header (jonvel/spice.py) loaded the HBT, resistor,
   capacitor and MOS sections but not the diodes'. Fix: it loads cornerDIO.lib at the corner's
   process, as signoff's header does; the bare IP holds no diode, so its figures do not move.
   Third, the first runs/mismatch_states.txt named no extreme sample for the stages' currents.
   Cause: jonvel.mismatch read the post's output alone, and the currents are the deck's own
   prints. Fix: it reads run.log's prints too, and the record was made again.

85. **The datasheet's ground margin was of an earlier drawing, and the power-up state of the
   gain step was unstated.** The README and datasheet sections 3 and 9 gave K above 1 with up to
   149.4 pH between vssi and vss, and section 9's K table gave K 1.784 at tt. Cause:
   runs/ground_sweep.txt was made before the gain step's re-tune moved Lb, Le, Lc1 and Lc2, and
   was not made again, and sign-off runs K at the stated 20 pH alone. Fix: `make ground-sweep`
   on this drawing gives 83.8, 96.2, 85.6 and 78.7 pH at tt, ss_hot, ss_cold and ff_cold, with
   K at 20 pH equal to the clean-clone CI of commit 0e505f0 (1.678 at tt). Section 9 takes that
   run's K and |Delta| and `python3 -m jonvel.plots stability` for the frequencies, mu and the
   plot, and section 3 says that the grounds must be joined through less than 78.7 pH. Second,
   with lg low the switch's drain has no DC path, so a supply ramp charges it through Cdc and
   it holds that charge, while the benches behind the datasheet's figures start from the DC
   operating point with the node at vss. Fix: sections 3 and 16 state it, and that the figures
   hold after lg has first been driven high.
