# Jonvel: 26.5-29.5 GHz low-noise amplifier on IHP SG13G2

## 1. Description

Jonvel amplifies a 26.5-29.5 GHz signal from a 50 ohm source into a 50 ohm load. It is the
receive front end of a 5G millimetre-wave radio and is delivered as a drop-in block. Two
common-emitter npn13G2 stages of eight unit devices each carry the gain. The input stage is
inductively degenerated, and the second stage sits behind a capacitive interstage match and
drives an output L-match. A current-mirror bias sets both stages from the platform's 1 mA
reference current. The IP has no logic and no trim, so it needs no configuration or calibration.

The IP has the following functions.

| function | how it is done |
|---|---|
| low-noise gain, 26.5-29.5 GHz | two common-emitter stages, S21 15.1 dB or more and NF 2.80 dB or less at every locked corner |
| 50 ohm input match | Lb and Cin to the degenerated base of Q1, with Le to vssi |
| 50 ohm output match | Lc2 and the series Cout from Q2's collector; rfout sits at 0 V DC |
| bias from a reference current | iref feeds a two-unit reference mirrored to both stages through rppd isolation |
| supply decoupling | a direct and a damped cap_cmim bank on the die (23 pF, and 15 pF through 3 ohm) |

The core (both stages, the bias, the output capacitor and the decoupling) is drawn and every
figure below is of the extracted core between lumped pi models of the five TopMetal2 coils,
unless a figure says otherwise. Extraction gives capacitance only, so the resistance of the
drawn paths between each array and its pads is counted on the drawing and carried in series
with the core's ports (section 10).

## 2. Block diagram

The diagram below is the README's.

```
                vcc (platform: 1 nH, 0.5 ohm) ---+-------------+-------------+
                                                 |             |             |
                                               [Lc1]         [Lc2]     [lna_decap: 23 pF,
                                               [wc1]         [wc2]      15 pF through 3 ohm]
                                                 |             |
 rfin --[Lb]--[win]-- in --[Cin]--+-- b1 Q1 c1 --[Cc]--[Rst]-- b2 Q2 c2 --[Cout]-- out --[wout]-- rfout
                                  |   8 x npn13G2   |          8 x npn13G2
                                [Rb1]     e1      [Rb2]            e2
                                  |       |         |              |
                                 vb1   [we1]+[Le]  vb2         [we2]+[Le2]
                                  |       |         |              |
 iref --> lna_bias ---------------+     vssi        +-----------  vss
 pd ----> (2-unit reference, Rf + C filters, pd's RC to pdg;
           switches on pdg take iref, vb1 and vb2 to vss)

 Msh: from b2a, between Cc and Rst, to vss, gate pdg: the power-down shunt on Q2's input

 w*: the drawn paths' series resistance (ip/straps.sp), we1 and we2 with the emitter straps' L
 benches: source returns at vssi, load, supply and iref at vss; vssi to vss 20 pH
```

## 3. Ports

The subcircuit is `jonvel rfin rfout vcc iref vssi vss` (build/deliverables/jonvel.sp). Its
ports are listed below.

| port | direction | function |
|---|---|---|
| rfin | in | RF input, 50 ohm, AC coupled through Cin |
| rfout | out | RF output, 50 ohm, 0 V DC |
| vcc | supply | 1.15-1.25 V |
| iref | in | reference current, 1 mA from a current source on the supply |
| vssi | ground | input ground, beside rfin |
| vss | ground | main ground, beside rfout |

The iref pin sits at one VBE of the reference array plus its base-current drop, so the
platform's current source must work with the voltage left between the supply and the pin. The
table below gives the pin voltage at 1 mA at each locked corner from `make iref-pin`
(runs/iref_pin.txt, benches/op.sp, an operating point of the IP with the extracted core, the
bench's supply and ground impedances and 50 ohm at both RF ports).

| corner | supply (V) | temperature (C) | v(iref) (V) | left for the current source (V) | supply current, iref included (mA) |
|---|---|---|---|---|---|
| tt | 1.20 | 27 | 0.8994 | 0.3006 | 10.046 |
| ss_hot | 1.15 | 70 | 0.9600 | 0.1900 | 10.321 |
| ss_cold | 1.15 | 0 | 0.9630 | 0.1870 | 10.195 |
| ff_cold | 1.25 | 0 | 0.8787 | 0.3713 | 9.735 |

The current source must therefore hold 1 mA with 0.187 V across it, the least room, at ss_cold.
The collector currents of the same run equal those that the sp bench prints at each corner
(Q1 3.599-3.832 mA, Q2 4.903-5.722 mA). The supply current of this operating point is
0.6 % above the idle current of the transient bench at tt (section 6), which settles after a
supply ramp.

Both stages' currents follow iref, so a source that loses current in compliance costs gain.
`make iref-source` (benches/iref_source.sp, runs/iref_source.txt, extracted core) feeds iref
from a kit PMOS 1:1 mirror (sg13_lv_pmos, 200 um / 1 um each side) on the same supply, with
1 mA into its input side, beside the ideal source. The table below gives what it delivers.

| corner | iref delivered (mA) | error | Q1 current | Q2 current | S21 lowest in band, against the ideal source (dB) |
|---|---|---|---|---|---|
| tt | 0.946 | -5.4 % | -5.3 % | -5.7 % | -0.09 |
| ss_hot | 0.847 | -15.3 % | -15.0 % | -15.7 % | -0.32 |
| ss_cold | 0.858 | -14.2 % | -13.9 % | -14.7 % | -0.25 |
| ff_cold | 0.971 | -2.9 % | -2.8 % | -3.1 % | -0.04 |

Such a mirror keeps S21 at 14.81 dB or more, at ss_hot. Its error comes from the 0.21-0.22 V
left across its output device at the slow corners. A platform that needs the full 1 mA must
hold it with 0.187 V across its source.

The IP has two ground pins, and each takes its own return path. vssi takes the input stage's
emitter coil Le and the substrate of Lb, so that stage 1's input loop closes at the source's
ground. vss takes the second stage's emitter coil Le2, the decoupling, the core's substrate and
the substrate of Lc1 and Lc2, where the load and the supply return. The two pins must be joined
outside the IP. Every figure in this datasheet was taken with 20 pH between them, and K stays
above 1 at every corner with up to 148 pH there (section 9).

## 4. Operating conditions

Every figure in this datasheet holds under the conditions below. The benches (benches/sp.sp,
noise.sp, tran.sp, op.sp) apply them.

| parameter | value |
|---|---|
| supply vcc | 1.15-1.25 V |
| temperature | 0-70 C |
| supply impedance, source to vcc | 1 nH in series with 0.5 ohm |
| inductance between vssi and vss | 20 pH |
| reference current into iref | 1 mA, from a current source on the supply ahead of its impedance |
| source and load | 50 ohm, the source returned at vssi and the load at vss |
| supply ramp, 0 V to vcc | 1 ns or slower, iref with the supply or up to 100 ns after it |

The allowed supply ramp is from `make supply-ramp` (runs/supply_ramp.txt, extracted core). A
linear ramp of 1 ns, 10 ns, 100 ns, 1 us or 10 us keeps Q2's base-emitter voltage within the
kit's vbe_max and every unit's collector current within ikf at every corner, with iref rising
with the supply or 100 ns late. At worst Q2's base-emitter voltage peaks at 0.895 V (ss_cold,
100 ns ramp) and one unit carries 0.728 mA against an ikf of 2.25 mA (ss_hot, 100 ns ramp). 1 ns is the fastest ramp run, so faster
ramps are not rated.

## 5. Absolute maximum ratings

The table below gives the largest 28 GHz input that keeps Q2's collector-emitter voltage within
the kit's vce_max of 1.6 V, first cycles included, from `make overdrive` (runs/overdrive.txt,
extracted core, 0.25 dB steps).

| corner | largest input (dBm available) | Q2 Vce peak at that level (V) |
|---|---|---|
| ff_cold | -23.75 | 1.5963 |
| tt | -20.50 | 1.5943 |
| ss_cold | -18.00 | 1.5961 |
| ss_hot | -17.00 | 1.5894 |

The input must therefore stay at or below -23.75 dBm, which ff_cold sets. It lies 3 dB under
the earlier point's rating, because the re-tuned IP has 2.7 dB more gain at ff_cold and Q2's
swing grows with it (design notes, note 50). Runs at the highest levels stopped with 'timestep
too small', so no figure exists there (runs/overdrive.txt lists them). The supply and temperature are rated only over the operating conditions of section 4,
because no run was made outside them.

## 6. Results at every corner

The corners are those locked for sign-off. tt is typical at 1.20 V and 27 C. ss_hot and
ss_cold are slow (HBT, resistors and capacitors at wcs) at 1.15 V, at 70 C and 0 C. ff_cold is
fast (bcs) at 1.25 V and 0 C. Every figure is of the extracted core and comes from one of the
runs below, made on this tree.

| run | command |
|---|---|
| A | `make plots`, that is `signoff sim signoff/jonvel.toml sp noise --corner tt,ss_hot,ss_cold,ff_cold --samples 0 --out build/plots -j 3` |
| B | `signoff sim signoff/jonvel.toml tran --corner tt,ss_hot,ss_cold,ff_cold --samples 0 --out build/datasheet/corners -j 3` |
| C | `signoff sim signoff/jonvel.toml sp tran --corner tt --samples 20 --out build/datasheet/mismatch -j 3` |
| D | `signoff sim signoff/jonvel_core.toml sp --corner tt,ss_hot,ss_cold,ff_cold --samples 0 --out build/datasheet/core -j 3` |
| E | `make plots` (its second step, python3 -m jonvel.plots budget), that is `signoff sim signoff/jonvel.toml model --corner tt,ss_hot,ss_cold,ff_cold --samples 0 --out build/model_sim -j 3` |

The same figures, to every printed digit, are in the last whole sign-off report
(`signoff run signoff/jonvel.toml`, build/signoff/jonvel/spec/values.csv). The model's rows
come from the cascade model of section 7, fed at each corner by block runs on the extracted
core. The table gives every
row of the specification, the project's own rows and the plan's band rows. A dash marks a row
that is judged at tt alone.

| row | limit | tt | ss_hot | ss_cold | ff_cold | view | run |
|---|---|---|---|---|---|---|---|
| S21, lowest over the band (dB) | >= 12 | 17.16 | 15.13 | 16.15 | 18.94 | extracted | A |
| noise figure, highest over the band, 290 K source (dB) | <= 6 | 2.09 | 2.79 | 2.19 | 1.63 | extracted | A |
| S11, highest over the band (dB) | <= -8 | -22.42 | -25.58 | -22.76 | -18.73 | extracted | A |
| S22, highest over the band (dB) | <= -8 | -15.17 | -17.27 | -16.23 | -13.65 | extracted | A |
| Rollet K, lowest over 1-60 GHz | > 1 | 1.773 | 2.101 | 1.812 | 1.595 | extracted | A |
| \|Delta\|, highest over 1-60 GHz | < 1 | 0.972 | 0.963 | 0.969 | 0.976 | extracted | A |
| DC power, iref included (mW) | <= 15 at tt | 11.98 | 11.88 | 11.63 | 11.99 | extracted | B |
| transient gain of a -30 dBm 28 GHz tone (dB) | >= 12 | 18.11 | 16.04 | 17.09 | 19.91 | extracted | B |
| S21 from .sp against .ac at 28 GHz (dB) | <= 0.1 | 0.00 | 0.00 | 0.00 | 0.00 | extracted | A |
| S21 in 20 mismatch samples, worst (dB) | >= 12 | 16.81 | - | - | - | extracted | C |
| idle supply current spread, 20 samples (sigma/mean) | <= 0.05 | 0.024 | - | - | - | extracted | C |
| input IP3 at 28 GHz (dBm) | >= -10 | -7.01 | -5.12 | -6.92 | -8.07 | model | E |
| model S21 against the transistors at 28 GHz (dB) | <= 1 | 0.09 | 0.08 | 0.08 | 0.09 | model | E |
| stretch: noise figure at tt (dB) | <= 4 | 2.09 | - | - | - | extracted | A |
| stretch: S21 at tt (dB) | >= 15 | 17.16 | - | - | - | extracted | A |
| core_s21, the drawn core's own row (dB) | >= 12 | 17.16 | 15.13 | 16.15 | 18.94 | extracted | D |
| idle output rms after a 1 mV kick (uV), project row | <= 1 | 0.066 | 0.057 | 0.069 | 0.078 | extracted | B |
| S21 at 28 GHz (dB) | | 18.21 | 16.13 | 17.18 | 20.01 | extracted | A |
| noise figure at 28 GHz (dB) | | 2.04 | 2.72 | 2.14 | 1.61 | extracted | A |
| S21 at 28 GHz, cascade of the blocks (dB) | | 18.30 | 16.22 | 17.27 | 20.10 | model | E |
| noise figure at 28 GHz, Friis over the blocks (dB) | | 2.04 | 2.72 | 2.14 | 1.61 | model | E |
| S21 peak, 20-36 GHz (GHz), plan | in band | 23.5 | 22.8 | 22.8 | 24.3 | extracted | A |
| S21 slope over the band (dB), plan | < 1 | 2.08 | 2.02 | 2.08 | 2.08 | extracted | A |
| Q1 collector current (mA) | | 3.715 | 3.599 | 3.654 | 3.832 | extracted | A |
| Q2 collector current (mA) | | 5.331 | 5.722 | 5.541 | 4.903 | extracted | A |
| idle supply current, iref included (mA) | | 9.983 | 10.331 | 10.109 | 9.595 | extracted | B |

The DC power row is bound at tt only, and the other corners are given for the platform's budget.
S21 peaks at 22.8-24.3 GHz and falls by about 2.1 dB across the band at every corner, so the
plan's in-band peak is not met. The band's lowest S21 therefore lies at 29.5 GHz. The design
keeps both matches at -13.6 dB or better at every corner and the noise figure at 2.8 dB or
less instead, as the design notes record (note 49). The least margin of a locked row is the
input IP3 at ff_cold, 1.93 dB.

The curves below are S21, S11, S22 and the noise figure over 20-36 GHz at the four corners. The
band is shaded and the dashed lines are the limits.

![S21, S11, S22 and NF at the locked corners](sparams_nf_corners.png)

*S21, S11, S22 and NF (290 K source) at tt, ss_hot, ss_cold and ff_cold, extracted core, 20 pH
between vssi and vss. Run A: `make plots` (python3 -m jonvel.plots corners), which runs
`signoff sim signoff/jonvel.toml sp noise --corner tt,ss_hot,ss_cold,ff_cold --samples 0 --out
build/plots -j 3`.*

## 7. Noise and gain budget

The cascade model (jonvel/model.py, run by the command bench `model` of signoff/jonvel.toml
through jonvel/modelbench.py) splits the extracted core back into its five blocks, with each
block's devices and the wiring capacitance on its nets taken from the extracted netlist
(0.55 fF of coupling between blocks is grounded at both ends). It runs each signal-path block
as a two-port through `.sp` with donoise at the corner, with the bench's supply, reference and
20 pH between the grounds, and cascades them. S21 is the scikit-rf cascade of the five
two-ports. The noise figure is the Friis sum, each block taken at the source reflection that
the blocks ahead of it present, with its available gain there and its noise figure referred to
a 290 K source. The same run simulates the whole IP through `.sp`, and the model's S21 must
agree with it within 1 dB at 28 GHz.

The table below gives the budget at 28 GHz at tt from run E. |Gs| is the magnitude of the
source reflection each block sees, GA its available gain there, NF its own noise figure at
that source and the share its part of F - 1 of the whole.

| block | \|Gs\| | GA (dB) | NF at its source (dB) | share of F - 1 (%) | NF so far (dB) |
|---|---|---|---|---|---|
| input match (Lb, the in pad) | 0.00 | -0.40 | 0.41 | 16.6 | 0.41 |
| stage 1 (Cin, Q1, Rb1, emitter path, Le) | 0.43 | 8.27 | 1.13 | 54.4 | 1.54 |
| interstage (Lc1, collector path) | 0.61 | -0.86 | 0.88 | 6.1 | 1.65 |
| stage 2 (Cc, Rst, Q2, Rb2, emitter path, Le2) | 0.55 | 12.14 | 2.25 | 22.5 | 2.04 |
| output match (Lc2, collector path, Cout) | 0.49 | -0.75 | 0.77 | 0.4 | 2.04 |

Stage 1 is the largest contributor. The coils of Q about 14.5-15 at 28 GHz (section 13) keep
the input match's loss to 0.41 dB and the interstage's to 0.88 dB, and stage 1's 8.3 dB of
available gain leaves stage 2 a fifth of F - 1. The table below gives the model's totals at
each corner against the whole IP in the same run (run E) and against the `.noise` bench (run A).

| corner | S21 model (dB) | S21 whole IP (dB) | difference (dB) | NF model (dB) | NF whole IP, `.sp` (dB) | NF at 28 GHz, `.noise` (dB) |
|---|---|---|---|---|---|---|
| tt | 18.30 | 18.21 | 0.09 | 2.04 | 2.04 | 2.04 |
| ss_hot | 16.22 | 16.13 | 0.08 | 2.72 | 2.72 | 2.72 |
| ss_cold | 17.27 | 17.18 | 0.08 | 2.14 | 2.14 | 2.14 |
| ff_cold | 20.10 | 20.01 | 0.09 | 1.61 | 1.61 | 1.61 |

The model's S21 reads 0.08-0.09 dB above the whole IP, which is what the blocks' separate
decoupled supplies and the grounded couplings leave out. The shares of F - 1 at the four corners
are drawn below.

![Noise budget at the locked corners](noise_budget.png)

*Each block's share of F - 1 at 28 GHz at tt, ss_hot, ss_cold and ff_cold, with the model's
noise figure above each bar. Run E: `make plots` (python3 -m jonvel.plots budget).*

## 8. Linearity

The input IP3 at 28 GHz is given by the cascade model at every corner (run E), which holds the
locked row, and by a transistor two-tone sweep of the whole IP at tt and at the model's worst
corner, ff_cold (`make ip3-sweep`, runs/ip3_sweep.txt). Both use two tones 1 GHz apart (27.5
and 28.5 GHz) and take the smaller tone and the worse IM3 side. Levels are per tone, as
available power from 50 ohm.

The model runs each stage in place. Stage 1 is driven from the 50 ohm source through Lb with
stage 2 as its load, and its intercept is read on c1. Stage 2 is driven by tones held on c1
with the output match and 50 ohm as its load. The two intercepts are then cascaded with the
voltage gain to c1, their IM3 taken in phase. Each stage's fit is held between two 2 ns
windows and between a 0.25 ps step at reltol 1e-6 and a 0.125 ps step at 1e-7. The table below
gives the model's figures.

| corner | IIP3, model (dBm) | stage 1's own IIP3 (dBm) | stage 2's intercept on c1 (dBV) | gain to c1 (dB) |
|---|---|---|---|---|
| tt | -7.01 | -2.43 | -1.82 | 7.30 |
| ss_hot | -5.12 | +0.47 | -1.90 | 5.80 |
| ss_cold | -6.92 | -1.91 | -2.97 | 6.29 |
| ff_cold | -8.07 | -3.20 | -1.52 | 8.81 |

ff_cold, where stage 1 has the most gain, is the worst corner, with 1.93 dB of margin to the
-10 dBm limit.

The sweep steps the tones from -51 to -27 dBm in 3 dB steps with the time step held (0.0625 ps
at reltol 1e-7 and 0.03125 ps at 1e-8, and 15.6 fs at the fit's lowest level), and fits the
lowest four neighbouring levels at which both settings agree within 0.05 dB and IM3 rises at
3 +- 0.05 dB/dB. On this point it gave no settled figure, and the table below gives what it
read. At tt no four neighbouring levels passed, since the two settings differ by 0.09-0.25 dB
at -51 to -42 dBm, 76-95 dB under the tones, and the steps are cut from -30 dBm up. At ff_cold
the fit over -51 to -42 dBm gives -6.66 dBm with slopes of 1.000 and 3.002, but the finest step
moves the lowest level by 0.12 dB against a 0.1 dB limit.

| corner | IIP3, sweep (dBm) | each level's own figure, -51 to -33 dBm (dBm) | IIP3, model (dBm) | input P1dB (dBm) | output at P1dB (dBm) |
|---|---|---|---|---|---|
| tt | not found | -3.57 to -3.92 | -7.01 | -13.13 | +4.05 |
| ff_cold | -6.66, not settled | -6.62 to -6.78 | -8.07 | -13.66 | +5.32 |

Each level's own figure lies 1.3-1.5 dB (ff_cold) and 3.1-3.4 dB (tt) above the model's, so the
model's figure, which the row holds, errs low. The compression point comes from a single 28 GHz tone
stepped by 1 dB, with the gain read after a 10 ns settle. It lies above the largest safe input
of section 5 (-23.75 dBm at ff_cold, -20.50 dBm at tt), so it describes the gain's compression
only and is not an operating level.

## 9. Stability

The table below gives the least Rollet K and the largest |Delta| over 1-60 GHz at each corner,
with the frequency of the least K, from run A (extracted core, 20 pH between the grounds, the
platform's supply impedance).

| corner | K min | at (GHz) | \|Delta\| max | mu min | at (GHz) |
|---|---|---|---|---|---|
| tt | 1.773 | 22.2 | 0.972 | 1.0002 | 1.3 |
| ss_hot | 2.101 | 21.6 | 0.963 | 1.0003 | 1.2 |
| ss_cold | 1.812 | 21.5 | 0.969 | 1.0003 | 1.2 |
| ff_cold | 1.595 | 23.1 | 0.976 | 1.0002 | 1.3 |

K above 1 with |Delta| below 1 over 1-60 GHz makes the IP unconditionally stable between
passive terminations at every corner. The load-side stability factor
mu = (1 - |S11|^2) / (|S22 - Delta conj(S11)| + |S12 S21|) stays above 1 as well. It comes
closest to 1 at 1.2-1.3 GHz, where the AC-coupled input reflects nearly all the power. There the nearest unstable load lies just outside the rim of the
chart. The curves are below.

![Rollet K and mu at the locked corners](k_mu_corners.png)

*Rollet K (log scale) and the load-side mu over 1-60 GHz at tt, ss_hot, ss_cold and ff_cold,
extracted core, 20 pH between vssi and vss. Run A: `make plots` (python3 -m jonvel.plots
corners), from `signoff sim signoff/jonvel.toml sp noise --corner tt,ss_hot,ss_cold,ff_cold
--samples 0 --out build/plots -j 3`.*

Two records give the margins behind these figures. `make k-margin` (runs/k_margin.txt) adds
1 fF base-collector across each of the Q1 and Q2 arrays, as a drawn overlap would. K stays at
1.564 or more on the extracted core (1.595 as built, ff_cold) and at 1.233 or more on the
schematic core. `make ground-sweep` (runs/ground_sweep.txt, extracted core) scans the
inductance between vssi and vss from 0 to 200 pH in 10 pH steps and bisects the first step at
which K falls to 1. Its least K at 0, 10 and 20 pH and the largest inductance are given below.

| corner | K at 0 pH | K at 10 pH | K at 20 pH | largest inductance with K > 1 |
|---|---|---|---|---|
| tt | 1.784 | 1.779 | 1.773 | 158.8 pH |
| ss_hot | 2.123 | 2.112 | 2.101 | 179.4 pH |
| ss_cold | 1.825 | 1.819 | 1.812 | 161.2 pH |
| ff_cold | 1.598 | 1.596 | 1.595 | 148.8 pH |

The idle output after a 1 mV kick stays below 0.08 uV rms at every corner (section 6), so the
amplifier shows no oscillation of its own in the transient bench.

## 10. Wiring

Every DC path of the drawn core carries its current within the kit's average current density
at every locked corner. The limits are the kit's technology LEF's (DCCURRENTDENSITY AVERAGE):
0.4 mA a cut for Via1-Via4, 1.4 mA for TopVia1 and 10 mA for TopVia2, and 1 mA/um of width for
Metal1, 2 mA/um for Metal2-Metal5, 15 mA/um for TopMetal1 and 16 mA/um for TopMetal2. Each
collector bus is fed from its pad over the row's middle through a TopMetal1 strap, landed on
the bus at every unit, and each emitter leaves its unit through a 3 um stack. `make em`
(jonvel/em.py, runs/em.txt) solves each net of the drawing as a resistance network of its
shapes and cuts, with the device currents of an operating point of the extracted IP at each
corner, and holds every bus and via cluster to its limit. The items nearest their limits are
given below.

| item | corner | current (mA) | ratio to the limit |
|---|---|---|---|
| Q2's collector finger, Metal1 1.95 um, one unit | ss_hot | 0.715 | 0.37 |
| the reference's collector finger, Metal1, one unit | ff_cold | 0.497 | 0.26 |
| Q1's collector finger, Metal1, one unit | ff_cold | 0.479 | 0.25 |
| Q2's TopVia1 landing on its collector bus, 4 cuts, one unit | ss_hot | 0.806 | 0.15 |
| Q2's TopMetal1 collector strap, 3 um run to the pad | ss_hot | 5.722 | 0.13 |

Extraction gives capacitance only, so the resistance of each drawn path between an array and
its pad is counted on the drawing by the layout script and written into ip/straps.sp, which
puts it in series with the core's ports (the w elements of section 2). The counts are at the
kit's typical values from its Magic extraction file; make em's field solve of the same paths
agrees within 16 % (runs/em.txt). The table below gives each path.

| path | typical (ohm) | kit's high-end values (ohm) | drawn |
|---|---|---|---|
| in: the in pad, and stage 1's base path beyond Cin | 1.040 | 1.803 | base landings of 6-8 cuts a level, Metal3-Metal5 base bus |
| e1, e2: each emitter path to its pad | 0.156 | 0.305 | 3 um stacks, TopMetal1 and TopMetal2 bus, 14 um to the pad |
| c1, c2: each collector path to its pad | 0.355 | 0.664 | landings of 30 cuts a level, TopMetal1 strap fed at the middle |
| out: Cout to the out pad | 0.265 | 0.380 | 8 um of Metal5 |

Two paths are not in the netlist, and their effect was run apart. Stage 2's base path, 1.6 ohm
in series with the 10.7 ohm Rst inside the core, lowers S21 by about 0.15 dB. The reference's
emitter path to vss, 2.1 ohm, raises both stages' currents by 2 % at tt (design notes,
note 48). `make wiring` (runs/wiring.txt) runs the locked rows with the typical values, the
high-end values and none. The high-end values move S11 at ff_cold from -18.73 to -19.25 dB,
S21 at ss_hot from 15.13 to 14.94 dB and NF at tt from 2.09 to 2.17 dB, and every locked row
still holds at every corner.

## 11. RF port loading

rfin and rfout are bare ports and carry no ESD protection. A platform that puts a pad, ESD
diodes or a switch ahead of them adds shunt capacitance, which detunes both matches.
`make pad-sweep` (runs/pad_sweep.txt, benches/sp.sp and noise.sp with cpad_in or cpad_out,
extracted core, 10 fF steps) adds a capacitor at one port, from rfin to vssi or from rfout to
vss, and gives the largest that each port holds at each corner. The table below gives it.

| port | rows held | tt | ss_hot | ss_cold | ff_cold | row that binds |
|---|---|---|---|---|---|---|
| rfin | every locked row | 70 fF | 80 fF | 70 fF | 70 fF | S11 |
| rfin | S11 and S22 at -10 dB or better too | 50 fF | 60 fF | 50 fF | 50 fF | S11 |
| rfout | every locked row | 50 fF | 60 fF | 50 fF | 40 fF | S22 |
| rfout | S11 and S22 at -10 dB or better too | 30 fF | 40 fF | 30 fF | 20 fF | S22 |

rfin therefore holds 70 fF and rfout 40 fF over every corner with the locked rows met. S21, NF,
K and |Delta| do not bind anywhere up to 120 fF. A pad with the kit's 2 kV diode pair (about
86 fF at each port) exceeds both, so a platform that needs ESD at these ports must resonate
its pad's capacitance out, for example with a shunt coil to the port's ground.

## 12. Mismatch, plan corners and crossings

A run of 300 fixed-seed mismatch samples at tt (`make mismatch300`, runs/mismatch300.txt, the
core extracted by signoff from build/layout/jonvel_core.gds) gives the spread below.

| figure | nominal | least | greatest | sigma |
|---|---|---|---|---|
| S21, lowest over the band (dB) | 17.161 | 16.633 | 17.750 | 0.180 |
| S11, highest over the band (dB) | -22.418 | -23.160 | -17.733 | 0.905 |
| S22, highest over the band (dB) | -15.172 | -18.740 | -12.552 | 0.908 |
| Rollet K, lowest over 1-60 GHz | 1.773 | 1.750 | 1.807 | 0.009 |
| \|Delta\|, highest over 1-60 GHz | 0.972 | 0.970 | 0.974 | 0.0005 |
| tone gain (dB) | 18.114 | 17.581 | 18.692 | 0.183 |
| idle supply current (mA) | 9.983 | 9.263 | 11.362 | 0.342 |
| DC power (mW) | 11.980 | 11.115 | 13.634 | 0.410 |

The idle supply current spreads by 3.4 % (sigma/mean) over the 300 samples. Every sample
meets the specification's limit on each figure above.

The IP as built was also run at the plan's twelve corners (slow, typical and fast process, at
1.15 and 1.25 V, at 0 and 70 C) by `make front-corners` (runs/front_corners.txt), and at eight
crossings of the ranges (slow and cold, fast and hot at low supply, passives against
transistors) by `make crossings` (runs/crossings.txt). Both use the extracted core, and no run
misses a row. The worst figure of each is given below.

| figure | plan's twelve corners | where | eight crossings | where |
|---|---|---|---|---|
| S21, lowest over the band (dB) | 15.129 | slow, 1.15 V, 70 C | 15.136 | slow HBT, fast R and C, 1.15 V, 70 C |
| noise figure, highest (dB) | 2.795 | slow, 1.15 V, 70 C | 2.798 | slow HBT, fast R and C, 1.15 V, 70 C |
| S11, highest (dB) | -18.674 | fast, 1.15 V, 0 C | -17.892 | slow HBT, fast R and C, 1.15 V, 0 C |
| S22, highest (dB) | -13.568 | fast, 1.15 V, 0 C | -13.180 | slow HBT, fast R and C, 1.15 V, 0 C |
| Rollet K, lowest | 1.592 | fast, 1.15 V, 0 C | 1.608 | fast HBT, slow R and C, 1.25 V, 0 C |
| \|Delta\|, highest | 0.976 | fast, 1.15 V, 0 C | 0.978 | fast HBT, slow R and C, 1.25 V, 0 C |
| S21 peak (GHz) | 22.80 to 24.30 | | 22.80 to 24.30 | |
| S21 slope over the band (dB) | 2.02 to 2.10 | | 1.99 to 2.13 | |

## 13. Area

The drawn core measures 282.0 um x 212.4 um, 59,880 um^2. The area is signoff's figure from
the last `signoff run signoff/jonvel_core.toml` (build/signoff/jonvel_core/report.json), and the
sides are the bounding box of build/layout/jonvel_core.gds as `make layout` draws it. That run finds no DRC error and
matches the 40 devices and 9 ports of the schematic in LVS. The layout is shown below.

![Layout of the drawn core](layout_core.png)

*The drawn core, build/layout/jonvel_core.gds, plotted by `make layout-png`.*

The five coils are not drawn, and the IP carries them as lumped pi models of TopMetal2 spirals
(ip/coil.sp, ip/coils.sp). The table below gives each coil's footprint (outer diameter squared)
and its inductance and Q at 28 GHz, as `make coils` wrote them in ip/coils.sp from the spiral
model (one port, the other end and the substrate grounded).

| coil | function | inductance at 28 GHz (nH) | Q at 28 GHz | footprint (um^2) |
|---|---|---|---|---|
| Lb | input series coil | 0.355 | 14.58 | 4,356 |
| Le | stage 1 emitter | 0.214 | 15.00 | 4,096 |
| Lc1 | stage 1 collector load | 0.340 | 14.54 | 4,225 |
| Le2 | stage 2 emitter | 0.034 | 7.84 | 841 |
| Lc2 | stage 2 collector load | 0.229 | 14.06 | 3,481 |

The coils' footprints add up to 16,999 um^2. Lb, Le, Lc1 and Lc2 are wider multi-turn spirals
of Q 14-15, where the earlier point used coils of Q 8.7-12.1 in 10,038 um^2; their extra
6,600 um^2 buys the input match's and interstage's low loss of section 7 (Lb costs 1,652 um^2
more, Le 1,180, Lc1 1,416 and Lc2 1,881; Le2 grows by 480 um^2). Their placement around the core, and the spacing
that it needs, are not drawn, so no area of the whole IP is given.

## 14. Deliverables

`make deliverables` (python3 -m jonvel.deliver) writes the IP into build/deliverables/. It runs
`signoff sim signoff/jonvel.toml sp --corner tt,ss_hot,ss_cold,ff_cold --samples 0 --out
build/deliver -j 3` and checks that each run simulated the delivered extracted core. It then
runs benches/sp.sp on the delivered netlists at each corner, and the S-parameters must equal the
signed-off run's. It stops with a non-zero exit status on any missing file or failed run. The
files are listed below.

| file | contents |
|---|---|
| jonvel.sp | the IP, `jonvel rfin rfout vcc iref vssi vss`: core, drawn wiring and coils (ip/jonvel.sp) |
| jonvel_core.sp | the core extracted from the layout (build/extracted/jonvel_core.spice), capacitance only |
| coil.sp | the coil pi model (ip/coil.sp) |
| coils.sp | the five coils' parameters (ip/coils.sp) |
| straps.sp | the drawn paths' series resistance and the emitter straps' L, from the drawing (ip/straps.sp) |
| jonvel_tt.s2p, jonvel_ss_hot.s2p, jonvel_ss_cold.s2p, jonvel_ff_cold.s2p | S-parameters 1-60 GHz in 0.1 GHz steps, 50 ohm, port 1 rfin and port 2 rfout |
| schematic/ | the schematic core for reference: jonvel_core.sp and the five block files lna_stage1.sp, lna_stage2.sp, lna_bias.sp, lna_outmatch.sp, lna_decap.sp |
| MANIFEST.txt | each file with its sha256 |

jonvel.sp includes the other four netlists from its own folder, and the kit's ngspice models
(npn13G2, cap_cmim, rppd, rsil) must be loaded at the wanted corner ahead of it. The first line
of each Touchstone file names the corner, the supply, the temperature and the bench's
impedances (1 nH + 0.5 ohm in the supply, 20 pH between vssi and vss, iref 1 mA). The files
hold the IP together with the bench's 20 pH between the grounds, with port 1 returned at vssi
and port 2 at vss. A platform that joins the grounds otherwise should simulate jonvel.sp in its
own bench.
