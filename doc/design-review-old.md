# Jonvel: design review table

Each finding of the plan's design review ("Design review of the architecture plan", shared with
the specification) and of the second review of the plan, with the run or test that closes it, or
the part still to come that will. Figures are schematic with estimated wire loads, from the runs
named; "signoff run" is `signoff run signoff/jonvel.toml` (its table: build/signoff/jonvel/spec/
table.md), "sim" is `signoff sim signoff/jonvel.toml BENCH --corner tt`.

## The plan's review

| id | finding (short) | closed by | status |
|---|---|---|---|
| O1 | stage subcircuits had no emitter pin | `lna_stage1 in e1 c1 vb1 gnd`, `lna_stage2 c1 e2 c2 vb2 gnd` (ip/); sim sp: s11_max_db -14.08 dB, ic1_ma 3.36 mA | closed |
| O2 | series coil Lb had one node | Lb in series at the IP input ahead of Cin (ip/jonvel.sp); sim tran: ic1_ma 3.36 mA against the 3.29 mA the search set | closed |
| O3 | shunt Lo to vcc on rfout | no Lo; Cout (ip/lna_outmatch.sp) blocks DC into rfout; tran prints rfout_dc_mv, and pdc_mw 11.59 mW at tt (signoff run) | closed |
| B1 | S21 margin eaten by allowances | sp at each corner: s21_min_db worst 14.28 dB at ss_hot (signoff run); the budget at tt is 17 dB, not 18 (design notes, note 4); extraction's share waits for the layout | closed on the schematic; extracted: to come with the layout |
| B2 | IIP3 margin at ff_cold | the model's iip3 row at every corner, and make ip3-sweep; meanwhile a two-tone estimate: -7.6 dBm at ff_cold (design notes, note 4) | open: comes with the model (pending) |
| L5/O4 | a3 from a block alone, at one level | jonvel/ip3.py: intercept from tone levels rejects a slope outside 3 +- 0.3 (tests/test_ip3.py: a cubic's known intercept, a slope-2 set rejected); in-place whole-cycle two-tone runs come with the model | tests closed; runs: with the model |
| O5 | model S21 as a product of available gains | the model's S21 from the cascade of block S-parameters, and its s21_err_db row | open: comes with the model (pending) |
| L1/B4 | emitter-count mirrors average no mismatch | separate unit instances everywhere (ten a stage, two in the reference) and 58 mV of base-current degeneration on both sides of the mirror (ip/lna_bias.sp; design notes, note 2); mm_icc 0.031 and mm_s21 worst 16.62 dB (signoff run, 20 samples); 300 samples (make mismatch300, runs/mismatch300.txt): mm_icc 0.032, S21 over the band 16.57 to 17.60 dB | closed |
| B3 | reference branches budgeted too low | one reference at 1.0 mA for both stages; pdc 11.59 mW at tt (signoff run) | closed |
| L2 | stability judged with flat coil loss and an ideal supply | coils are pi models with Rdc and a skin branch (ip/coil.sp); benches feed vcc through 1 nH and 0.5 ohm; k_min worst 1.24 at ff_cold (signoff run); idle_rms row at every corner, worst 0.055 uV (signoff run) | closed |
| L3 | corners pair R and HBT in the same direction | stage 2 is held by a series base resistor, not a shunt-R load; crossings of passives against transistors: runs/crossings.txt (make crossings), all eight meet every row, least K 1.40 | closed |
| L4 | power-up and operating-point failures | tran ramps the supply from 0 V with gear and reltol 1e-4 at every locked corner, ss_cold and ff_cold among them (signoff run: gain and icc at both); icc is a window mean after 60 ns with its drift printed (icc_drift_pct); sp and noise print ic1_ma and ic2_ma from their own operating point; iref's compliance is in ip/lna_bias.sp, and goes in the datasheet | closed; datasheet to come |
| B5 | S11/S22 guard band smaller than the shift | the search holds S11 and S22 at -10 dB over 25.0-31.4 GHz at tt; sp at ss_hot and ff_cold: s11_max_db worst -13.10 dB (ss_hot), s22_max_db worst -12.77 dB (ff_cold) (signoff run) | closed |

## The second review of the plan

Cases found by reading the plan and the specification, each checked here by the shortest run
that would show it.

| case | what held for the plan | done | status |
|---|---|---|---|
| 1. An amplifier that oscillates on its own can pass every row | Held: no locked row limits the idle output, and gear with long steps damps a 28 GHz signal (a 20 ps step read the tone's gain 0.5 dB low; design notes, note 5) | project row idle_rms at every corner: output rms after a 1 mV, 10 ps kick, step held at 1 ps or less by breakpoints from 69 ns on (benches/tran.sp); worst 0.055 uV against 1 uV (signoff run) | fixed |
| 2. Emitter strap inductance is in no netlist | Held: wire loads were C and R only, and RC extraction gives no inductance. The built IP at tt (sp bench through jonvel.search.evaluate_netlist, straps edited in a copy of ip/): with no strap inductance S21 over the band reads 18.03 dB and K 1.10; with 15 pH 17.02 dB and K 1.79; with 30 pH 16.05 dB and K 2.36 | ip/straps.sp puts 15 pH and 0.1 ohm in series with each emitter, between the core and Le or Le2, and stays after extraction; the search sized Le and Le2 with the straps in place (Le 104 pH + 15 pH, Le2 44 pH + 15 pH); kept as the planted fault straps_dropped (tests/faults/straps_dropped.patch: the straps removed, as if they went with the wire loads), which the K row catches (sp at ff_cold in a patched copy: k_min 0.70) | fixed; the strap length is an estimate until the core is drawn |
| 3. After layout the model is fed by bare schematic blocks | Held: with only the whole core extracted, the model would see schematic blocks and lose the extraction's share of S21 | the rule is written into the model's pending row: block S-parameters from separately extracted block cells, or from block runs that keep the extracted parasitics | not built yet (pending: model_s21, model) |
