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
   Vt / (Vt + 58 mV); mm_icc reads 3.1 % (signoff run, 20 samples) and 3.2 % over 300 samples
   (make mismatch300, runs/mismatch300.txt), under 5 %.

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
