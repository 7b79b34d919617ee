# Jonvel: 26.5-29.5 GHz low-noise amplifier on IHP SG13G2

## 1. Description

Jonvel amplifies a 26.5-29.5 GHz signal from a 50 ohm source into a 50 ohm load. It is the
receive front end of a 5G millimetre-wave radio and is delivered as a drop-in block. Two
common-emitter npn13G2 stages of eight unit devices each carry the gain. The input stage is
inductively degenerated, and the second stage sits behind a capacitive interstage match and
drives an output L-match. A current-mirror bias sets both stages from the platform's 1 mA
reference current. The IP has no logic and no trim, so it needs no configuration or calibration.
One static input, pd, powers it down while the radio transmits (section 15).

The IP has the following functions.

| function | how it is done |
|---|---|
| low-noise gain, 26.5-29.5 GHz | two common-emitter stages, S21 15.0 dB or more and NF 2.80 dB or less at every locked corner |
| 50 ohm input match | Lb and Cin to the degenerated base of Q1, with Le to vssi |
| 50 ohm output match | Lc2 and the series Cout from Q2's collector; rfout sits at 0 V DC |
| bias from a reference current | iref feeds a two-unit reference mirrored to both stages through rppd isolation |
| supply decoupling | a direct and a damped cap_cmim bank on the die (23 pF, and 15 pF through 3 ohm) |
| power-down | pd high takes the reference current and both bias nodes to vss and shunts Q2's input, through kit NMOS switches |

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
 lg ----> lna_gainstep at c1: Cdc from c1 to Msw's drain, Rsh from Msw's source to vss;
          Msw's gate from lg through Rlg with Clg, and Rpl holds lg low when open

 w*: the drawn paths' series resistance (ip/straps.sp), we1 and we2 with the emitter straps' L
 benches: source returns at vssi, load, supply and iref at vss; vssi to vss 20 pH
```

## 3. Ports

The subcircuit is `jonvel rfin rfout vcc iref pd lg vssi vss` (build/deliverables/jonvel.sp). Its
ports are listed below.

| port | direction | function |
|---|---|---|
| rfin | in | RF input, 50 ohm, AC coupled through Cin |
| rfout | out | RF output, 50 ohm, 0 V DC |
| vcc | supply | 1.15-1.25 V |
| iref | in | reference current, 1 mA from a current source on the supply |
| pd | in | power-down, static CMOS level on the supply: low on, high off (section 15) |
| lg | in | gain step, static CMOS level on the supply: low high gain, high low gain; its branch at c1 is Cdc, Msw and Rsh, a pull-down holds lg low when open, and with pd high a clamp holds the switch off. After power-up with lg low the switch's drain keeps the supply ramp's charge until it leaks off, and the figures of this datasheet hold after lg has first been driven high (section 16) |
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
| ss_hot | 0.847 | -15.3 % | -15.0 % | -15.7 % | -0.33 |
| ss_cold | 0.858 | -14.2 % | -13.9 % | -14.7 % | -0.25 |
| ff_cold | 0.971 | -2.9 % | -2.8 % | -3.1 % | -0.04 |

Such a mirror keeps S21 at 14.71 dB or more, at ss_hot. Its error comes from the 0.21-0.22 V
left across its output device at the slow corners. A platform that needs the full 1 mA must
hold it with 0.187 V across its source.

The IP has two ground pins, and each takes its own return path. vssi takes the input stage's
emitter coil Le and the substrate of Lb, so that stage 1's input loop closes at the source's
ground. vss takes the second stage's emitter coil Le2, the decoupling, the core's substrate and
the substrate of Lc1 and Lc2, where the load and the supply return. The two pins must be joined
outside the IP. Every figure in this datasheet was taken with 20 pH between them. K stays above
1 at every corner with up to 78.7 pH there (ff_cold, the least, section 9) and falls below 1
beyond it, so the platform must join vssi and vss through less than 78.7 pH.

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
| pd | driven low (0 V), from a logic output of 200 ohm on the same supply; every section but 15 |
| lg | driven low (0 V), high gain; every section |

The allowed supply ramp is from `make supply-ramp` (runs/supply_ramp.txt, extracted core). A
linear ramp of 1 ns, 10 ns, 100 ns, 1 us or 10 us keeps Q2's base-emitter voltage within the
kit's vbe_max and every unit's collector current within ikf at every corner, with iref rising
with the supply or 100 ns late. At worst Q2's base-emitter voltage peaks at 0.895 V (ss_cold,
100 ns ramp) and one unit carries 0.728 mA against an ikf of 2.25 mA (ss_hot, 100 ns ramp). 1 ns is the fastest ramp run, so faster
ramps are not rated.

## 5. Absolute maximum ratings

The input is rated at 28 GHz and at 5 GHz, on and with pd high, by `make input-ratings`
(runs/input_ratings.txt, benches/input_rating.sp on the extracted core at every locked corner).
A tone from 50 ohm starts on the operating point of the pd state and runs 20 ns, and each level
is held against the kit's limits from its npn13G2 card (showmod): vce_max, 1.6 V, on Q1's and
Q2's collector-emitter voltage, and vbe_max, 1.6 V, on both arrays' base-emitter voltage, forward
and reverse. Peaks are taken over the whole tone, first cycles included, and the levels are
bisected to 0.25 dB. The table below gives the largest input (dBm available at rfin) that holds
every limit.

On this drawing, with the gain step drawn, the record (runs/input_ratings.txt, make
input-ratings with five workers, 2026-12-23) rates the input at the worst corner as follows; the
per-corner table and the text after it are of the drawing before the gain step.

| input | rating (dBm) | corner | limit that sets it |
|---|---|---|---|
| 28 GHz, on (high gain) | -23.00 | ff_cold | Q2's Vce |
| 28 GHz, low gain (lg high) | -12.00 | ff_cold | Q2's Vce |
| 28 GHz, pd high | +1.50 | ff_cold | Q1's Vce (Q1's reverse Vbe alone: +4.00) |
| 5 GHz, on | -11.25 | ff_cold | Q2's Vce |
| 5 GHz, pd high | +3.50 | ff_cold | Q1's Vce (Q1's reverse Vbe alone: +6.50, ss_hot) |

Low gain raises the largest 28 GHz input by 11.00 dB at the worst corner (at least 8 dB is the
gain step's aim); at tt, ss_hot and ss_cold it is -10.00, -8.00 and -8.00 dBm. Every level ran
(2 at the retry setting), and the blocker's gain came back within 0.5 dB in 3.00 ns or less.
Behind the pad (section 17, runs/input_ratings_pad.txt) the ratings at ff_cold are -23.00 dBm on,
-11.00 dBm in low gain and +1.25 dBm with pd high (+3.75 dBm on the plan's limits alone), at the
pad; the ESD diodes conduct no measurable current at any of them. The input rating of
runs/input_ratings.txt was made on the drawing before the clamp, which changes nothing with pd
low.

| input | ff_cold | tt | ss_hot | ss_cold | rating | limit that sets it |
|---|---|---|---|---|---|---|
| 28 GHz, on | -23.75 | -20.50 | -16.75 | -18.00 | -23.75 | Q2's Vce |
| 28 GHz, pd high | +1.00 | +1.50 | +2.00 | +2.25 | +1.00 | Q1's Vce |
| 5 GHz, on | -11.75 | -9.50 | -7.00 | -8.00 | -11.75 | Q2's Vce |
| 5 GHz, pd high | +3.50 | +3.50 | +3.50 | +4.00 | +3.50 | Q1's Vce |

On, Q2's collector swings about the supply through Lc2, and the amplified signal takes it past
vce_max first, most at ff_cold where the gain is highest. The on-state rating therefore lies
10 dB under the input compression point (section 8). Powered down, the input reaches Q1's base
through Cin, and b1 is held at vss only through Rb1, so the tone's positive peaks turn Q1 on.
Its current pulses ring c1 through Lc1 above the supply, and Q1's Vce passes vce_max before any
base-emitter limit does. Without Q1's Vce the pd-high rating would be set by Q1's reverse Vbe,
at +4.25 dBm (28 GHz) and +6.75 dBm (5 GHz). 10 of the rating runs stopped with 'timestep too
small' and ran at the retry setting (a capped step with a tighter tolerance), and every level
ran. The supply and temperature are rated only over the operating conditions of section 4,
because no run was made outside them.

The arrays' high-injection knee ikf (2.25 mA a unit) is a knee of the model, not a limit, so the
unit currents are given below at each rating, not rated.

| input | Q1 peak (mA a unit) | Q2 peak (mA a unit) | largest ratio to ikf |
|---|---|---|---|
| 28 GHz, on | 0.62-0.72 | 1.20-1.65 | 0.73 (ss_hot) |
| 28 GHz, pd high, at Q1's reverse-Vbe rating | 1.62-1.94 | 0.03-0.19 | 0.86 (ss_hot) |
| 5 GHz, on | 2.47-3.28 | 2.40-2.65 | 1.46 (ss_hot) |
| 5 GHz, pd high, at Q1's reverse-Vbe rating | 4.82-6.44 | 0.03-0.04 | 2.86 (ff_cold) |

In transmit the platform's T/R switch must keep the leakage that reaches rfin at 28 GHz, with
pd high, at or below +1.00 dBm available (ff_cold). A transmitter of P dBm therefore needs at
least P - 1 dB of isolation from its output to rfin.

A strong signal while on leaves no lasting change. With a -30 dBm 28 GHz tone throughout, a
-10 dBm burst at 27 GHz for 100 ns (benches/blocker.sp) compresses the gain, and the small
tone's gain comes back within 0.5 dB of its settled value within the times below after the
burst ends. The burst lies above this section's on-state rating, so the figure describes
recovery from an overload, not a permitted condition.

| corner | small-tone gain before the burst (dB) | during its last 5 ns (dB) | settled (dB) | recovery (ns) |
|---|---|---|---|---|
| ff_cold | 19.60 | 13.07 | 19.81 | 2.5 |
| tt | 17.81 | 12.59 | 18.01 | 2.0 |
| ss_hot | 15.76 | 12.15 | 15.95 | 1.5 |
| ss_cold | 16.80 | 12.11 | 17.00 | 1.5 |

The gains before and during the burst are read on a capped, unheld step, which reads the tone
about 0.15 dB low, so they lie that much under the settled gain. `make overdrive`
(runs/overdrive.txt) gives the 28 GHz on-state rating against Q2's Vce alone, with the same
result at every corner.

## 6. Results at every corner

The corners are those locked for sign-off. tt is typical at 1.20 V and 27 C. ss_hot and
ss_cold are slow (HBT, resistors and capacitors at wcs) at 1.15 V, at 70 C and 0 C. ff_cold is
fast (bcs) at 1.25 V and 0 C. Every figure is of the extracted core and comes from one of the
runs below, made on the drawing before the gain step. On this drawing, with the gain step and
its clamp drawn, the README's results table gives every locked row at every corner from the
clean-clone CI run of commit 0e505f0 (run C of section 16): S21 15.40 dB or more, NF 2.91 dB or
less, S11 -12.61 dB or less, S22 -21.44 dB or less, K 1.605 or more, IIP3 -7.15 dBm or more.

| run | command |
|---|---|
| A | `make plots`, that is `signoff sim signoff/jonvel.toml sp noise --corner tt,ss_hot,ss_cold,ff_cold --samples 0 --out build/plots -j 3` |
| B | `signoff sim signoff/jonvel.toml tran --corner tt,ss_hot,ss_cold,ff_cold --samples 0 --out build/datasheet/corners -j 3` |
| C | `signoff sim signoff/jonvel.toml sp tran --corner tt --samples 20 --out build/datasheet/mismatch -j 3` |
| D | `signoff sim signoff/jonvel_core.toml sp --corner tt,ss_hot,ss_cold,ff_cold --samples 0 --out build/datasheet/core -j 3` |
| E | `make plots` (its second step, python3 -m jonvel.plots budget), that is `signoff sim signoff/jonvel.toml model --corner tt,ss_hot,ss_cold,ff_cold --samples 0 --out build/model_sim -j 3` |
| F, G | the power-down benches and sp with pd high (section 15) |

The same figures, to every printed digit, are in the last whole sign-off report
(`signoff run signoff/jonvel.toml`, build/signoff/jonvel/spec/values.csv). The model's rows
come from the cascade model of section 7, fed at each corner by block runs on the extracted
core. The table gives every
row of the specification, the project's own rows and the plan's band rows. A dash marks a row
that is judged at tt alone.

| row | limit | tt | ss_hot | ss_cold | ff_cold | view | run |
|---|---|---|---|---|---|---|---|
| S21, lowest over the band (dB) | >= 12 | 17.06 | 15.04 | 16.06 | 18.83 | extracted | A |
| noise figure, highest over the band, 290 K source (dB) | <= 6 | 2.09 | 2.80 | 2.20 | 1.63 | extracted | A |
| S11, highest over the band (dB) | <= -8 | -21.03 | -25.25 | -21.37 | -18.60 | extracted | A |
| S22, highest over the band (dB) | <= -8 | -15.26 | -16.73 | -16.40 | -13.65 | extracted | A |
| Rollet K, lowest over 1-60 GHz | > 1 | 1.784 | 2.109 | 1.822 | 1.606 | extracted | A |
| \|Delta\|, highest over 1-60 GHz | < 1 | 0.972 | 0.963 | 0.969 | 0.976 | extracted | A |
| DC power, iref included (mW) | <= 15 at tt | 11.98 | 11.88 | 11.63 | 11.99 | extracted | B |
| transient gain of a -30 dBm 28 GHz tone (dB) | >= 12 | 18.02 | 15.96 | 17.00 | 19.81 | extracted | B |
| S21 from .sp against .ac at 28 GHz (dB) | <= 0.1 | 0.00 | 0.00 | 0.00 | 0.00 | extracted | A |
| S21 in 20 mismatch samples, worst (dB) | >= 12 | 16.75 | - | - | - | extracted | C |
| idle supply current spread, 20 samples (sigma/mean) | <= 0.05 | 0.032 | - | - | - | extracted | C |
| input IP3 at 28 GHz (dBm) | >= -10 | -6.91 | -4.88 | -6.74 | -7.98 | model | E |
| model S21 against the transistors at 28 GHz (dB) | <= 1 | 0.10 | 0.08 | 0.09 | 0.10 | model | E |
| stretch: noise figure at tt (dB) | <= 4 | 2.09 | - | - | - | extracted | A |
| stretch: S21 at tt (dB) | >= 15 | 17.06 | - | - | - | extracted | A |
| core_s21, the drawn core's own row (dB) | >= 12 | 17.06 | 15.04 | 16.06 | 18.83 | extracted | D |
| idle output rms after a 1 mV kick (uV), project row | <= 1 | 0.066 | 0.057 | 0.069 | 0.078 | extracted | B |
| S21 at 28 GHz (dB) | | 18.12 | 16.05 | 17.09 | 19.91 | extracted | A |
| noise figure at 28 GHz (dB) | | 2.04 | 2.72 | 2.14 | 1.61 | extracted | A |
| S21 at 28 GHz, cascade of the blocks (dB) | | 18.21 | 16.13 | 17.18 | 20.01 | model | E |
| noise figure at 28 GHz, Friis over the blocks (dB) | | 2.04 | 2.72 | 2.14 | 1.61 | model | E |
| S21 peak, 20-36 GHz (GHz), plan | in band | 23.5 | 22.7 | 22.8 | 24.3 | extracted | A |
| S21 slope over the band (dB), plan | < 1 | 2.10 | 2.03 | 2.09 | 2.10 | extracted | A |
| Q1 collector current (mA) | | 3.715 | 3.599 | 3.654 | 3.832 | extracted | A |
| Q2 collector current (mA) | | 5.331 | 5.722 | 5.541 | 4.903 | extracted | A |
| idle supply current, iref included (mA) | | 9.984 | 10.331 | 10.110 | 9.596 | extracted | B |

The DC power row is bound at tt only, and the other corners are given for the platform's budget.
S21 peaks at 22.7-24.3 GHz and falls by about 2.1 dB across the band at every corner, so the
plan's in-band peak is not met. The band's lowest S21 therefore lies at 29.5 GHz. The design
keeps both matches at -13.6 dB or better at every corner and the noise figure at 2.8 dB or
less instead, as the design notes record (note 49). The least margin of a locked row is the
input IP3 at ff_cold, 2.02 dB. The power-down switches, drawn and off, cost 0.09-0.11 dB of S21
against the drawing before them (design notes, note 52).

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
(0.59 fF of coupling between blocks is grounded at both ends). It runs each signal-path block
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
| stage 2 (Cc, Rst, Q2, Rb2, emitter path, Le2) | 0.55 | 12.06 | 2.24 | 22.4 | 2.04 |
| output match (Lc2, collector path, Cout) | 0.48 | -0.75 | 0.77 | 0.4 | 2.04 |

Stage 1 is the largest contributor. The coils of Q about 14.5-15 at 28 GHz (section 13) keep
the input match's loss to 0.41 dB and the interstage's to 0.88 dB, and stage 1's 8.3 dB of
available gain leaves stage 2 a fifth of F - 1. The table below gives the model's totals at
each corner against the whole IP in the same run (run E) and against the `.noise` bench (run A).

| corner | S21 model (dB) | S21 whole IP (dB) | difference (dB) | NF model (dB) | NF whole IP, `.sp` (dB) | NF at 28 GHz, `.noise` (dB) |
|---|---|---|---|---|---|---|
| tt | 18.21 | 18.12 | 0.10 | 2.04 | 2.04 | 2.04 |
| ss_hot | 16.13 | 16.05 | 0.08 | 2.72 | 2.72 | 2.72 |
| ss_cold | 17.18 | 17.09 | 0.09 | 2.14 | 2.14 | 2.14 |
| ff_cold | 20.01 | 19.91 | 0.10 | 1.61 | 1.61 | 1.61 |

The model's S21 reads 0.08-0.10 dB above the whole IP, which is what the blocks' separate
decoupled supplies and the grounded couplings leave out. The shares of F - 1 at the four corners
are drawn below.

![Noise budget at the locked corners](noise_budget.png)

*Each block's share of F - 1 at 28 GHz at tt, ss_hot, ss_cold and ff_cold, with the model's
noise figure above each bar. Run E: `make plots` (python3 -m jonvel.plots budget).*

## 8. Linearity

The input IP3 at 28 GHz is given by the cascade model at every corner in both gain states
(run M: `signoff sim signoff/jonvel.toml model` at the four locked corners on the drawn,
extracted core with the gain step, before its clamp, build/sim_model4; the sweep's records
below hold the model's run on this drawing, within 0.02 dB of run M), which holds the locked row and the gain
step's rows gs_ip3 and gs_model_s21, and by a transistor two-tone sweep of the whole IP (`make
ip3-sweep`, runs/ip3_sweep.txt, and `make ip3-sweep LG=1`, runs/ip3_sweep_lg.txt), both run on
this drawing with the clamp (commit 71d8392, 2026-12-23). Both use two tones 1 GHz apart
(27.5 and 28.5 GHz) and take the smaller tone and the worse IM3 side. Levels are per tone, as
available power from 50 ohm.

The model runs each stage in place. Stage 1 is driven from the 50 ohm source through Lb with
stage 2 as its load, in each gain state, and is read on c1. Stage 2 is driven by tones held on
c1 with the output match and 50 ohm as its load, and again with small tones at 1 GHz and at
twice each tone added on c1. The IIP3 is the sum at rfout, with phases, of stage 1's IM3
through stage 2, stage 2's own IM3 and stage 2's mixing of stage 1's second-order products on
c1 (design notes, note 67). Every level sits 40-70 dB under the tones, three levels 3 dB apart
(note 74), every run holds its time step, and each product is taken at zero tone power on a
line through the levels. The whole IP's column is read at rfout in the same stage-1 runs.

| corner | IIP3, model, high gain (dBm) | whole IP, same runs (dBm) | IIP3, model, low gain (dBm) | whole IP, same runs (dBm) | rise (dB) | stage 1's own IIP3 (dBm) | stage 2's intercept on c1 (dBV) | gain to c1 (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | -4.94 | -4.92 | +0.38 | +0.42 | 5.33 | +1.42 | -0.08 | 7.07 |
| ss_hot | -3.05 | -3.05 | +1.28 | +1.31 | 4.33 | +5.44 | +0.14 | 5.59 |
| ss_cold | -3.65 | -3.63 | +1.17 | +1.21 | 4.83 | +4.51 | -0.09 | 6.14 |
| ff_cold | -7.16 | -7.18 | -0.65 | -0.62 | 6.52 | -2.19 | -0.56 | 8.46 |

ff_cold, where stage 1 has the most gain, is the worst corner, with 2.84 dB of margin to the
-10 dBm limit; the low-gain state lies 4.33 dB or more above high gain's at every corner (row
gs_ip3, at least 3.5 dB). The model's S21 at 28 GHz lies within 0.12 dB of the whole IP's in
high gain and 0.011 dB in low gain (rows model_s21 and gs_model_s21).

The sweep steps the tones from -42 to -21 dBm in 3 dB steps with the time step held (0.25 ps
at reltol 1e-7 and 0.125 ps at 1e-8, and 0.0625 ps at the fit's lowest level). It fits the
longest run of four or more neighbouring levels where IM3 sits 40-70 dB under the tones and
both settings agree within 0.05 dB, leaving out a level whose steps ngspice cut (design notes,
notes 68, 69 and 81). Each tone's gain and each IM3 side go on a line against the tone power,
and the figure is taken at zero power, as in the model. Its tolerance is the largest of its move
between the two time windows, between the settings and at the finer step, and must stay under
0.1 dB. The model's column below is the model's own run in the same record.

| corner | state | IIP3, sweep (dBm) | tolerance (dB) | levels fitted (dBm) | IIP3, model (dBm) | model less sweep (dB) | input P1dB (dBm) |
|---|---|---|---|---|---|---|---|
| tt | high gain | -4.92 | 0.01 | -39 to -30 | -4.93 | -0.01 | -14.79 |
| ss_hot | high gain | -3.05 | 0.01 | -36 to -27 | -3.04 | +0.01 | -14.20 |
| ss_cold | high gain | -3.65 | 0.01 | -36 to -27 | -3.64 | +0.00 | -14.68 |
| ff_cold | high gain | -7.15 | 0.01 | -42 to -33 | -7.15 | +0.00 | -14.20 |
| tt | low gain | +0.41 | 0.00 | -33 to -24 | +0.39 | -0.03 | -9.98, not settled |
| ss_hot | low gain | +1.30 | 0.01 | -33 to -24 | +1.28 | -0.01 | -10.87, not settled |
| ss_cold | low gain | +1.19 | 0.01 | -33 to -24 | +1.18 | -0.01 | -10.45, not settled |
| ff_cold | low gain | -0.62 | 0.01 | -33 to -24 | -0.64 | -0.02 | -7.98, not settled |

The model lies within 0.03 dB of the transistors at every corner in both states, and the
low-gain intercept lies 4.35-6.53 dB above high gain's in the sweep. Straight lines through the
same levels would read 0.55-1.52 dB lower, since the fifth order still bends IM3 there (slopes
3.028-3.085). The compression point comes from a single 28 GHz tone stepped by 1 dB, with the gain
read after a 10 ns settle. In low gain the gain still moves 0.023-0.032 dB between the two
windows, against the record's 0.02 dB, so the bracket is printed as not settled
(signoff/pending, lg_p1db). The compression point lies above the largest safe input of section
5 (-23.00 dBm at ff_cold in high gain, -12.00 dBm in low gain), so it describes the gain's
compression only and is not an operating level.

## 9. Stability

The table below gives the least Rollet K and the largest |Delta| over 1-60 GHz at each corner,
with the frequency of the least K, on the extracted core with the gain step and its clamp drawn,
20 pH between the grounds and the platform's supply impedance. K and |Delta| are those of the
clean-clone CI run of commit 0e505f0 (run C of section 16). The frequencies and mu come from
run S, `python3 -m jonvel.plots stability` on commit 36fc42f, which runs `signoff sim
signoff/jonvel.toml sp --corner tt,ss_hot,ss_cold,ff_cold --samples 0 --out build/plots -j 3`.
The commits since 0e505f0 change no circuit, layout or bench, so run S is on the same drawing,
and it reads the same K and |Delta| to the printed digit.

| corner | K min | at (GHz) | \|Delta\| max | mu min | at (GHz) |
|---|---|---|---|---|---|
| tt | 1.678 | 21.2 | 0.972 | 1.0004 | 1.3 |
| ss_hot | 1.852 | 20.8 | 0.963 | 1.0005 | 1.2 |
| ss_cold | 1.682 | 20.6 | 0.969 | 1.0004 | 1.2 |
| ff_cold | 1.605 | 21.8 | 0.976 | 1.0003 | 1.3 |

K above 1 with |Delta| below 1 over 1-60 GHz makes the IP unconditionally stable between
passive terminations at every corner. The load-side stability factor
mu = (1 - |S11|^2) / (|S22 - Delta conj(S11)| + |S12 S21|) stays above 1 as well. It comes
closest to 1 at 1.2-1.3 GHz, where the AC-coupled input reflects nearly all the power. There the nearest unstable load lies just outside the rim of the
chart. The curves are below.

![Rollet K and mu at the locked corners](k_mu_corners.png)

*Rollet K (log scale) and the load-side mu over 1-60 GHz at tt, ss_hot, ss_cold and ff_cold,
extracted core with the gain step and its clamp drawn, 20 pH between vssi and vss. Run S:
`python3 -m jonvel.plots stability`.*

Two records give the margins behind these figures. `make k-margin` (runs/k_margin.txt), made on
the drawing before the gain step, adds 1 fF base-collector across each of the Q1 and Q2 arrays,
as a drawn overlap would. There K stayed at 1.576 or more on the extracted core (1.606 as built,
ff_cold) and at 1.238 or more on the schematic core. `make ground-sweep` (runs/ground_sweep.txt,
extracted core, made on commit 36fc42f) scans the inductance between vssi and vss from 0 to
200 pH in 10 pH steps and bisects the first step at which K falls to 1. Its least K at 0, 10 and
20 pH and the largest inductance are given below.

| corner | K at 0 pH | K at 10 pH | K at 20 pH | largest inductance with K > 1 |
|---|---|---|---|---|
| tt | 1.728 | 1.705 | 1.678 | 83.8 pH |
| ss_hot | 1.916 | 1.885 | 1.852 | 96.2 pH |
| ss_cold | 1.735 | 1.710 | 1.682 | 85.6 pH |
| ff_cold | 1.642 | 1.625 | 1.605 | 78.7 pH |

Its K at 20 pH equals run C's. Beyond the largest inductance K falls below 1, and the IP is no
longer unconditionally stable, so vssi and vss must be joined through less than 78.7 pH
(section 3).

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
corner, with pd and lg low, with pd high and with lg high, and holds every bus and via cluster
to its limit. The
items nearest their limits are given below.

| item | corner | current (mA) | ratio to the limit |
|---|---|---|---|
| Q2's collector finger, Metal1 1.95 um, one unit | ss_hot | 0.715 | 0.37 |
| the reference's collector finger, Metal1, one unit | ff_cold | 0.497 | 0.26 |
| Q1's collector finger, Metal1, one unit | ff_cold | 0.479 | 0.25 |
| Q2's TopVia1 landing on its collector bus, 4 cuts, one unit | ss_hot | 0.806 | 0.15 |
| Q2's TopMetal1 collector strap, 3 um run to the pad | ss_hot | 5.722 | 0.13 |
| Mr's Metal1 source strip, 1.2 um, pd high | ff_cold | 0.47 | 0.40 |
| Mr's Metal2 drain strap, 1.2 um, pd high | ff_cold | 0.95 | 0.40 |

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
high-end values and none. The high-end values move S11 at ff_cold from -18.60 to -18.59 dB,
S21 at ss_hot from 15.04 to 14.85 dB and NF at tt from 2.09 to 2.17 dB, and every locked row
still holds at every corner.

The gain step's branch adds four drawn paths in series with its devices inside the core. No
port reaches them, so ip/straps.sp counts them for the record only, and the extracted core runs
without them. They add 1.53 ohm at the typical values and 2.47 ohm at the high-end values to
the branch's 55 ohm, and their effect on the step has not been run yet. The table below gives
each path.

| path | typical (ohm) | kit's high-end values (ohm) | drawn |
|---|---|---|---|
| cdc: the collector strap to Cdc's top plate | 0.005 | 0.006 | 5.3 um of TopMetal1, 19.4 um wide |
| gd: Cdc's bottom plate to Msw's drains | 0.967 | 1.783 | a Metal1-Metal5 bar of 60 cuts a level, 5 Metal1 drain strips |
| gs: Msw's sources to Rsh | 0.451 | 0.553 | 6 Metal1 source strips, a 2 um Metal1 bar |
| sh: Rsh's far end to the vss bus | 0.104 | 0.125 | 8.4 um of Metal1 and Metal2, 4 um wide |

## 11. RF port loading

rfin and rfout are bare ports and carry no ESD protection; the padded view of section 17 adds a
pad, the kit's 2 kV diode pair and a shunt coil at each. A platform that puts a pad, ESD
diodes or a switch ahead of them adds shunt capacitance, which detunes both matches.
`make pad-sweep` (runs/pad_sweep.txt, benches/sp.sp and noise.sp with cpad_in or cpad_out,
extracted core, 10 fF steps) adds a capacitor at one port, from rfin to vssi or from rfout to
vss, and gives the largest that each port holds at each corner; LG=1 runs the same with lg
high and judges the gain step's own rows (runs/pad_sweep_lg.txt). The table below gives both,
from runs on this drawing, the gain step and its clamp drawn (2026-12-23 23:31 UTC, commit
b42ce96); the figures are those of the drawing before the clamp, 10 fF for 10 fF.

| port | state | rows held | tt | ss_hot | ss_cold | ff_cold | row that binds |
|---|---|---|---|---|---|---|---|
| rfin | high gain | every locked row | 90 fF | 100 fF | 90 fF | 80 fF | S11 |
| rfin | high gain | S11 and S22 at -10 dB or better too | 70 fF | 80 fF | 70 fF | 60 fF | S11 |
| rfout | high gain | every locked row | 90 fF | 100 fF | 100 fF | 90 fF | S22 |
| rfout | high gain | S11 and S22 at -10 dB or better too | 70 fF | 80 fF | 70 fF | 60 fF | S22 |
| rfin | low gain | every low-gain row | 0 fF | none | none | none | S11 at tt (-9.84 dB at 10 fF) |
| rfout | low gain | every low-gain row | 110 fF | none | none | none | S22 at tt (-9.98 dB at 120 fF) |

In high gain rfin therefore holds 80 fF and rfout 90 fF over every corner with the locked rows
met; S21, NF, K and |Delta| do not bind up to 120 fF. In low gain the bare IP already misses
its NF row at ss_hot and ss_cold and its S11 row at ff_cold (section 16), so no capacitance
holds every low-gain row there, and at tt rfin's S11 crosses -10 dB at 10 fF. A pad with the
kit's 2 kV diode pair (about 86 fF at each port) exceeds rfin's figure in high gain, so a
platform that needs ESD at these ports must resonate its pad's capacitance out with a shunt
coil to the port's ground, as the padded view does (section 17).

## 12. Mismatch, plan corners and crossings

A run of 300 fixed-seed mismatch samples at tt (`make mismatch300`, runs/mismatch300.txt, the
core extracted by signoff from build/layout/jonvel_core.gds) gives the spread below.

| figure | nominal | least | greatest | sigma |
|---|---|---|---|---|
| S21, lowest over the band (dB) | 17.061 | 16.604 | 17.660 | 0.179 |
| S11, highest over the band (dB) | -21.034 | -22.216 | -17.447 | 0.663 |
| S22, highest over the band (dB) | -15.257 | -17.427 | -13.130 | 0.870 |
| Rollet K, lowest over 1-60 GHz | 1.784 | 1.765 | 1.814 | 0.008 |
| \|Delta\|, highest over 1-60 GHz | 0.972 | 0.971 | 0.974 | 0.0006 |
| tone gain (dB) | 18.018 | 17.559 | 18.638 | 0.183 |
| idle supply current (mA) | 9.984 | 9.102 | 11.055 | 0.341 |
| DC power (mW) | 11.980 | 10.922 | 13.265 | 0.409 |

The idle supply current spreads by 3.4 % (sigma/mean) over the 300 samples. Every sample
meets the specification's limit on each figure above.

That record is of the drawing before the gain step. On this drawing, with the gain step and its
clamp drawn, `make mismatch-states` (runs/mismatch_states.txt, 2026-12-23) runs the same 300
samples at tt in both gain states: the step bench (both states from one operating point), and
the bare IP beside the padded view (section 17) in pad_sp and pad_noise, with lg low and with
lg high. signoff draws each instance's mismatch by the sample's fixed seed, so a sample number
is the same draw of the bare IP in every bench and state, and the padded view, a second
instance in its deck, draws its own. The table gives each figure's nominal value, mean, sigma
and worst sample (`python3 -m jonvel.mismatch` names the lowest and highest of each).

| figure | nominal | mean | sigma | worst sample |
|---|---|---|---|---|
| bare, high gain: S21, lowest in band (dB) | 17.519 | 17.522 | 0.165 | 17.039 (sample 179) |
| bare, high gain: S11, highest in band (dB) | -13.705 | -13.767 | 0.659 | -12.043 (sample 253) |
| bare, high gain: S22, highest in band (dB) | -23.210 | -23.011 | 0.857 | -20.426 (sample 282) |
| bare, high gain: NF, highest in band (dB) | 2.140 | 2.141 | 0.008 | 2.165 (sample 200) |
| bare: stage 1's current (mA), lowest | 3.735 | 3.731 | 0.127 | 3.450 (sample 80) |
| bare: stage 1's current (mA), highest | 3.735 | 3.731 | 0.127 | 4.095 (sample 232) |
| bare: stage 2's current (mA), lowest | 5.333 | 5.331 | 0.208 | 4.862 (sample 80) |
| bare: stage 2's current (mA), highest | 5.333 | 5.331 | 0.208 | 6.224 (sample 19) |
| bare: the step at 28 GHz (dB), lowest | 10.053 | 10.057 | 0.114 | 9.723 (sample 208) |
| bare: the step at 28 GHz (dB), highest | 10.053 | 10.057 | 0.114 | 10.356 (sample 264) |
| bare, low gain: S21, lowest in band (dB) | 8.044 | 8.044 | 0.109 | 7.763 (sample 193) |
| bare, low gain: S11, highest in band (dB) | -10.653 | -10.638 | 0.266 | -9.857 (sample 237) |
| bare, low gain: S22, highest in band (dB) | -11.083 | -11.076 | 0.234 | -10.315 (sample 264) |
| bare, low gain: NF, highest in band (dB) | 5.934 | 5.935 | 0.053 | 6.075 (sample 53) |
| padded, high gain: S21, lowest in band (dB) | 16.906 | 16.905 | 0.158 | 16.512 (sample 173) |
| padded, high gain: S11, highest in band (dB) | -13.315 | -13.329 | 0.549 | -12.052 (sample 38) |
| padded, high gain: S22, highest in band (dB) | -18.697 | -18.554 | 0.975 | -15.832 (sample 203) |
| padded, high gain: NF, highest in band (dB) | 2.425 | 2.426 | 0.008 | 2.450 (sample 231) |
| padded: stage 1's current (mA), lowest | 3.735 | 3.735 | 0.139 | 3.374 (sample 280) |
| padded: stage 2's current (mA), lowest | 5.333 | 5.332 | 0.227 | 4.736 (sample 231) |
| padded, low gain: S21, lowest in band (dB) | 7.537 | 7.537 | 0.105 | 7.285 (sample 201) |
| padded, low gain: S11, highest in band (dB) | -9.557 | -9.555 | 0.164 | -9.104 (sample 74) |
| padded, low gain: S22, highest in band (dB) | -10.985 | -10.972 | 0.203 | -10.226 (sample 231) |
| padded, low gain: NF, highest in band (dB) | 6.323 | 6.324 | 0.058 | 6.512 (sample 231) |

In high gain every sample of the bare IP and of the view holds its limits. In low gain the
nominal bare IP holds S11 and NF at tt with little room, and the worst samples cross them:
S11 at -9.86 dB (sample 237) and NF at 6.08 dB (sample 53); these are the gain step's rows
that already miss at other corners (section 16). Behind the pad the low-gain S11 misses at tt
nominally (section 17), and the view's NF in low gain has no limit of its own. The view's S21
difference is not given here: its two instances draw different mismatch.

The IP as built was also run at the plan's twelve corners (slow, typical and fast process, at
1.15 and 1.25 V, at 0 and 70 C) by `make front-corners` (runs/front_corners.txt), and at eight
crossings of the ranges (slow and cold, fast and hot at low supply, passives against
transistors) by `make crossings` (runs/crossings.txt). Both use the extracted core, and no run
misses a row. The worst figure of each is given below.

| figure | plan's twelve corners | where | eight crossings | where |
|---|---|---|---|---|
| S21, lowest over the band (dB) | 15.037 | slow, 1.15 V, 70 C | 15.038 | slow HBT, fast R and C, 1.15 V, 70 C |
| noise figure, highest (dB) | 2.800 | slow, 1.15 V, 70 C | 2.807 | slow HBT, fast R and C, 1.15 V, 70 C |
| S11, highest (dB) | -18.549 | fast, 1.15 V, 0 C | -17.543 | slow HBT, fast R and C, 1.15 V, 0 C |
| S22, highest (dB) | -13.578 | fast, 1.15 V, 0 C | -13.188 | slow HBT, fast R and C, 1.15 V, 70 C |
| Rollet K, lowest | 1.604 | fast, 1.15 V, 0 C | 1.615 | fast HBT, slow R and C, 1.25 V, 0 C |
| \|Delta\|, highest | 0.976 | fast, 1.15 V, 0 C | 0.978 | fast HBT, slow R and C, 1.25 V, 0 C |
| S21 peak (GHz) | 22.70 to 24.30 | | 22.80 to 24.30 | |
| S21 slope over the band (dB) | 2.03 to 2.12 | | 1.99 to 2.15 | |

## 13. Area

The drawn core measures 282.0 um x 231.8 um, 65,353 um^2. The area is signoff's figure from
`signoff run signoff/jonvel_core.toml -j 2 --out build/core_run` on the drawing with the clamp
(2026-12-23, build/core_run/report.json), and the
sides are the bounding box of build/layout/jonvel_core.gds as `make layout` draws it. That run finds no DRC error and
matches the schematic in LVS (11 ports), the clamp Mcl drawn. The gain step's branch sits above
stage 1, left of the c1 pad, with the lg pad at its west end; Mcl sits under the lg pad, and
pdg reaches it in Metal4 between the stages and above the branch, clear of c1 (design notes,
note 78). The layout is shown below.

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
`signoff sim signoff/jonvel.toml sp pad_sp --corner tt,ss_hot,ss_cold,ff_cold --samples 0 --out
build/deliver -j 3` and checks that each run simulated the delivered extracted core (a row that
misses does not stop it; a run that gives no figure does). It then runs benches/sp.sp and, for
the padded view in both gain states, benches/pad_sp.sp on the delivered netlists at each corner,
and the S-parameters must equal the signed-off runs' (within 1e-4; the last run, 2026-12-23,
gave 0 for the bare IP and 7e-9 to 5e-8 for the view). It stops with a non-zero exit status on
any missing file or failed run. The files are listed below.

| file | contents |
|---|---|
| jonvel.sp | the IP, `jonvel rfin rfout vcc iref pd lg vssi vss`: core, drawn wiring and coils (ip/jonvel.sp) |
| jonvel_core.sp | the core extracted from the layout (build/extracted/jonvel_core.spice), capacitance only |
| coil.sp | the coil pi model (ip/coil.sp) |
| coils.sp | the coils' parameters: the IP's five, and Lp1 and Lp2 of the padded view (ip/coils.sp) |
| jonvel_pad.sp | the padded view, `jonvel_pad` with the same pins: jonvel behind a pad, the kit's 2 kV diode pair and a shunt coil at each RF port (ip/jonvel_pad.sp, section 17) |
| straps.sp | the drawn paths' series resistance and the emitter straps' L, from the drawing (ip/straps.sp) |
| jonvel_tt.s2p, jonvel_ss_hot.s2p, jonvel_ss_cold.s2p, jonvel_ff_cold.s2p | S-parameters 1-60 GHz in 0.1 GHz steps, 50 ohm, port 1 rfin and port 2 rfout |
| jonvel_pad_CORNER_lg0.s2p, jonvel_pad_CORNER_lg1.s2p | the padded view's S-parameters at each locked corner, lg low (high gain) and high (low gain), as above |
| schematic/ | the schematic core for reference: jonvel_core.sp and the six block files lna_stage1.sp, lna_stage2.sp, lna_bias.sp, lna_outmatch.sp, lna_decap.sp, lna_gainstep.sp |
| MANIFEST.txt | each file with its sha256 |

jonvel.sp includes the other four netlists from its own folder, and the kit's ngspice models
(npn13G2, cap_cmim, rppd, rsil and sg13_lv_nmos) must be loaded at the wanted corner ahead of it;
jonvel_pad.sp includes jonvel.sp and needs the kit's ESD diodes as well (cornerDIO.lib). The first line
of each Touchstone file names the corner, the supply, the temperature and the bench's
impedances (1 nH + 0.5 ohm in the supply, 20 pH between vssi and vss, iref 1 mA). The files
hold the IP together with the bench's 20 pH between the grounds, with port 1 returned at vssi
and port 2 at vss. A platform that joins the grounds otherwise should simulate jonvel.sp in its
own bench.

## 15. Power-down

A time-division radio turns its receiver off while it transmits. The IP is powered down by
driving pd high. pd is a static CMOS-level input on the IP's own 1.2 V supply, low for on and
high for off. It draws no DC current, since it reaches only a 10 kohm rppd resistor into
0.15 pF and the gates of five kit NMOS switches (the fifth, the gain step's clamp Mcl of
section 16), and it must be driven, because
nothing holds it when left open. The RC (1.5 ns) slows a fast edge at the gates, so that the
switches' overlap does not kick the bias nodes. With pd high the switches take the reference
current from iref to vss, pull both filtered bias nodes vb1 and vb2 to vss and shunt Q2's
input node b2a to vss. Both arrays then carry no current, and the shunt cuts the signal that
the arrays' base-collector capacitance would still pass. The switches are drawn in the core and
extracted with it, and every figure of the earlier sections is taken with them in place and pd
low. The tables of this section come from runs F and G on the drawing before the gain step;
the README's power-down table gives the same rows in both gain states from the clean-clone CI
run of commit 0e505f0 on this drawing (run C of section 16), all met. The table below gives the
devices.

| device | block | size | on-resistance at ss_hot | function |
|---|---|---|---|---|
| Rpd | lna_bias | rppd 0.5 um x 20 um | 10 kohm | with Cpd, the gates' RC |
| Cpd | lna_bias | cap_cmim 10 um x 10 um | 0.15 pF | the gates' RC |
| Mr | lna_bias | sg13_lv_nmos 10 um / 0.13 um, 2 fingers | 90 ohm | iref to vss, 1 mA with pd high |
| M1, M2 | lna_bias | sg13_lv_nmos 2 um / 0.13 um, 2 fingers | 0.45 kohm | vb1, vb2 to vss |
| Msh | lna_stage2 | sg13_lv_nmos 6 um / 0.13 um, 2 fingers | 150 ohm | Q2's input b2a to vss |

The figures below come from two runs on the extracted core with the benches' supply and ground
impedances. pd is driven from a 200 ohm source with 100 ps edges.

| run | command |
|---|---|
| F | `signoff sim signoff/jonvel.toml pd_off pd_edges --corner tt,ss_hot,ss_cold,ff_cold --samples 0 --out build/sim_pd -j 4` |
| G | `signoff sim signoff/jonvel.toml sp --at off=1 --corner tt,ss_hot,ss_cold,ff_cold --samples 0 --out build/sim_off -j 4` |

benches/pd_edges.sp starts on, with a -30 dBm 28 GHz tone throughout. pd rises at 2 ns and falls
110 ns later. The turn-off time runs from pd's rising 50 % point until the vcc pin's current
stays below 1 % of its mean over the 1.5 ns before the edge. The wake-up time runs from pd's
falling 50 % point until the tone's gain, read in 1 ns windows every 0.5 ns, stays within
0.5 dB of its settled value, the mean of the run's last 10 ns, which must agree with the 10 ns
before it within 0.05 dB (jonvel/wake.py). The timing is given below as a table.

| event, from pd's 50 % point | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| pd rises: vcc pin current under 1 % of its on value (ns) | <= 100 | 8.01 | 8.30 | 8.32 | 9.02 |
| vcc pin current before the edge, on (mA) | | 9.07 | 9.33 | 9.21 | 8.80 |
| pd falls: tone gain within 0.5 dB of its settled value (ns) | <= 100 | 44.0 | 41.0 | 47.5 | 43.0 |

The wake-up is set by the bias network, since each base recharges through its rppd feed from
the reference after the switches open. The platform must therefore turn the receiver on 50 ns
or more before the first symbol that it needs at full gain.

benches/pd_off.sp ramps the supply, iref and pd together from 0 V in 1 ns, so the IP comes up
powered down, and reads the idle state over 60-70 ns. The power counts the vcc pin's current
and the 1 mA into iref, both at the supply's voltage. The table below gives the currents.

| figure, pd high | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| current into the vcc pin (nA) | <= 1000 | 0.62 | 1.63 | 1.73 | 0.20 |
| power, iref at 1 mA counted (mW) | <= 1.3 | 1.20 | 1.15 | 1.15 | 1.25 |
| voltage of the iref pin at 1 mA (V) | <= 0.2 | 0.062 | 0.077 | 0.068 | 0.056 |

Powered down, the reference current is nearly all of the power. It flows through Mr to vss with
the iref pin at 0.08 V or less, so a platform's current source stays in compliance. A platform
that needs microamps in transmit turns iref off as well, which no run here covers.

The table below gives the isolation from run G, S-parameters from .sp with 50 ohm ports and pd
high. Both ports then reflect about half of the incident power (S11 and S22 of -2.5 to
-3.6 dB), which a T/R switch ahead of rfin sees as its receive branch's load in transmit.

| figure, pd high, over 26.5-29.5 GHz | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| S21, highest (dB) | <= -20 | -26.47 | -25.62 | -26.03 | -27.10 |
| S21 at 28 GHz (dB) | | -26.73 | -26.34 | -26.69 | -27.13 |
| S11, highest (dB) | | -2.77 | -3.06 | -3.02 | -2.50 |
| S22, highest (dB) | | -3.40 | -3.56 | -3.52 | -3.17 |

Neither edge nor the supply ramp takes a device past the kit's limits. The table below gives
the highest voltages of run F, against vce_max and vbe_max of 1.6 V. The base-emitter voltage
is the larger of the forward and the reverse voltage over both arrays.

| figure | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Q2 Vce through both pd edges (V) | <= 1.6 | 1.315 | 1.232 | 1.245 | 1.401 |
| Q1 and Q2 Vbe through both pd edges (V) | <= 1.6 | 0.870 | 0.853 | 0.907 | 0.878 |
| Q2 Vce through a 1 ns supply ramp, pd high (V) | <= 1.6 | 1.400 | 1.370 | 1.377 | 1.417 |
| Q1 and Q2 Vbe through a 1 ns supply ramp, pd high (V) | <= 1.6 | 0.649 | 0.678 | 0.682 | 0.609 |

Each figure of this section is a row of signoff/jonvel.toml, held at every corner by every sign-off
run, and a planted slip of Mr's width (tests/faults/pd_switch_width_slip.patch) must fail the
iref row.
## 16. Gain step

A receiver that meets a strong signal needs less gain ahead of its mixer and more intercept.
Driving lg high takes about 10 dB out of S21 at the interstage. lg is a static CMOS-level input
on the IP's own 1.2 V supply, low for high gain and high for low gain. A 52 kohm rppd pull-down
holds it low when the platform leaves it open, so the pin draws 23 uA when driven high, and
0.12 mA with pd high as well, through Rlg into the clamp Mcl that then holds the switch's gate at
vss (the vcc pin does not see that current). The
step is a shunt branch at c1: a DC block, then the drain of a kit NMOS switch, then a kit
resistor from its source to vss. No DC flows in the branch, so both arrays keep their bias in
both states and the power rows hold in both. The switch's drain sits behind the DC block, so
that off its junction and overlap capacitance go straight to vss as a nearly lossless shunt,
which Lc1 tunes out. The interstage and both matches were re-tuned with the branch drawn and
off, and the matches were centred between the states (runs/gainstep_sizing.txt, design notes
61-66). pd high overrides lg: the bias is off, and Mcl keeps the switch off, so that lg's edges
move no charge through the vcc pin (design notes, notes 77 and 78). The table below gives the
devices.

| device | block | size | value | function |
|---|---|---|---|---|
| Cdc | lna_gainstep | cap_cmim 25 um x 25 um | 0.94 pF, 6 ohm at 28 GHz | DC block from c1 |
| Msw | lna_gainstep | sg13_lv_nmos 80 um / 0.13 um, 16 fingers | about 12 ohm on, 54 fF off | the switch |
| Rsh | lna_gainstep | rsil 4 um x 7.70 um | 14.6 ohm | with Msw, the step's shunt at c1 |
| Rlg | lna_gainstep | rppd 0.5 um x 20 um | 10 kohm | with Clg, the gate's RC |
| Clg | lna_gainstep | cap_cmim 14 um x 14 um | 0.30 pF | the gate's RC, about 4 ns |
| Rpl | lna_gainstep | rppd 0.5 um x 100 um | 52 kohm | pull-down: lg open reads low |
| Mcl | lna_gainstep | sg13_lv_nmos 16 um / 0.13 um, 2 fingers | about 55 ohm on at ss_hot | pd high: the switch's gate to vss |

The figures below come from the clean-clone CI run of commit 0e505f0 (run C: `.ci/run`, whose
`signoff run signoff/jonvel.toml` runs sp, step, noise, lg_edges and pd_edges at every locked
corner on the extracted core with the branch and its clamp drawn, 2026-12-24), with the benches'
supply and ground impedances; the peak and slope come from `make band` (runs/band.txt) on the
same drawing. Runs H-J of the drawing before the clamp read within 0.03 dB and 0.5 ns of them,
except the edge current with pd high, which the clamp took from 15.5-21.0 uA (run J) to the
figures below.

| run | command |
|---|---|
| C | `bash .ci/run` on a clean clone of commit 0e505f0 (signoff/jonvel.toml, every row at every locked corner) |
| J | `signoff sim signoff/jonvel.toml tran pd_off pd_edges lg_edges --corner tt,ss_hot,ss_cold,ff_cold --samples 0 --out build/sim_t -j 6`, on the drawing before the clamp |
| N | `signoff sim signoff/jonvel.toml lg_edges --corner tt,ss_hot,ss_cold,ff_cold --samples 0 --at off=1 --out build/clamp_x -j 2`, on the drawing with Mcl |

| figure | limit | tt | ss_hot | ss_cold | ff_cold | run |
|---|---|---|---|---|---|---|
| high gain: S21, lowest in band (dB) | >= 12 | 17.52 | 15.40 | 16.50 | 19.36 | C |
| high gain: S11 / S22, highest in band (dB) | <= -8 | -13.71 / -23.21 | -14.78 / -22.94 | -14.36 / -23.42 | -12.61 / -21.44 | C |
| high gain: K, lowest 1-60 GHz | > 1 | 1.68 | 1.85 | 1.68 | 1.61 | C |
| high gain: S21 peak (GHz) / slope over the band (dB) | stated | 22.8 / 2.47 | 22.2 / 2.52 | 22.2 / 2.45 | 23.4 / 2.39 | band |
| step at 28 GHz (dB) | 10 +- 1.5 | 10.05 | 8.53 | 9.48 | 11.43 | C |
| step over the band, from its 28 GHz value (dB) | <= 1.5 | 0.67 | 0.62 | 0.63 | 0.68 | C |
| phase of S21 at 28 GHz, low minus high (deg) | aim within 30 | 4.2 | 6.1 | 5.7 | 0.8 | C |
| low gain: S11, highest in band (dB) | <= -10 | -10.65 | -12.63 | -11.40 | **-8.97** | C |
| low gain: S22, highest in band (dB) | <= -10 | -11.08 | -11.85 | -11.32 | -10.09 | C |
| low gain: K, lowest 1-60 GHz / abs(Delta) highest | > 1 / < 1 | 6.88 / 0.972 | 10.16 / 0.963 | 7.77 / 0.969 | 5.08 / 0.976 | C |
| low gain: NF, highest in band (dB) | <= 6 | 5.93 | **6.75** | **6.11** | 5.28 | C |
| lg rises: tone within 0.5 dB of its low-gain value (ns) | <= 100 | 9.0 | 10.5 | 11.5 | 7.0 | C |
| lg falls: tone within 0.5 dB of its high-gain value (ns) | <= 100 | 5.5 | 5.5 | 5.0 | 5.0 | C |
| pd high: vcc pin's largest 1 ns mean through lg's edges (uA) | <= 1 | 0.45 | 0.43 | 0.39 | 0.52 | C, N |
| pd falls, lg low / high: wake-up (ns) | <= 100 | 50.5 / 51.0 | 46.0 / 46.5 | 53.5 / 54.5 | 49.5 / 50.5 | C |
| model: IIP3 rise, low gain over high (dB) | >= 3.5 | 5.31 | 4.32 | 4.82 | 6.50 | C |

S21 in both states and the step over 20-36 GHz at every corner, from `make band` (runs/band.txt,
the step bench's runs in build/band_step, with figures equal to run I's):

![S21 in both states and the step, every corner](gain_step_corners.png)

Figures in bold miss their limit and stand in signoff/pending: the low-gain NF and S11 after
the attempts of design notes 64 and 65. The edge charge with pd high, about 20 fC through Lc1 at
each lg edge before the clamp (15.5-21.0 uA, run J), is held off by Mcl: 0.39-0.52 uA (run N;
the DC current with pd high stays under 6 nA in both states, run J; design notes 77 and 78). Q2's Vce and both arrays' Vbe through lg's edges, pd low and high,
stay within 1.391 V and 0.907 V (run C). The S21 peak stays below the band in high gain (the
review's R17): the re-tune did not move it into the band, and the tilt is stated.

After power-up with lg low, the switch's drain (the node between Cdc and Msw) has no DC path
but the off switch's leakage. A supply ramp lifts it through Cdc towards the supply, and it
keeps that charge until it leaks off, which is slow and slowest cold (no run of this project
has timed it). The charge reverse-biases the switch's drain junction and lowers its
capacitance, so S11, S21 and the step then differ from the tables. No run of this project
measures that state: the benches behind the tables start from the DC operating point, where the
node sits at vss, and the supply-ramp record (runs/supply_ramp.txt) reads only the devices'
peak voltages and currents. Driving lg high discharges the node through the switch, so the
S-parameters and the step of this datasheet hold after lg has first been driven high.

The model in low gain (run M, section 8): IIP3 +0.38, +1.28, +1.17 and -0.65 dBm at tt,
ss_hot, ss_cold and ff_cold, 5.33, 4.33, 4.83 and 6.52 dB above high gain's (at least 3.5 dB),
within 0.04 dB of the whole IP in the same runs; S21 at 28 GHz 8.71, 8.13, 8.25 and 9.15 dB,
within 0.011 dB of the whole IP's. The largest safe 28 GHz input in low gain is -12.00 dBm at ff_cold, 11.00 dB above high gain's
-23.00 dBm (section 5, runs/input_ratings.txt). The transistor two-tone sweep gives +0.41,
+1.30, +1.19 and -0.62 dBm in low gain, within 0.03 dB of the model (section 8), and the
300-sample record in both states is in section 12.

## 17. Padded view

`jonvel_pad` (ip/jonvel_pad.sp) is the IP behind a pad with ESD at each RF port, for a platform
that brings rfin or rfout to a chip's pin. It has the same pins as `jonvel` and wraps it. It is
a schematic view and is not drawn: the kit's bond pad cell holds no geometry, and the platform
places its pads. rfout stays at 0 V DC, and rfin has no DC path into the base (Lp1 takes it to
vssi, and Cin blocks it).

| device | at | value | reason |
|---|---|---|---|
| Cpadi, Cpado | rfin to vssi, rfout to vss | 30.7 fF | an 80 um x 80 um TopMetal2 pad to substrate: 6400 um^2 x 3.233 aF/um^2 plus 320 um x 31.175 aF/um (the kit's Magic extraction file, topmetal2 to substrate, typical; 28.2-33.2 fF over its minimum and maximum sections, which the view does not follow: it holds 30.7 fF at every corner) |
| diodevdd_2kv, diodevss_2kv | each port, to vcc and to the port's ground | the kit's models | the kit's 2 kV diode pair, about 55 fF at a 0 V pad, reverse-biased in operation |
| Lp1 | rfin to vssi | front point (60,1), 0.377 nH, Q 14.4 | resonates the pad's and the diodes' 86 fF at 27.9 GHz, and takes a strike of either polarity to ground |
| Lp2 | rfout to vss | front point (65,1), 0.471 nH, Q 14.9 | leaves about 17 fF, which the output match holds, for the least S21 loss of the points tried |

Rows of the project's own (signoff/jonvel.toml) hold the view at every corner in both gain
states. The benches benches/pad_sp.sp and benches/pad_noise.sp run the bare IP and the view side
by side, so each figure of the view has the bare IP's beside it from the same operating point.
The figures below come from run P on the extracted core with the clamp drawn (2026-12-23,
build/pad_r):

| run | command |
|---|---|
| P | `signoff sim signoff/jonvel.toml pad_sp pad_noise --corner tt,ss_hot,ss_cold,ff_cold --samples 0 --at lg=0 --out build/pad_r/lg0 -j 2`, the same with `--at lg=1` into build/pad_r/lg1, and `pad_sp --at off=1 --at lg=0,1` into build/pad_r/off |

| figure | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| high gain: S21, lowest in band (dB) | >= 12 | 16.91 | 14.82 | 15.92 | 18.72 |
| high gain: S21 under the bare IP's, largest in band (dB) | <= 0.5 | **0.656** | **0.621** | **0.644** | **0.697** |
| high gain: NF, highest in band (dB) | <= 6 | 2.43 | 3.21 | 2.55 | 1.91 |
| high gain: NF over the bare IP's, largest in band (dB) | <= 0.5 | 0.291 | 0.317 | 0.270 | 0.273 |
| high gain: S11 / S22, highest in band (dB) | <= -10 | -13.32 / -18.70 | -14.59 / -21.27 | -13.91 / -20.83 | -12.01 / -16.39 |
| high gain: K lowest / abs(Delta) highest, 1-60 GHz | > 1 / < 1 | 1.74 / 0.957 | 1.94 / 0.957 | 1.75 / 0.957 | 1.66 / 0.957 |
| low gain: S21, lowest in band (dB) | stated | 7.54 | 6.91 | 7.08 | 8.00 |
| low gain: S21 under the bare IP's, largest in band (dB) | <= 0.5 | **0.507** | 0.481 | 0.477 | **0.551** |
| low gain: NF, highest in band (dB) | stated | 6.32 | 7.12 | 6.48 | 5.67 |
| low gain: NF over the bare IP's, largest in band (dB) | <= 0.5 | 0.388 | 0.374 | 0.363 | 0.396 |
| low gain: S11 / S22, highest in band (dB) | <= -10 | **-9.56** / -10.99 | -10.99 / -12.30 | -10.10 / -11.41 | **-8.33** / **-9.74** |
| low gain: K lowest / abs(Delta) highest, 1-60 GHz | > 1 / < 1 | 22.9 / 0.957 | 20.2 / 0.957 | 22.4 / 0.957 | 24.9 / 0.957 |
| pd high, either gain state: S21, highest in band (dB) | <= -20 | -25.76 | -25.06 | -25.49 | -26.36 |
| pd high: S11, highest in band (dB) | stated | -2.63 | -2.83 | -2.80 | -2.48 |

Figures in bold miss their limit and stand in signoff/pending. The view's S21 lies 0.62-0.70
dB under the bare IP's in high gain. The shunt coils at Q 15 or less are about 1 kohm across
50 ohm, about 0.2 dB a port, and the diodes add 0.07 dB a port. So the pair of ports costs about
0.55 dB even between ideal 50 ohm ports, and three recorded attempts (design notes, note 79)
did no better. The low-gain matches behind the pad miss at tt (S11) and at ff_cold (S11 and
S22); the bare IP already misses low-gain S11 at ff_cold (section 16, note 80). A planted slip
of Lp1's front index (tests/faults/lp1_index_slip.patch, a 27 pH coil at rfin) must fail the
view's S21 row.

The bare ports, without the view, hold up to 80 fF at rfin and 90 fF at rfout in high gain
with every locked row met (section 11).

The view's input is rated by `make input-ratings PAD=1` (runs/input_ratings_pad.txt, ff_cold,
the bare record's worst corner in every case; dBm available at the pad):

| case | largest input, plan's limits (dBm) | mechanism | with Q1's Vce held too (dBm) | mechanism |
|---|---|---|---|---|
| 28 GHz on, high gain | -23.00 | Q2's Vce against vce_max | -23.00 | Q2's Vce |
| 28 GHz on, low gain | -11.00 | Q2's Vce against vce_max | -11.00 | Q2's Vce |
| 28 GHz pd high, either gain state | +3.75 | Q1's reverse Vbe against vbe_max | +1.25 | Q1's Vce against vce_max |

Low gain raises the largest input by 12.00 dB behind the pad (11.00 dB bare). The ESD diodes
never set a rating: at every rating level they conduct at most 0.0002 uA (the pad swings
+0.42/-0.46 V with pd high at +3.75 dBm), and 3.87 uA at +8 dBm, the top of the ladder. The
kit states no current rating for diodevdd_2kv or diodevss_2kv (sg13g2_esd.lib holds their
models alone), so their current is reported, not rated (signoff/pending, pad_esd_rating;
design notes, note 82). A platform's T/R switch must keep the transmit leakage at the pad at or
below +1.25 dBm with pd high. Its netlist and Touchstone files in both gain
states are in `make deliverables` (section 14), and its 300-sample mismatch spread in both gain
states is in section 12 (runs/mismatch_states.txt).

ESD: the bare IP carries no ESD device at any pin. In the view each RF port carries the kit's
2 kV diode pair to vcc and to the port's ground, with the shunt coil as a low-resistance path
to ground for a strike of either polarity; vcc, iref, pd and lg carry none in either, and the
platform's pad ring must protect them.
