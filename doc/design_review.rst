===========================
Jonvel: design review table
===========================

.. sectnum::
   :suffix: .

The amplifier was reviewed five times: the architecture plan by reading, before any circuit
existed (ids O, B and L), the plan's test cases by the shortest run that would show each
(cases 1-3), the first circuit with the changed plan (ids R1-R10 and D), the signed-off IP
with the plan for its pins and power-down (ids R11-R14 and P), and the IP with power-down with
the plan for its gain step (ids R15-R18 and G). Every finding is listed
below with the case that fails, its severity, the fix or the reason for none, and the test or run
that covers it. Where two ids name one finding they share a row.

Severity is graded as follows.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - severity
     - meaning
   * - high
     - a locked row or a device limit fails, or a failure can pass every row unseen
   * - medium
     - a figure is wrong or a margin is gone at some corner or condition, with the rows still met
   * - low
     - a record, log or document matter; no figure moves

Runs named as ``make TARGET`` write their record to ``runs/``. "signoff" means the locked rows
of ``signoff/jonvel.toml`` at the corners they name, as ``signoff run`` judges them, on the drawn
core extracted between the coil models; ``signoff/jonvel_core.toml`` holds the core's DRC, LVS
and core_s21. Rows that name the cascade model are closed by its command bench ``model`` in
``signoff/jonvel.toml`` and by ``make ip3-sweep``.


Review of the architecture plan
===============================

The first table holds the findings of the plan's review.

.. list-table::
   :header-rows: 1
   :widths: 8 28 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - O1
     - The stage subcircuits had no emitter pin, so Le and Le2 had nothing to drive: an emitter
       tied to ground gives S11 of -3.5 to -7 dB, an open one leaves Q1 without a DC path.
     - high
     - Emitter pins on both stages (``lna_stage1 in e1 c1 vb1 vss``,
       ``lna_stage2 c1 e2 c2 vb2 vss``), Le and Le2 between them and the return pins.
     - signoff sp at every corner: s11_max_db; ic1_ma printed by the sp and noise benches.
       Closed.
   * - O2
     - The series coil Lb had one node and grounded Q1's base at DC, so the mirror collapsed.
     - high
     - Lb in series at the IP input, ahead of Cin (ip/jonvel.sp).
     - signoff tran: ic1_ma at its design value. Closed.
   * - O3
     - A shunt coil from rfout to vcc put 1.2 V on a port called DC-blocked and about 24 mA into
       the load.
     - high
     - No such coil; Cout (ip/lna_outmatch.sp) blocks DC and Lc2 with Cout is the L-match.
     - signoff tran: rfout_dc_mv and pdc_mw. Closed.
   * - B1
     - The S21 chain summed below its budget, and the corner, extraction and mismatch allowances
       put the extracted band minimum near 10.5-11 dB at ss_hot.
     - high
     - Allowances listed apart. The search holds S21 over the band at 17 dB or more at tt,
       because 18 dB left no point with the IP3 margin (design notes, note 4).
     - signoff sp at every corner: s21_min_db, on the extracted core. Closed.
   * - B2
     - The IIP3 margin was taken at tt, and ff_cold has 1.5-2 dB more gain ahead of stage 2,
       so IIP3 falls to -10.1 to -11 dBm.
     - high
     - Stage 2 sized for its own IIP3 (5.3 mA, lossy Le2); an estimate of -7.6 dBm at ff_cold
       from one two-tone transient (design notes, note 4).
     - The model's iip3 row at every corner (signoff): -6.51, -4.53, -6.56 and -7.30 dBm at tt,
       ss_hot, ss_cold and ff_cold, ff_cold the worst; ``make ip3-sweep`` (runs/ip3_sweep.txt)
       on the transistors: -5.86 dBm at tt and -8.51 dBm at ff_cold (fitted over levels where
       IM3 bends, the lower figure; design notes, note 43). Closed.
   * - L5, O4
     - a3 was taken from a block alone at one amplitude: stage 1 into 50 ohm has 2-6 times
       less a1, so IIP3 reads 4-7 dB optimistic, and IM3 sits on numerical noise.
     - high
     - a1 and a3 in place (real source, next stage as load), whole-cycle two-tone runs at three
       or more levels, slope 3 +- 0.3 dB/dB or rejected, node voltages only (jonvel/ip3.py).
     - tests/test_ip3.py: a cubic's known intercept, a cascade by hand, a slope-2 set rejected;
       tests/test_model.py: a swapped stage order moves the IIP3. The model's in-place runs
       (jonvel/modelbench.py): stage 1 driven from the 50 ohm source through Lb with stage 2 as
       its load, stage 2 driven on c1 with the output match and 50 ohm as its load, four and
       three levels, slopes printed and checked at every corner (signoff). Closed.
   * - O5
     - The model's S21 as a product of available gains reads 0.46 dB high at S22 = -10 dB, and
       two ``.noise`` runs cannot give NFmin, Rn and Y_opt.
     - medium
     - S21 from the cascade of block S-parameters (scikit-rf); noise parameters from ``.sp``
       with donoise, referred to 290 K (jonvel/noise.py, see R7).
     - The model's s21_err_db at every corner (signoff): 0.10, 0.04, 0.05 and 0.19 dB; the
       Friis noise figure against the whole IP's in the same run within 0.01 dB at every
       corner; tests/test_model.py: two two-ports cascade to their product, the Friis sum and a
       3 dB pad ahead of a known amplifier. Closed.
   * - L1, B4
     - Emitter-count mirrors average no mismatch: the kit draws a 10 % area sigma on each
       instance, so the current spread reads 9-11 % against the 5 % row.
     - high
     - Separate unit instances everywhere (eight a stage, two in the reference) and
       base-current degeneration on both sides of the mirror (design notes, note 2).
     - signoff tran and sp with 20 mismatch samples at tt: mm_icc and mm_s21;
       ``make mismatch300`` (runs/mismatch300.txt, extracted core: 0.034 over 300 samples).
       Closed.
   * - B3
     - The reference branches were budgeted at 0.5 mA, but an emitter ratio of at most ten
       needs 1.0-2.3 mA, which takes the power to 12-15 mW.
     - medium
     - One shared reference of 1.0 mA for both stages.
     - signoff tran at tt: pdc_mw. Closed.
   * - L2
     - Stability judged with flat coil loss and an ideal supply: K at 1-10 GHz optimistic, and
       the Lc2-vcc-Lc1 loop hidden.
     - high
     - Coils as pi models with Rdc and a skin branch (ip/coil.sp); every bench feeds vcc
       through 1 nH and 0.5 ohm; the tran bench prints the idle output rms.
     - signoff sp at every corner: k_min; signoff tran: idle_rms. Closed.
   * - L3
     - The locked corners pair R and HBT in the same direction, so a shunt-R stabiliser is
       never seen at its least damped (high R, fast HBT).
     - medium
     - A series base resistor in stage 2, least damped at low R with the fast HBT (ff_cold);
       the crossings of passives against transistors are run.
     - ``make crossings`` (runs/crossings.txt). Closed.
   * - L4
     - Power-up and operating-point failures: a ramp from 0 V stalls the HBT self-heating, a
       failed ``.op`` silently becomes a transient one, and idle current read before the
       decoupling charges reads low.
     - medium
     - Gear with reltol 1e-4; icc as a window mean after 60 ns, with its drift; sp and noise
       print ic1_ma and ic2_ma from their own operating point; iref's compliance in the
       datasheet.
     - signoff tran at every corner, ss_cold and ff_cold among them: icc_drift_pct. Closed;
       the datasheet entry is to come.
   * - B5
     - A guard band of +-1 GHz is 3.6 %, while ss_hot moves every capacitance up by about 6 %.
     - medium
     - S11 and S22 at -10 dB over 25.0-31.4 GHz in the search; each match's loaded Q at most
       1.5. The point re-tuned on the extracted core keeps -10 dB in band at tt but not the
       guard band at ff_cold, where the input match is Miller-limited (design notes, note 27).
     - signoff sp at every corner: s11_max_db, s22_max_db (-8 dB rows). The locked rows are
       closed; the plan's guard band is not met at ff_cold.


Test cases of the plan
======================

The second table holds the cases found by reading the plan's tests, each checked by the
shortest run that would show it.

.. list-table::
   :header-rows: 1
   :widths: 8 28 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - case 1
     - An amplifier that oscillates on its own could pass every row: no locked row limits the
       idle output, and gear at 20 ps steps read the tone's gain 0.5 dB low (design notes,
       note 5), so it could damp a growing oscillation.
     - high
     - The project's idle_rms row: output rms after a 1 mV, 10 ps kick, with the step held at
       1 ps from 69 ns on by breakpoints (benches/tran.sp).
     - signoff tran at every corner: idle_rms. Closed.
   * - case 2
     - Emitter strap inductance was in no netlist. On the first circuit at tt, S21 over the band
       read 18.03 dB and K 1.10 without it, 17.02 dB and K 1.79 with 15 pH a strap.
     - high
     - ip/straps.sp puts each strap's series L and R between its emitter bus and its coil and
       stays after extraction (15 pH and 0.1 ohm estimated in the first circuit, now generated
       from the drawing); Le and Le2 were tuned with the straps in place.
     - ip/straps.sp is generated from the drawn straps (11.4 pH each). The planted fault
       tests/faults/straps_dropped.patch was caught by the K row on the first circuit; the
       re-tuned point keeps K above 1.6 without the straps, and the model's IIP3 at ff_cold
       moves only from -7.30 to -7.39 dBm, so it is a listed miss (``signoff/pending``,
       design notes, notes 30 and 42).
   * - case 3
     - After layout the model would be fed by bare schematic blocks and lose the extraction's
       share of S21.
     - medium
     - The model's block data keep the extracted parasitics of the whole core (see D2).
     - The model's model_s21 row at every corner (signoff), 0.19 dB at worst, with the block
       runs split from signoff's extracted core. Closed.


Review of the first circuit
===========================

The third table holds the findings of the review of the first circuit and of the changed plan.

.. list-table::
   :header-rows: 1
   :widths: 8 28 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - No bench could model ground impedance: ngspice ties a node named ``gnd`` to node 0
       inside every subcircuit, so 20 pH added in a bench changed no figure.
     - high
     - Every subcircuit's ground port is ``vss``; the benches join the source's ground
       (``gin``) and the load's (``0``) by ``lgnd`` (20 pH).
     - The benches' lgnd; ``make ground-sweep`` (runs/ground_sweep.txt), whose K moves with
       the inductance. Closed.
   * - R2, D1
     - Stability rested on an ideal ground. With one ground pin the load current returned
       through the common inductance, which sits in stage 1's emitter loop: at ff_cold K was
       0.33 at 10 pH and -0.27 at 20 pH.
     - high
     - Two return pins (``jonvel rfin rfout vcc iref vssi vss``): Le returns to vssi beside
       rfin, the rest to vss beside rfout; every bench states lgnd = 20 pH.
     - signoff sp at every corner with lgnd: k_min; ``make ground-sweep``
       (runs/ground_sweep.txt), the largest inductance with K above 1 at each corner. Closed.
   * - R3, D3
     - The K margin was smaller than the drawn base-collector coupling: 1 fF across each of Q1
       and Q2 took K at ff_cold from 1.24 to 1.04 (2 fF: 0.87); the kit's npn13G2 cell adds
       about 0.25 fF per ten-unit row.
     - high
     - K of 1.2 or more at every corner with 1 fF added on each array, as a schematic case;
       base and collector buses apart with the emitter bus between them.
     - ``make k-margin`` (runs/k_margin.txt), schematic and extracted; signoff sp at every
       corner on the extracted core: k_min. Closed.
   * - R4
     - Gain peaked 8 GHz below the band (20.8 dB at 20.1 GHz at tt), so the band minimum sat
       on the skirt at 29.5 GHz and extraction would move it further down.
     - medium
     - Re-tuned by hand on the extracted core (the search found no point with the peak in band
       and the guard-band match): eight-unit arrays, Cc 0.20 pF, new coils (design notes,
       notes 27-29).
     - ``make front-corners`` (runs/front_corners.txt) and ``make crossings``
       (runs/crossings.txt) print the peak frequency and slope of the extracted core. Reopened
       by the re-tune of the fourth review (R12): the peak is at 22.8-24.3 GHz and S21 falls by
       2.0-2.1 dB across the band (``make band``, runs/band.txt), traded for both matches at
       -10 dB at every corner and the noise; three recorded attempts to centre it are in the
       design notes, note 49. Open: the plan's in-band peak is not met.
   * - R5
     - Q2 passed the kit's vce_max of 1.6 V with a strong input: a -20 dBm tone at ff_cold gave
       1.647 V in steady state and 1.731 V on the first cycle.
     - high
     - The datasheet states the largest safe input level, found at every corner with the
       tone's first cycles included.
     - ``make overdrive`` (benches/overdrive.sp, runs/overdrive.txt): -20.75 dBm at ff_cold on
       the extracted core. Closed by the rating.
   * - R6
     - A fast supply ramp kicks Q2's base: with a 1 ns ramp it rises to about 1.0-1.05 V for
       about 1 ns and each Q2 unit carries about twice ikf, at every corner and with iref late.
       Cause: c1 follows vcc through Lc1, and Cc lifts Q2's base with it, because b2a reaches a
       stiff potential only through Rb2 (5 kohm, about 5 ns with Cc) and vb2 is still held low
       by cv2, charged through Rf2 from iref.
     - high
     - The re-tuned stage 2 (Cc 0.20 pF, Rb2 3.5 kohm) lets b2a follow c1; the datasheet
       states the fastest supply ramp rated (design notes, note 22).
     - ``make supply-ramp`` (benches/supply_ramp.sp, runs/supply_ramp.txt): each unit's
       current against ikf and Q2's Vbe against vbe_max; with a 1 ns ramp 0.74 mA and
       0.897 V at worst on the extracted core. Closed.
   * - R7
     - ``.sp`` noise parameters are referred to the circuit temperature: a 3 dB pad reads
       3.000 dB at 27 and 70 C, where 3.075 and 3.380 dB are right for a 290 K source.
     - medium
     - F290 = 1 + (F - 1) T / 290 for NF and NFmin, Rn scaled by T / 290 (jonvel/noise.py,
       read_sp_noise); design notes, note 21.
     - tests/test_noise.py: the pad through ``.sp`` at 27 and 70 C (tests/cases/pad_sp.sp), the
       typed-in figures, garbled inputs refused; tests/test_model.py: the model reads the pad's
       block run at 343 K (tests/cases/pad_block.sp) as 3.380 dB. Closed.
   * - R8
     - The ss_hot operating point needs dynamic gmin stepping, with "temperature limiting
       function received NaN" and vmax warnings from the rppd and rsil models.
     - low
     - None in the IP. The kit's npn13G2 self-heating gives the NaN at 70 C even alone between
       ideal sources, and the vmax warnings flag only iterates above 9.9e9 V of that failed
       first solve; the operating point found agrees with the transient's.
     - design notes, note 20. Closed by the note.
   * - R9
     - The review table was not where the specification names it and had no severity; files
       lacked the ruled banner, opened with summaries and carried paragraph comments.
     - low
     - This table; a style pass over the Python and the decks.
     - This document. Closed.
   * - R10
     - The input IP3 depends on the tone spacing and the solver's tolerance: at ff_cold 2.7 to
       3.6 dB lower with tones 1 GHz apart than 100 MHz apart, and up to 0.8 dB from the step
       at tt.
     - medium
     - The model and ``make ip3-sweep`` state their spacing, use 1 GHz, take the worse IM3
       side and show the figure settled against step and tolerance.
     - The model's iip3 at every corner (signoff): tones 27.5 and 28.5 GHz, the worse IM3 side,
       the figure within 0.2 dB between two 2 ns windows and within 0.5 dB between 0.25 ps at
       reltol 1e-6 and 0.125 ps at 1e-7 (at most 0.24 dB apart, ss_hot); the sweep's record,
       runs/ip3_sweep.txt. Closed.
   * - D2
     - A model fed by separately extracted cells hides the children's layouts and leaves out
       the joins, pads and common ground of the top cell.
     - medium
     - The core stays one drawn cell; the model's block runs keep the extracted parasitics of
       the whole core and are compared with the whole IP in the same bench conditions.
     - The model's bench prints its source (signoff's extracted core, split into the five blocks
       by jonvel/blocks.py, 0.55 fF between blocks grounded) and compares with the whole IP in
       the same run and bench conditions: model_s21 at every corner (signoff), 0.19 dB at
       worst. Closed.


Review of the signed-off IP
===========================

The fourth table holds the findings of the review of the signed-off IP and of the plan for its
pins and power-down. R13 and P3 belong to the power-down mode, which is built; P1 belongs to the
padded view, which is later work and stays open.

.. list-table::
   :header-rows: 1
   :widths: 8 28 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R11
     - Each stage's collector current left its row at one end through two TopVia1 cuts and a
       1.6 um Metal3 bus: Q2 at 2.0 times the TopVia1 limit and 1.56 times the bus's at ss_hot,
       Q1 at 1.3 times at its landing. DRC and LVS do not check current.
     - high
     - A TopMetal1 strap over each collector bus, landed at every unit (four TopVia1 each) and
       fed from a pad over the row's middle; 3 um emitter stacks; Metal3-Metal5 base buses
       (design notes, note 45).
     - ``make em`` (jonvel/em.py, runs/em.txt): every bus and via cluster of the drawn core
       against the kit's LEF limits at every locked corner, currents from the extracted IP's
       operating point; worst 0.37, also with the high-end resistances; tests/test_em.py. Closed.
   * - R12
     - The input match held no pad: at ff_cold 40 fF at rfin took S11 to -7.52 dB, and 50 fF at
       rfout took S22 to -7.93 dB; the datasheet said nothing of pads or ESD.
     - high
     - Both matches re-centred with the wiring of P2 in the netlist: coils of higher Q, Rst and
       Cc re-tuned on the extracted core, so that S11 and S22 are at -10 dB or better over the
       band at every corner (design notes, note 49). The datasheet states the capacitance each
       port holds and that the ports carry no ESD.
     - ``make band`` (runs/band.txt) at every corner; ``make pad-sweep`` (runs/pad_sweep.txt),
       0-120 fF at each port; ``make k-margin`` (runs/k_margin.txt). Closed for the bare IP;
       the padded view is P1.
   * - R13
     - The rated input (-20.75 dBm at ff_cold, Q2 at vce_max) lies 9 dB under the input
       compression point, and the IP cannot be switched off while its radio transmits.
     - high
     - A power-down input, pd, whose switches take iref, vb1 and vb2 to vss and shunt Q2's
       input (design notes, note 52); ratings on and off against the kit's vce_max and vbe_max,
       Q1's Vce added because it binds first with pd high (note 58); a blocker recovery time.
     - signoff rows pd_icc, pd_power, pd_iref, pd_s21, pd_wake (41-47.5 ns), pd_turnoff and
       the device voltages through both edges and a supply ramp, at every corner;
       ``make input-ratings`` (runs/input_ratings.txt): on -23.75 dBm at 28 GHz and -11.75 dBm
       at 5 GHz (Q2's Vce), pd high +1.00 and +3.50 dBm (Q1's Vce), every run completed, the
       blocker's gain back within 0.5 dB in 2.5 ns or less; the datasheet's sections 5 and 15
       state the T/R isolation the platform needs. Closed.
   * - R14
     - A real iref source loses current at the slow corners: a kit PMOS 1:1 mirror on the same
       supply gave 0.86 and 0.84 mA at ss_cold and ss_hot, both stages' currents 14-15 % low.
     - medium
     - The datasheet states the current error with such a source and its cost in gain.
     - ``make iref-source`` (benches/iref_source.sp, runs/iref_source.txt), beside the ideal
       source at every corner. Closed.
   * - P1
     - A pad with the kit's 2 kV diode pair (about 86 fF at each port) breaks both matches.
     - high
     - The padded view, ``jonvel_pad`` (ip/jonvel_pad.sp): at each RF port the kit's diode
       pair, a 30.7 fF pad and a shunt coil from the front (Lp1 0.38 nH, Lp2 0.47 nH).
     - Its rows in signoff/jonvel.toml at every corner in both states (datasheet run P, section
       17): high gain S21 14.82 dB or more, NF 3.21 dB or less, S11 and S22 -12.01 dB or less;
       S21 0.62-0.70 dB under the bare IP's against 0.5 dB after three attempts (note 79), and
       the low-gain matches miss at tt and ff_cold (note 80); both in signoff/pending. Open.
   * - P2
     - Capacitance-only extraction leaves the cuts and squares of every emitter, collector and
       base path out of every figure: 1.19 ohm more in each emitter took S11 at ff_cold to
       -7.99 dB.
     - high
     - The layout script counts each path's cuts and squares and writes their resistance, with
       the emitter straps' inductance, into ip/straps.sp, which every bench runs (design notes,
       notes 46 and 48).
     - The locked rows in signoff with the wiring in; ``make wiring`` (runs/wiring.txt): none,
       typical and high-end values at every corner; ``make em`` compares the count with its
       field solve (within 30 %). Closed.
   * - P3
     - The power-down current rows contradicted the reference current's path: with iref taken
       to vss in power-down the supply still draws 1 mA.
     - medium
     - The pin current is read at the vcc pin (the current through the platform's supply
       inductor) and the power with iref counted is a row of its own; the datasheet says that the
       platform turns iref off to reach microamps (section 15).
     - signoff rows pd_icc (0.20-1.73 nA), pd_power (1.15-1.25 mW) and pd_iref (0.056-0.077 V)
       at every corner, benches/pd_off.sp, and pd_turnoff (8.0-9.0 ns to 1 % of the vcc pin's
       on current), benches/pd_edges.sp; datasheet runs F and G. Closed.


Review of the gain step's plan
==============================

The fifth table holds the findings of the review of the IP with power-down and of the plan for
its gain step (ids R15-R18 and G1-G5). Runs M (the model at the four locked corners,
build/sim_model4) and H-J (the drawn, extracted core) are those of the datasheet's sections 8
and 16.

.. list-table::
   :header-rows: 1
   :widths: 8 28 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R15
     - The model's IIP3 lay 1.3-3.4 dB under the transistors' at tt and ff_cold, with no
       transistor figure at the slow corners; its in-place fits ran on unheld steps.
     - high
     - In-place fits on held steps, 40-70 dB under the tones; the two stages' IM3 and stage 2's
       mixing of stage 1's second-order products added with their phases (design notes, notes
       67-70 and 74).
     - Run M: the model within 0.04 dB of the whole IP in the same runs at every corner in both
       states. ``make ip3-sweep`` and ``make ip3-sweep LG=1`` on the drawing with the clamp
       (runs/ip3_sweep.txt, runs/ip3_sweep_lg.txt): the model within 0.03 dB of the transistor
       sweep at every locked corner in both states (note 81). Closed.
   * - R16
     - The transistor sweep gave no settled figure on the shipped point.
     - medium
     - The fit where IM3 sits 40-70 dB under the tones, with the settings' agreement judged
       there and the tolerance stated from the runs (note 68).
     - ``make ip3-sweep`` at every locked corner, LG=0 and 1: a settled figure, within 0.01 dB,
       at every corner in both states, a level with cut steps left out of its window (note 81);
       the low-gain P1dB is not settled (signoff/pending, lg_p1db). Closed for the IIP3.
   * - R17
     - The gain tilts across the band, S21 peaking below it.
     - medium
     - The gain step's re-tune aimed the interstage at its centre in band.
     - Runs H-J and ``make band`` in both states on the drawing with the clamp (runs/band.txt,
       doc/gain_step_corners.png): the peak stays at 22.2-23.4 GHz and the slope 2.39-2.52 dB;
       the tilt is stated (datasheet, section 16). Open, stated.
   * - R18
     - The ngspice runner and the search imported each other.
     - low
     - The kit header, paths, corners and spiceinit moved into jonvel/spice.py.
     - tests/test_imports.py: the import graph has no circle. Closed.
   * - G1
     - The switch's off capacitance detunes stage 1's tank, and a resistor on its node side
       makes it lossy.
     - high
     - Cdc, then the switch's drain, then Rsh to vss; the tank re-tuned with the branch in a
       case before drawing (jonvel/gainstep.py, runs/gainstep_sizing.txt; notes 61 and 64).
     - signoff's high-gain rows on the drawn core with the switch off; S21 lowest in band
       15.43-19.38 dB against 15.04-18.83 dB before (runs H-J). Closed.
   * - G2
     - Both matches move with the mode.
     - high
     - Both matches centred between the states, with low-gain S11 and S22 at ff_cold as sizing
       cases (runs/gainstep_sizing.txt).
     - Rows gs_s11 and gs_s22 at every corner: S22 met; S11 -8.97 dB at ff_cold against
       -10 dB after attempts C-G (note 65, signoff/pending). Open.
   * - G3
     - A plain shunt on a tank tuned below the band tilts the step and turns its phase.
     - medium
     - Aims for flatness (1.5 dB) and phase (30 degrees, printed); the branch at a node
       resistance near 15 ohm.
     - Rows gs_flat (0.62-0.68 dB) and gs_phase (0.6-6.0 degrees). Closed.
   * - G4
     - The low-gain intercept aim could not follow from the circuit.
     - medium
     - An aim of 3.5 dB at every corner, judged by the model in both states.
     - Row gs_ip3: 4.33-6.52 dB (run M); the transistor sweep gives 4.35-6.53 dB (runs/ip3_sweep.txt
       and runs/ip3_sweep_lg.txt). Closed.
   * - G5
     - A shunt behind Cc fails the wake-up and loads Q2.
     - high
     - The branch sits at c1 only.
     - Row pd_wake in low gain: 46.5-54.0 ns (run J). Closed.
   * - R19
     - The 149.4 pH ground margin was of the drawing before the gain step's re-tune; the
       switch's power-up charge was unstated.
     - medium
     - ``make ground-sweep`` re-made: 78.7 pH; both stated (note 85).
     - Datasheet sections 3, 9 and 16. Closed.
