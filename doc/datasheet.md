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
| low-noise gain, 26.5-29.5 GHz | two common-emitter stages, S21 13.3 dB or more and NF 3.99 dB or less at every locked corner |
| 50 ohm input match | Lb and Cin to the degenerated base of Q1, with Le to vssi |
| 50 ohm output match | Lc2 and the series Cout from Q2's collector; rfout sits at 0 V DC |
| bias from a reference current | iref feeds a two-unit reference mirrored to both stages through rppd isolation |
| supply decoupling | a direct and a damped cap_cmim bank on the die (23 pF, and 15 pF through 3 ohm) |

The core (both stages, the bias, the output capacitor and the decoupling) is drawn and every
figure below is of the extracted core between lumped pi models of the five TopMetal2 coils,
unless a figure says otherwise.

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
 (2-unit reference, Rf + C filters)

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
| tt | 1.20 | 27 | 0.8994 | 0.3006 | 10.013 |
| ss_hot | 1.15 | 70 | 0.9600 | 0.1900 | 10.304 |
| ss_cold | 1.15 | 0 | 0.9631 | 0.1869 | 10.170 |
| ff_cold | 1.25 | 0 | 0.8787 | 0.3713 | 9.678 |

The current source must therefore hold 1 mA with 0.187 V across it, the least room, at ss_cold.
The collector currents of the same run equal those that the sp bench prints at each corner
(Q1 3.588-3.788 mA, Q2 4.890-5.716 mA). The supply current of this operating point is
0.6 % above the idle current of the transient bench at tt (section 6), which settles after a
supply ramp.

The IP has two ground pins, and each takes its own return path. vssi takes the input stage's
emitter coil Le and the substrate of Lb, so that stage 1's input loop closes at the source's
ground. vss takes the second stage's emitter coil Le2, the decoupling, the core's substrate and
the substrate of Lc1 and Lc2, where the load and the supply return. The two pins must be joined
outside the IP. Every figure in this datasheet was taken with 20 pH between them, and K stays
above 1 at every corner with up to 200 pH there (section 9).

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
with the supply or 100 ns late. At worst Q2's base-emitter voltage peaks at 0.897 V and one
unit carries 0.740 mA against an ikf of 2.25 mA (ss_cold, 100 ns ramp). 1 ns is the fastest ramp run, so faster
ramps are not rated.

## 5. Absolute maximum ratings

The table below gives the largest 28 GHz input that keeps Q2's collector-emitter voltage within
the kit's vce_max of 1.6 V, first cycles included, from `make overdrive` (runs/overdrive.txt,
extracted core, 0.25 dB steps).

| corner | largest input (dBm available) | Q2 Vce peak at that level (V) |
|---|---|---|
| ff_cold | -20.75 | 1.5908 |
| tt | -17.50 | 1.5930 |
| ss_cold | -15.25 | 1.5924 |
| ss_hot | -14.00 | 1.5947 |

The input must therefore stay at or below -20.75 dBm, which ff_cold sets. From -8 dBm at
ff_cold, -6 dBm at tt and ss_cold and -4 dBm at ss_hot upward the transient runs stopped with
'timestep too small', so no figure exists there. The supply and temperature are rated only over the operating conditions of section 4,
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
| S21, lowest over the band (dB) | >= 12 | 15.36 | 13.31 | 14.48 | 17.00 | extracted | A |
| noise figure, highest over the band, 290 K source (dB) | <= 6 | 3.13 | 3.99 | 3.16 | 2.58 | extracted | A |
| S11, highest over the band (dB) | <= -8 | -11.45 | -13.91 | -13.48 | -8.97 | extracted | A |
| S22, highest over the band (dB) | <= -8 | -11.88 | -14.41 | -14.40 | -9.08 | extracted | A |
| Rollet K, lowest over 1-60 GHz | > 1 | 2.126 | 2.653 | 2.209 | 1.822 | extracted | A |
| \|Delta\|, highest over 1-60 GHz | < 1 | 0.972 | 0.963 | 0.969 | 0.976 | extracted | A |
| DC power, iref included (mW) | <= 15 at tt | 11.94 | 11.86 | 11.60 | 11.93 | extracted | B |
| transient gain of a -30 dBm 28 GHz tone (dB) | >= 12 | 15.75 | 13.78 | 14.99 | 17.19 | extracted | B |
| S21 from .sp against .ac at 28 GHz (dB) | <= 0.1 | 0.00 | 0.00 | 0.00 | 0.00 | extracted | A |
| S21 in 20 mismatch samples, worst (dB) | >= 12 | 15.07 | - | - | - | extracted | C |
| idle supply current spread, 20 samples (sigma/mean) | <= 0.05 | 0.024 | - | - | - | extracted | C |
| input IP3 at 28 GHz (dBm) | >= -10 | -6.51 | -4.53 | -6.56 | -7.30 | model | E |
| model S21 against the transistors at 28 GHz (dB) | <= 1 | 0.10 | 0.04 | 0.05 | 0.19 | model | E |
| stretch: noise figure at tt (dB) | <= 4 | 3.13 | - | - | - | extracted | A |
| stretch: S21 at tt (dB) | >= 15 | 15.36 | - | - | - | extracted | A |
| core_s21, the drawn core's own row (dB) | >= 12 | 15.36 | 13.31 | 14.48 | 17.00 | extracted | D |
| idle output rms after a 1 mV kick (uV), project row | <= 1 | 0.058 | 0.051 | 0.060 | 0.064 | extracted | B |
| S21 at 28 GHz (dB) | | 15.84 | 13.88 | 15.08 | 17.29 | extracted | A |
| noise figure at 28 GHz (dB) | | 3.07 | 3.94 | 3.12 | 2.51 | extracted | A |
| S21 at 28 GHz, cascade of the blocks (dB) | | 15.75 | 13.84 | 15.03 | 17.10 | model | E |
| noise figure at 28 GHz, Friis over the blocks (dB) | | 3.08 | 3.94 | 3.12 | 2.51 | model | E |
| S21 peak, 20-36 GHz (GHz), plan | in band | 26.8 | 25.9 | 26.0 | 27.8 | extracted | A |
| S21 slope over the band (dB), plan | < 1 | 0.62 | 0.90 | 0.94 | 0.29 | extracted | A |
| Q1 collector current (mA) | | 3.691 | 3.588 | 3.637 | 3.788 | extracted | A |
| Q2 collector current (mA) | | 5.322 | 5.716 | 5.534 | 4.890 | extracted | A |
| idle supply current, iref included (mA) | | 9.952 | 10.313 | 10.087 | 9.545 | extracted | B |

The DC power row is bound at tt only, and the other corners are given for the platform's budget.
The S21 peak lies below the band at ss_hot and ss_cold (25.9 and 26.0 GHz), so the plan's
in-band peak holds at tt and ff_cold only. The input match at ff_cold (-8.97 dB) is the least
margin of any locked row.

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
| input match (Lb) | 0.00 | -0.58 | 0.60 | 14.4 | 0.60 |
| stage 1 (Cin, Q1, Rb1, strap, Le) | 0.55 | 6.99 | 0.99 | 28.5 | 1.59 |
| interstage (Lc1) | 0.61 | -1.38 | 1.42 | 8.6 | 1.85 |
| stage 2 (Cc, Rst, Q2, Rb2, strap, Le2) | 0.65 | 12.61 | 4.09 | 47.6 | 3.06 |
| output match (Lc2, Cout) | 0.67 | -1.80 | 1.86 | 0.9 | 3.08 |

Stage 2 is the largest contributor at every corner. Stage 1's available gain is only 7 dB at
28 GHz, so the second stage's noise, seen from a source reflection of 0.65, still adds
1.5 dB. The table below gives the model's totals at each corner against the whole IP in the
same run (run E) and against the `.noise` bench (run A).

| corner | S21 model (dB) | S21 whole IP (dB) | difference (dB) | NF model (dB) | NF whole IP, `.sp` (dB) | NF at 28 GHz, `.noise` (dB) |
|---|---|---|---|---|---|---|
| tt | 15.75 | 15.84 | 0.10 | 3.08 | 3.07 | 3.07 |
| ss_hot | 13.84 | 13.88 | 0.04 | 3.94 | 3.94 | 3.94 |
| ss_cold | 15.03 | 15.08 | 0.05 | 3.12 | 3.12 | 3.12 |
| ff_cold | 17.10 | 17.29 | 0.19 | 2.51 | 2.51 | 2.51 |

The model's S21 reads 0.04-0.19 dB below the whole IP, which is what the blocks' separate
decoupled supplies and the grounded couplings leave out. The shares of F - 1 at the four corners
are drawn below.

![Noise budget at the locked corners](noise_budget.png)

*Each block's share of F - 1 at 28 GHz at tt, ss_hot, ss_cold and ff_cold, with the model's
noise figure above each bar. Run E: `make plots` (python3 -m jonvel.plots budget).*

## 8. Linearity

The input IP3 at 28 GHz is given by the cascade model at every corner (run E) and by a
transistor two-tone sweep of the whole IP at tt and at the model's worst corner, ff_cold
(`make ip3-sweep`, runs/ip3_sweep.txt). Both use two tones 1 GHz apart (27.5 and 28.5 GHz),
take the smaller tone and the worse IM3 side, fit three or more levels with slopes checked
against 1 and 3 dB/dB, and hold the figure between two 2 ns windows and between a 0.25 ps step
at reltol 1e-6 and a 0.125 ps step at 1e-7. Levels are per tone, as available power from 50 ohm.

The model runs each stage in place. Stage 1 is driven from the 50 ohm source through Lb with
stage 2 as its load, and its intercept is read on c1. Stage 2 is driven by tones held on c1
with the output match and 50 ohm as its load. The two intercepts are then cascaded with the
voltage gain to c1, their IM3 taken in phase. The table below gives the model's figures.

| corner | IIP3, model (dBm) | stage 1's own IIP3 (dBm) | stage 2's intercept on c1 (dBV) | gain to c1 (dB) |
|---|---|---|---|---|
| tt | -6.51 | -2.76 | -3.38 | 4.74 |
| ss_hot | -4.53 | +0.57 | -3.42 | 3.47 |
| ss_cold | -6.56 | -1.95 | -4.64 | 4.07 |
| ff_cold | -7.30 | -4.13 | -2.64 | 5.78 |

ff_cold, where stage 1 has the most gain, is the worst corner, with 2.7 dB of margin to the
-10 dBm limit. The sweep and the input 1 dB compression point at tt and ff_cold are given
below. The compression point comes from a single 28 GHz tone stepped by 1 dB, with the gain read
after a 10 ns settle.

| corner | IIP3, sweep (dBm) | sweep levels (dBm) | each level's own figure (dBm) | IIP3, model (dBm) | model less sweep (dB) | input P1dB (dBm) | output at P1dB (dBm) |
|---|---|---|---|---|---|---|---|
| tt | -5.86 | -35 to -27 | -4.38 to -4.81 | -6.51 | -0.65 | -12.74 | +2.08 |
| ff_cold | -8.51 | -37 to -29 | -7.36 to -7.69 | -7.30 | +1.21 | -11.86 | +4.41 |

At these levels IM3 rises by 3.08-3.10 dB/dB, a little faster than a cubic, so the fitted lines
meet 1-1.5 dB below the figure that each level gives alone. The sweep's fitted figure is
therefore the pessimistic one. At ff_cold the model reads 1.21 dB above the fitted sweep and
0.06 dB above the lowest level's own figure; at tt it reads below both. Held against the
fitted sweep, ff_cold keeps 1.5 dB of margin to the limit.
The input P1dB lies above the largest safe input of section 5 (-20.75 dBm at ff_cold, -17.5 dBm
at tt), so it describes the gain's compression only and is not an operating level.

## 9. Stability

The table below gives the least Rollet K and the largest |Delta| over 1-60 GHz at each corner,
with the frequency of the least K, from run A (extracted core, 20 pH between the grounds, the
platform's supply impedance).

| corner | K min | at (GHz) | \|Delta\| max | mu min | at (GHz) |
|---|---|---|---|---|---|
| tt | 2.126 | 31.3 | 0.972 | 1.0002 | 1.3 |
| ss_hot | 2.653 | 30.8 | 0.963 | 1.0002 | 1.3 |
| ss_cold | 2.209 | 30.5 | 0.969 | 1.0002 | 1.3 |
| ff_cold | 1.822 | 32.1 | 0.976 | 1.0002 | 1.5 |

K above 1 with |Delta| below 1 over 1-60 GHz makes the IP unconditionally stable between
passive terminations at every corner. The load-side stability factor
mu = (1 - |S11|^2) / (|S22 - Delta conj(S11)| + |S12 S21|) stays above 1 as well. It comes
closest to 1 at 1.3-1.5 GHz, where the AC-coupled input reflects nearly all the power (|S11|
-0.27 dB at 1.3 GHz at tt). There the nearest unstable load lies just outside the rim of the
chart. The curves are below.

![Rollet K and mu at the locked corners](k_mu_corners.png)

*Rollet K (log scale) and the load-side mu over 1-60 GHz at tt, ss_hot, ss_cold and ff_cold,
extracted core, 20 pH between vssi and vss. Run A: `make plots` (python3 -m jonvel.plots
corners), from `signoff sim signoff/jonvel.toml sp noise --corner tt,ss_hot,ss_cold,ff_cold
--samples 0 --out build/plots -j 3`.*

Two records give the margins behind these figures. `make k-margin` (runs/k_margin.txt) adds
1 fF base-collector across each of the Q1 and Q2 arrays, as a drawn overlap would. K stays at
1.780 or more on the extracted core (1.822 as built, ff_cold) and at 1.531 or more on the
schematic core. `make ground-sweep` (runs/ground_sweep.txt, extracted core) scans the
inductance between vssi and vss from 0 to 200 pH in 10 pH steps, and K stays above 1 at every
corner up to 200 pH, the largest tried. Its least K at 0, 10 and 20 pH is given below.

| corner | K at 0 pH | K at 10 pH | K at 20 pH | largest inductance with K > 1 |
|---|---|---|---|---|
| tt | 2.131 | 2.128 | 2.126 | 200 pH or more |
| ss_hot | 2.668 | 2.660 | 2.653 | 200 pH or more |
| ss_cold | 2.217 | 2.212 | 2.209 | 200 pH or more |
| ff_cold | 1.822 | 1.821 | 1.822 | 200 pH or more |

The idle output after a 1 mV kick stays below 0.07 uV rms at every corner (section 6), so the
amplifier shows no oscillation of its own in the transient bench.

## 10. Mismatch, plan corners and crossings

A run of 300 fixed-seed mismatch samples at tt (`make mismatch300`, runs/mismatch300.txt, the
core extracted by signoff from build/layout/jonvel_core.gds) gives the spread below.

| figure | nominal | least | greatest | sigma |
|---|---|---|---|---|
| S21, lowest over the band (dB) | 15.363 | 14.983 | 15.741 | 0.128 |
| S11, highest over the band (dB) | -11.448 | -12.660 | -10.135 | 0.452 |
| S22, highest over the band (dB) | -11.877 | -14.581 | -9.452 | 0.833 |
| Rollet K, lowest over 1-60 GHz | 2.126 | 2.070 | 2.199 | 0.019 |
| \|Delta\|, highest over 1-60 GHz | 0.972 | 0.970 | 0.973 | 0.0005 |
| tone gain (dB) | 15.749 | 15.452 | 16.018 | 0.101 |
| idle supply current (mA) | 9.952 | 9.234 | 11.377 | 0.341 |
| DC power (mW) | 11.943 | 11.080 | 13.653 | 0.410 |

The idle supply current spreads by 3.4 % (sigma/mean) over the 300 samples. Every sample
meets the specification's limit on each figure above.

The IP as built was also run at the plan's twelve corners (slow, typical and fast process, at
1.15 and 1.25 V, at 0 and 70 C) by `make front-corners` (runs/front_corners.txt), and at eight
crossings of the ranges (slow and cold, fast and hot at low supply, passives against
transistors) by `make crossings` (runs/crossings.txt). Both use the extracted core, and no run
misses a row. The worst figure of each is given below.

| figure | plan's twelve corners | where | eight crossings | where |
|---|---|---|---|---|
| S21, lowest over the band (dB) | 13.309 | slow, 1.15 V, 70 C | 13.388 | slow, 1.25 V, 70 C |
| noise figure, highest (dB) | 3.993 | slow, 1.25 V, 70 C | 3.993 | slow, 1.25 V, 70 C |
| S11, highest (dB) | -8.970 | fast, 1.25 V, 0 C | -9.318 | fast, 1.25 V, 70 C |
| S22, highest (dB) | -9.081 | fast, 1.25 V, 0 C | -9.250 | fast, 1.25 V, 70 C |
| Rollet K, lowest | 1.820 | fast, 1.15 V, 0 C | 1.931 | fast HBT, slow R and C, 1.25 V, 0 C |
| \|Delta\|, highest | 0.976 | fast, 1.15 V, 0 C | 0.977 | fast HBT, slow R and C, 1.25 V, 0 C |
| S21 peak (GHz) | 25.90 to 27.80 | | 26.00 to 27.80 | |
| S21 slope over the band (dB) | 0.28 to 0.94 | | 0.28 to 0.94 | |

## 11. Area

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
| Lb | input series coil | 0.464 | 10.06 | 2,704 |
| Le | stage 1 emitter | 0.317 | 12.14 | 2,916 |
| Lc1 | stage 1 collector load | 0.239 | 11.86 | 2,809 |
| Le2 | stage 2 emitter | 0.035 | 3.82 | 361 |
| Lc2 | stage 2 collector load | 0.219 | 8.75 | 1,600 |

The coils' footprints add up to 10,390 um^2. Their placement around the core, and the spacing
that it needs, are not drawn, so no area of the whole IP is given.

## 12. Deliverables

`make deliverables` (python3 -m jonvel.deliver) writes the IP into build/deliverables/. It runs
`signoff sim signoff/jonvel.toml sp --corner tt,ss_hot,ss_cold,ff_cold --samples 0 --out
build/deliver -j 3` and checks that each run simulated the delivered extracted core. It then
runs benches/sp.sp on the delivered netlists at each corner, and the S-parameters must equal the
signed-off run's. It stops with a non-zero exit status on any missing file or failed run. The
files are listed below.

| file | contents |
|---|---|
| jonvel.sp | the IP, `jonvel rfin rfout vcc iref vssi vss`: core, coils and emitter straps (ip/jonvel.sp) |
| jonvel_core.sp | the core extracted from the layout (build/extracted/jonvel_core.spice), capacitance only |
| coil.sp | the coil pi model (ip/coil.sp) |
| coils.sp | the five coils' parameters (ip/coils.sp) |
| straps.sp | the emitter straps' series L and R from the drawing (ip/straps.sp) |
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
