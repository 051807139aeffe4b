# hacvar datasheet

hacvar is a 24 GHz low-noise amplifier hard macro for a short-range automotive radar receiver on
IHP SG13G2. It is an npn13G2 cascode with inductive emitter degeneration. A diode-connected
npn13G2 (JVGS) sits across the input transistor Q1 with its cathode on Q1's base and its anode on
Q1's emitter. In operation it is reverse-biased and adds to Q1's base-emitter capacitance, which
lets the input reach the noise match and the power match together at the power budget. When a
charged-device discharge pulls RFIN below ground, JVGS conducts and keeps Q1's base-emitter
junction out of reverse breakdown. Dual diodes at RFIN and an RC-triggered supply clamp complete
the protection. For close targets, GLO selects a low gain about 12 dB under the normal one: QS,
npn13G2 beside the cascode transistor Q2, then takes five sevenths of Q1's signal current to the
supply, while Q1's bias and the supply current stay as they are.

The drawn core (lna_core, 448 x 67 um) holds every transistor, resistor and capacitor of the RF
path and the bias, and the macro's own supply decoupling: LD's supply end VDDL is fed from VDD
through RFIL and decoupled by CFIL (about 22 pF). The inductors are lumped models with a Q of 15
and sit outside it, at the level above. The supply clamp (esd_clamp, 178 x 146 um) is drawn as a
cell of its own and holds the positive pulse's rail under 3 V up to 3 A (ESD network). The macro
needs no decoupling outside it (Integration).

## Pins

The macro, `hacvar RFIN RFOUT VDD VSS IREF GLO`:

| pin | direction | description |
|---|---|---|
| RFIN | input | RF input, 50 ohm, AC-coupled inside (CIN); protected by JVT to VDD, JVB from VSS and JVGS |
| RFOUT | output | RF output, 50 ohm, DC-blocked inside (COUT) |
| VDD | supply | 1.43 to 1.58 V, through a supply line of 0.1 to 3 nH (Integration) |
| VSS | ground | ground of the core, the clamp and the inductors' returns |
| IREF | input | bias reference: 0.833 mA driven into the pin sets Q1's current through a 1:12 mirror |
| GLO | input | gain select, sg13_hv CMOS: high (at least the core logic's supply less 0.1 V, 1.08 to 1.32 V, or VDD) selects the low gain; low or open selects the high gain through a weak pull-down; draws only leakage and the pull-down's few uA |

The drawn core, `lna_core RFIN G E1 C2 RFOUT IREF B2R VDDL BSR GLO VDD VSS`, adds the inductors' pins:

| pin | connects to |
|---|---|
| G | LG (355 pH) from RFIN: the input's series inductor |
| E1 | Q1's emitters; LES (the strap, 10 pH) and LE (15 pH) to VSS |
| C2 | the cascode's collector; LD (338.2 pH) to VDDL |
| B2R | the return of CB2, the cascode base's decoupling; LW (at most 50 pH) to VSS |
| BSR | the return of CBS, QS's base decoupling; LWS (at least 50 pH) to VSS |
| VDDL | LD's supply end (core only): VDD through RFIL, decoupled to VSS by CFIL; carries the cascode's 10 mA, and QS's share of it in the low gain |

B2R and BSR are pins of the drawn core, not of the macro's model, in which LW and LWS stand for the
returns from them to VSS, beside the lumped inductors. Like the inductors, the ground beyond the
B2R and BSR pins belongs to the level above, which must keep each return within what was judged:

| return | judged at | what it rests on |
|---|---|---|
| LW, CB2's return from B2R to VSS | 50 pH (the drawn strap is estimated at 6.1 pH) | every corner holds at 50 pH, and K falls under 1 well below 100 pH, so the return must stay at or under 50 pH |
| LWS, CBS's return from BSR to VSS | 50 pH (the drawn strap is estimated at 2.8 pH) | the high gain holds from 25 to 100 pH; at 100 pH the low gain's step at fast (14.7 dB) and its NF at slow (10.3 dB) exceed their rows' limits |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 1.43 | 1.50 | 1.58 | V |
| temperature | -40 | 27 | 125 | C |
| IREF | | 0.833 | | mA |
| GLO high, low gain | vddd - 0.1 | | VDD | V |
| GLO low, high gain | | 0 | 0.1 | V |
| source and load impedance | | 50 | | ohm |
| supply current (tt) | | 9.61 | | mA |
| supply line inductance, with 0.2 ohm | 0.1 | 1 | 3 | nH |
| macro VSS to the ports' ground (LGND) | | | 10 | pH |

The corners combine them as follows. The 30 mismatch samples are taken at tt.

| corner | MOS | resistors, capacitors, HBTs | VDD | temperature |
|---|---|---|---|---|
| tt | tt | typical | 1.50 V | 27 C |
| slow | ss | worst case | 1.43 V | 125 C |
| cold | ss | worst case | 1.43 V | -40 C |
| fast | ff | best case | 1.58 V | -40 C |

## Integration

The macro was judged with VDD fed from an ideal source through the level above's supply line,
`supply_line` in `spice/supply.spice`: 1 nH in series with 0.2 ohm, with no decoupling outside
the macro. Every row in the tables below was met that way at every corner. The macro carries its
own decoupling. LD's supply end VDDL is fed from VDD through RFIL (20 ohm) and decoupled by CFIL
(about 22 pF) inside the core, so LD's RF current does not flow on VDD, where it would reach RFIN
through JVT. RFIL also damps the supply line's resonance with CFIL, which falls under 1 GHz, so K
is read from 0.1 GHz as well as over the specification's 1 to 60 GHz.

What the level above must provide:

| item | requirement | what it rests on |
|---|---|---|
| supply line | 0.1 to 3 nH from a stiff supply | every row at 1 nH with 0.2 ohm in series; K held at 0.1, 0.3 and 3 nH at every corner (table below); less series resistance than 0.2 ohm was not run |
| decoupling outside the macro | none needed | every row was met with none |
| LGND, the macro's VSS to the ports' ground | at most 12 pH | the ground sweep below; LGND adds to LE |
| GLO | driven to 0 V or to at least vddd - 0.1 V, through 1 kohm or less | every bench drives it so; left open it selects the high gain |
| esd_clamp's rails | VDD (top edge) and VSS (bottom edge) joined along their whole 178 um | end to end the rails read 0.25 and 0.49 ohm; the macro was judged with 0.1 ohm (RCL) for the bars inside the clamp |

The supply line's crossings, run on both cells' extractions (`python3 -m hacvar.crossings` with
both extracted netlists, in the working tree of commit 37e8b88, 2026-12-23; at 1 nH the electrical
characteristics below hold):

| LSUP | corner | K, least of 1 to 60 GHz | K, least of 0.1 to 1 GHz | S21 (dB) | S11 worst in band (dB) |
|---|---|---|---|---|---|
| 0.1 nH | tt | 1.79 | 3361 | 16.81 | -17.90 |
| 0.1 nH | slow | 2.17 | 5538 | 13.56 | -14.66 |
| 0.1 nH | cold | 1.79 | 2793 | 16.35 | -15.84 |
| 0.1 nH | fast | 1.57 | 2388 | 19.09 | -17.32 |
| 0.3 nH | tt | 1.79 | 1920 | 16.81 | -17.90 |
| 0.3 nH | slow | 2.17 | 3460 | 13.56 | -14.66 |
| 0.3 nH | cold | 1.79 | 1714 | 16.35 | -15.84 |
| 0.3 nH | fast | 1.57 | 1243 | 19.09 | -17.32 |
| 3 nH | tt | 1.79 | 568 | 16.81 | -17.90 |
| 3 nH | slow | 2.17 | 959 | 13.56 | -14.65 |
| 3 nH | cold | 1.79 | 595 | 16.35 | -15.84 |
| 3 nH | fast | 1.57 | 162 | 19.09 | -17.32 |

The drawn VDDL strap and CFIL's return to VSS beside the E1 strap come to about 14 pH in series
with CFIL, which the capacitance-only extraction does not see. With 24 pH and with 48 pH there
(the same run) every row of the high gain still held at every corner, the lowest figures being S21
at slow of 13.29 and 12.73 dB and K at fast of 1.52 and 1.58. The low gain's step does not hold:
QS's share of the signal current returns through CFIL, and with 24 pH the step at slow falls to
9.0 dB (48 pH: 7.4 dB), under its 10 dB row. This is open (the README's Crossings).

The ground sweep holds K above 1 and S11 under -8 dB at every corner up to 12 pH of LGND, and at
13 pH K at fast falls to 0.99 (`make crossings` on commit 9164eb4, before the clamp was drawn).

## Block diagram

```
                                        X
 RFIN ──┬── LG ── G ──┤├── B1 ──┬── Q1 ─────┬─ Q2 ── C2 ──┤├── RFOUT ──┐
        │             CIN       │   │ E1     │  │ B2   │    COUT       ROUT
   JVT to VDD                 JVGS  │        │ RDMP   LD to VDDL,      │
   JVB from VSS        cathode B1,  LES      │  │ B2D  RSH across it   VSS
                        anode E1    LE       │  CB2
                                    │        │  │
                                   VSS       │ B2R ── LW ── VSS
                                             └─ QS ── VDDL  (base BS ── RDS ── CBS ── BSR ── LWS ── VSS)

 IREF ── RREF ── A: QREF (two npn13G2), diode-connected; IREF ── RBAL ── B1
 VDD ── MPF ── RB2 ── B2;  VDD ── MPSW ── RBS ── BS;  BS ── MNSW ── VSS (MPSW, MNSW gated by N)
 GLO ── ratioed stage (MNIN, MPLD) ── two inverters ── N;  GLO ── MNPD, weak pull-down ── VSS
 VDD ── RFIL ── VDDL ── CFIL ── VSS
 VDD ── esd_clamp ── VSS: rail capacitor CDD, RC trigger, sg13_hv inverter and clamp NMOS
```

| block | devices |
|---|---|
| input stage Q1 | four npn13G2 of Nx = 6 in parallel, emitter degeneration LE |
| cascode Q2 | two npn13G2 of Nx = 8; base fed by MPF and RB2 and decoupled by CB2 (10.65 um cap_cmim, 0.17 pF) with RDMP |
| steering QS | four npn13G2 of Nx = 10 from X to VDDL, two on each side of Q2 in its row; base BS held at VSS by MNSW in the high gain, fed by MPSW and RBS (a replica of MPF and RB2 at three times the width) in the low gain, decoupled by CBS (20 um cap_cmim, 0.6 pF) with RDS |
| GLO input | MNPD (0.3 x 10 um) pull-down; MNIN (2 um) against the weak load MPLD (0.5 x 2 um); two inverters drive N; all sg13_hv |
| JVGS | two npn13G2 of Nx = 2, base and collector on E1, emitter on B1 |
| JVT, JVB | the kit's diodevdd_4kv and diodevss_4kv |
| bias | QREF (two npn13G2 of Nx = 1) with RREF and RBAL (rppd) |
| output | LD with RSH across it, COUT, ROUT to VSS |
| supply filter | RFIL (rppd, 36 x 2.5 um, 20 ohm) from VDD to VDDL, CFIL (16 cap_cmim of 30 x 30 um, about 22 pF) from VDDL to VSS |
| esd_clamp | CDD 1.0 pF, RT 1.05 kohm with CT 24 pF, inverter MP 9600 um and MN 80 um, clamp MCL 8800 um, all sg13_hv; drawn, 177.7 x 145.5 um |

## Electrical characteristics

The figures below come from one run: `signoff run signoff/hacvar.toml` in the working tree of
commit bf52941 on 2026-12-24, which took 10.9 minutes on 8 cores and ended SIGNOFF PASS. Every powered bench fed VDD through the 1 nH,
0.2 ohm supply line (Integration). It simulated lna_core and esd_clamp from their extractions
(capacitance only, each drawn by the project's Magic script), with the lumped inductors and RCL at
the level above. The level column says what each figure was simulated on: "extracted" is those
netlists, "schematic" both cells' schematics with their wire loads, and "model" the compiled
Verilog-A model fitted in the same run. GLO is low (high gain) unless the row says otherwise. The
rows at 2 A are the project's margin rows, the specification's pulse limits at four times its
current.

| parameter | level | limit | tt | slow | cold | fast | unit |
|---|---|---|---|---|---|---|---|
| S21 at 24 GHz | extracted | at least 12 | 16.81 | 13.56 | 16.35 | 19.09 | dB |
| NF at 24 GHz, source at 290 K | extracted | at most 4.5 | 2.38 | 3.83 | 2.17 | 1.56 | dB |
| S11, worst of 23 to 25 GHz | extracted | at most -8 | -17.90 | -14.65 | -15.84 | -17.32 | dB |
| S22 at 24 GHz | extracted | | -10.14 | -9.00 | -9.22 | -12.31 | dB |
| S12 at 24 GHz | extracted | | -29.0 | -28.7 | -28.9 | -29.1 | dB |
| Rollett K, least of 1 to 60 GHz | extracted | above 1 | 1.79 | 2.17 | 1.79 | 1.57 |  |
| B1, least of 1 to 60 GHz | extracted | above 0 | 0.235 | 0.213 | 0.218 | 0.255 |  |
| Rollett K, least of 0.1 to 1 GHz | extracted | above 1 | 645 | 1105 | 618 | 472 |  |
| supply power | extracted | at most 19 (tt) | 15.67 |  |  |  | mW |
| IIP3 at 24 GHz (two tones, worst side) | model | at least -12 (stretch) | -1.77 | -4.79 | 0.57 | -1.22 | dBm |
| IIP3 at 24 GHz, the transistors the model was fitted to | extracted |  | -1.76 | -4.79 | 0.57 | -1.19 | dBm |
| model minus transistors, S21 at 24 GHz | model | within 1 | 0.0000 | 0.0001 | 0.0000 | -0.0001 | dB |
| NS pulse: Q1 base-emitter reverse voltage | extracted, unpowered | below 1.5 | 0.99 | 0.93 | 1.08 | 1.01 | V |
| PS pulse: VDD rail peak | extracted, unpowered | below 3.0 | 1.83 | 1.95 | 1.92 | 1.73 | V |
| PS pulse: Q1 base-emitter reverse voltage | extracted, unpowered | below 1.5 | 0.97 | 0.94 | 1.03 | 0.96 | V |
| NS pulse at 2 A: Q1 base-emitter reverse voltage | extracted, unpowered | below 1.5 | 1.09 | 1.06 | 1.20 | 1.09 | V |
| PS pulse at 2 A: VDD rail peak | extracted, unpowered | below 3.0 | 2.42 | 2.68 | 2.47 | 2.24 | V |
| PS pulse at 2 A: Q1 base-emitter reverse voltage | extracted, unpowered | below 1.5 | 1.22 | 1.26 | 1.40 | 1.16 | V |
| clamp alone: VDD peak, 0.5 A into VDD (`signoff run signoff/esd_clamp.toml`, commit 37e8b88, the same clamp) | extracted, unpowered | below 3.0 | 1.87 | 2.00 | 1.95 | 1.76 | V |
| NF penalty of the ESD network | schematic | at most 1.0 (tt) | 0.02 (lower bound) |  |  |  | dB |

At tt, 30 seeded mismatch samples gave S21 of 16.20 to 17.42 dB, NF of 2.34 to 2.47 dB and a
supply power of 13.78 to 17.09 mW (the specification's limit on each sample: 12 dB, 4.5 dB and
19 mW).

### Gain states

GLO high selects the low gain. The rows of the low gain are the project's own; the same run gives:

| parameter | level | limit | tt | slow | cold | fast | unit |
|---|---|---|---|---|---|---|---|
| step, S21 high less S21 low, 24 GHz | extracted | 10 to 14 | 12.37 | 10.92 | 12.19 | 13.78 | dB |
| low gain: S21 at 24 GHz | extracted |  | 4.45 | 2.64 | 4.17 | 5.31 | dB |
| low gain: S11, worst of 23 to 25 GHz | extracted | at most -8 | -10.41 | -12.97 | -11.28 | -8.40 | dB |
| low gain: Rollett K, least of 1 to 60 GHz | extracted | above 1 | 13.4 | 22.8 | 12.1 | 12.6 |  |
| low gain: B1, least of 1 to 60 GHz | extracted | above 0 | 0.234 | 0.212 | 0.217 | 0.254 |  |
| low gain: Rollett K, least of 0.1 to 1 GHz | extracted | above 1 | 676 | 1113 | 648 | 511 |  |
| low gain: NF at 24 GHz | extracted | at most 10 | 7.54 | 9.20 | 7.68 | 6.32 | dB |
| settling after GLO moves, worst edge | extracted | at most 20 | 6.4 | 9.9 | 7.7 | 4.5 | ns |
| settling, GLO rising / falling | extracted |  | 5.3 / 6.4 | 6.5 / 9.9 | 6.4 / 7.7 | 4.5 / 4.0 | ns |
| low gain: supply power | extracted | at most 19 (tt) | 15.71 |  |  |  | mW |
| low gain: model minus transistors, S21 | model | within 1 | 0.0007 | 0.0009 | 0.0008 | 0.0005 | dB |
| model minus transistors, settle time | model | within 5 | 0.008 | 0.005 | 0.025 | 0.005 | ns |

Over 30 mismatch samples at tt the step read 11.51 to 13.05 dB. Settling is measured on a -40 dBm tone at
24 GHz, from the midpoint of GLO's edge to where the output tone's envelope stays within 0.5 dB
of its final level. GLO comes from gain_ctrl itself, run in Icarus through ngspice's d_cosim and
bridged at the corner's vddd with 100 ps edges through 1 kohm, under a script of one request and
one gap (S6). Most of it is
the delay of GLO's input stage. GLO draws only leakage and its pull-down's few uA, and the supply
current is the same in both gains.

IIP3 and the 1 dB compression point across the band come from the model, and at 20, 24 and
28 GHz from the transistors too (Linearity below).

## Gain controller

gain_ctrl (`rtl/gain_ctrl.sv`) drives GLO from the receiver's digital side, so that the gain only
changes in the gap between chirps and the next chirp starts settled. A gain change inside a chirp
would put a step into that chirp's IF samples, which the range FFT spreads into false targets. It
runs on the chirp sequencer's 200 MHz clock in the core logic's domain (the kit's sg13g2 standard
cells at `{vddd}`), and its glo output drives GLO. The benches put 1 kohm in series, for the
driver's output resistance.

| port | direction | description |
|---|---|---|
| clk | input | sequencer clock, 200 MHz |
| rst_n | input | reset, active low; asserted asynchronously, released through a two-stage synchroniser |
| gain_req | input | requested gain, 1 for the low gain; asynchronous, through a two-stage synchroniser |
| chirp_gap | input | high in the gap between chirps and while the sequencer is idle; synchronous to clk |
| glo | output | to the macro's GLO pin, straight from a register |
| ready | output | high once glo has held its state for SETTLE cycles |
| late | output | sticky until reset: a chirp started while ready was low, or after a gap shorter than GAP_MIN |

| parameter | default | meaning |
|---|---|---|
| SETTLE | 5 | cycles (25 ns) that glo must hold before ready rises, over GLO's 20 ns settling row |
| GAP_MIN | 200 | the sequencer's shortest gap inside a frame, in cycles (1 us) |
| GAP_MAX | 1000 | the longest gap inside a frame (5 us); a longer gap is idle |
| TAKE | GAP_MIN - SETTLE - 2 | the first cycles of a gap in which a change of the request is taken |

A change of the synchronised request is taken in the first TAKE cycles of a gap, so that it
settles inside the shortest gap, or at once in an idle gap. A request seen later in a short gap
waits for the next gap. Reset puts glo, ready and late low at once, without a clock, which leaves
the macro in its high gain, the same state as GLO's pull-down. The gap counter leaves reset
saturated, so power-up counts as an idle gap, and ready rises SETTLE cycles after reset is
released.

The sequencer's contract is as follows. Every gap inside a frame lasts at least GAP_MIN cycles.
A gap longer than GAP_MAX counts as idle, and the first chirp after an idle gap starts only
while ready is high, which delays a frame by at most SETTLE plus three cycles. A chirp that
starts while ready is low, or after a shorter gap, sets late. That includes a chirp that is still
running when reset is released.

The timing and area come from the stock OpenROAD flow on gain_ctrl at its default parameters
(`make flow`, hacvar.flow), then OpenSTA on the routed block at each Liberty corner alone with a
derate of 5% early and late, at a clock of 200 MHz (the flow bench of the run above; the flow's
placement and routing vary a little from run to run, and an earlier run read 2.885 ns of setup
slack and 1774.5 um2):

| figure | value |
|---|---|
| setup slack, worst of slow (1.08 V, 125 C) and fast (1.32 V, -40 C) | 2.738 ns (slow) |
| hold slack, worst of both | 0.124 ns (fast) |
| detailed-route DRC and antenna violations | 0 |
| standard cells | 98, of them 21 flip-flops |
| cell area | 1772.7 um2 |
| block | 11761 um2, about 108 um square, most of it the stock power ring's margin |

![gain_ctrl routed](gain_ctrl_routed.png)

The bench around the model (`gain_ctrl`, hacvar.gainctrl) runs the RTL in Icarus through
ngspice's d_cosim. glo is bridged at `{vddd}` with 100 ps edges into the compiled model's GLO
through 1 kohm, with the model fitted to the extracted transistors at tt in the same run, and a
-40 dBm tone at 24 GHz enters RFIN. Its script of 13 short chirps (SETTLE 5, GAP_MIN 12, GAP_MAX
24 cycles) holds requests early and late in a chirp, inside and after the take window, in an idle
gap after the window (G1), a request that returns before its gap, a short gap, and a reset in a
low-gain chirp (G5). In the run above it made 14 level checks and 1019 checks of glo's edges,
ready and late, with no failure. The worst level sat 0.065 dB from the model's own S21, and glo
fell 0.16 ns after rst_n.

![gain_ctrl bench](gain_ctrl_tt.png)

## Curves

The plots below were drawn by `make plots` (hacvar.plots) on 2026-12-24 in the working tree of
commit bf52941, on both cells' extractions, VDD through the supply line, with GLO from gain_ctrl. First
the S-parameters from 1 to 60 GHz, and Rollett K and B1 from 0.1 to 60 GHz, at the four corners:

![S-parameters and stability](sparams.png)

Noise figure from 20 to 28 GHz at the four corners:

![Noise figure](nf.png)

The 0.5 A pulses into RFIN with the part unpowered and VSS grounded, 0.2 ns rise and 1 ns width,
at tt:

![ESD pulses](esd_pulses_tt.png)

S21 and S11 in both gain states at the four corners, and the GLO transient at tt:

![Gain states](gain_states.png)

![GLO transient](glo_transient_tt.png)

The drawn core, as `make layout` draws it (plotted by `make layout-plot`, layout/plot.py):

![lna_core](lna_core_layout.png)

## Linearity

`make linearity` fits the model at tt, slow and fast, then runs it with two tones 400 MHz apart
(IIP3) and with one tone whose power a bisection sets to 1 dB of compression (input P1dB), from
20 to 28 GHz. It runs the transistors the same way at 20, 24 and 28 GHz. The table it writes is
in the [linearity records](linearity.md), with its run and date.

![IIP3 and P1dB](linearity.png)

That run predates the gain step and was not repeated on the present sizes, whose intercept at 24 GHz
the table above gives. In that run (2026-12-23, a clean clone of commit abfa99f), at 24 GHz and tt, the model gives IIP3
of -1.33 dBm and P1dB of -10.1 dBm, and the transistors -1.31 dBm and -11.9 dBm. Across the band
the model's IIP3 is 2.4 to 2.7 dB low at 20 GHz and from 0.9 dB low to 0.6 dB high at 28 GHz, and
its P1dB from 1.3 dB low to 3.2 dB high (Behavioural model). The 90 nm design's measured P1dB and IIP3 were -15.1 and -5.3
dBm (see What changed).

## ESD network and its noise cost

JVT (diodevdd_4kv, RFIN to VDD) and JVB (diodevss_4kv, VSS to RFIN) take the direct pulses. JVGS
takes a negative pulse's current past Q1's base-emitter junction, from E1 to B1, so Q1 sees
JVGS's forward drop in reverse (0.99 V at tt) instead of its own breakdown. A positive pulse
reaches VDD through JVT and the clamp, whose rail capacitor CDD holds the unpowered rail under
3 V until the clamp's gate is up.

The network was sized for 2 A, four times the specification's pulse, and holds its limits there at
every corner (Electrical characteristics). The highest current at which each limit still holds at
every lower step, from `make esd-margin` (esd_ns and esd_ps from 0.5 to 4 A in steps of 0.25 A,
both cells extracted, the working tree of commit 37e8b88, 2026-12-23):

| corner | ns_vbe highest (A) | ps_vbe highest (A) | ps_vdd highest (A) |
|---|---|---|---|
| tt | 4 or more | 3.25 | 4 or more |
| slow | 4 or more | 3 | 3 |
| cold | 4 or more | 2.25 | 4 or more |
| fast | 4 or more | 3.75 | 4 or more |

The positive pulse's reverse VBE at cold sets the margin, 2.25 A (1.49 V, and 1.54 V at 2.5 A):
CIN, charged to RFIN's level during the pulse, pulls B1 down as RFIN falls. The published 90 nm
design was measured to 2.7 A in a TLP test.

The drawn cells, as `make lef` abstracts them for the level above:

| cell | size | pins (LEF) |
|---|---|---|
| lna_core | 448.02 x 66.90 um | RFIN, G, E1, C2, RFOUT, IREF, B2R, VDDL, BSR, GLO, VDD (power), VSS (ground) |
| esd_clamp | 177.67 x 145.50 um | VDD (power, top edge), VSS (ground, bottom edge) |

![esd_clamp as drawn](esd_clamp_layout.png)

The diodes' capacitance and JVGS are part of the input match, so the network's noise cost is
measured against the same LNA re-sized without it. Inside every sign-off run the esd_penalty bench
re-sizes that reference (the product's schematic less JVT, JVB and JVGS, with a cap_cmim in JVGS's
place where the search wants one) with the sizing's match cost (NF plus its tt targets for S11, S21
and K), with S21 and S11 held 0.5 dB inside the specification's limits. In the run above the product
gave NF 2.40 dB on its schematic and the re-sized reference 2.38 dB, a penalty of 0.02 dB. This is a
lower bound of the network's cost. The search stops at a reference no quieter than the product, not
at the least NF within the specification's limits. The reference's own S21 was 13.6 dB and its S11
-8.8 dB, after 1140 evaluations of its search.

## Behavioural model

`model/hacvar.va` is a Verilog-A two-port, compiled by OpenVAF (`make model`). With
v1 = V(RFIN, VSS) and v2 = V(RFOUT, VSS), it gives

    I1 = Y11(s) v1 + Y12(s) v2 + T1(s) q
    I2 = Y21(s) v1 + Y22(s) v2 + T2(s) q
    x  = H1(s) v1 + H2(s) v2
    q  = k3 x^3

where x is Q1's base-emitter voltage and q the third-order part of Q1's collector current. Each
transfer is a constant, a term in s (the Y entries only) and three pole pairs, shared by all of
them. The model bench (`make model-check CORNER=...`) fits them at the corner it is given to the
transistors' AC bench from 19 to 29 GHz: the Y matrix from their whole S matrix, H1 and H2 from a
probe of Q1's base-emitter voltage, and T1 and T2 from a third run that drives a current beside
Q1's collector current. It sets k3 from the transistors' two-tone intercept at 24 GHz, and sizes
a white noise current at RFOUT so that the model's NF at 24 GHz is the transistors'. The model
draws the supply current that the transistors drew, and IREF sees a resistor at the transistors'
operating point. The model's figures in the table above come from simulating the compiled model
in the same benches as the transistors, never from the fit.

The model leaves out:

- any dependence on VDD, IREF or temperature, since each corner has its own fit;
- Q1's charge nonlinearity; its IIP3 is 2.4 to 2.7 dB low at 20 GHz and from 0.9 dB low to
  0.6 dB high at 28 GHz (Linearity above);
- compression beyond the cubic, so its P1dB reads from 1.3 dB low to 3.2 dB high, and it holds
  only up to some 6 dB under its IIP3;
- the products' return into x through the emitter degeneration, a fifth-order effect;
- noise that is not white, and any correlation between input and output noise;
- accuracy outside 19 to 29 GHz, where the fitted transfers are extrapolations with no DC path.
  `make model-wideband` compared the model fitted at tt with the same transistors from 1 to
  60 GHz (a clean clone of commit abfa99f, 2026-12-23, [the wideband record](model_wideband.md)). From 10 to 40 GHz its S21 stayed
  within 0.04 dB of the transistors' and no S-parameter missed by more than 0.013. Below
  10 GHz S21 missed by up to 5.5 dB (at 1.25 GHz), and from 40 to 60 GHz by up to
  1.4 dB with S errors up to 0.10. K stayed above 1 on the model wherever it did on
  the transistors, but the model is not a stability model outside the band;
- the ESD network's behaviour under a pulse, and the bias's start-up.

## What changed from the 90 nm CMOS design, and why

hacvar ports the design of the letter "A 24 GHz Low-Noise Amplifier Using RF Junction Varactors for
Noise Optimization and CDM ESD Protection in 90 nm CMOS" (Tsai and Hsu). Its section II.A (Co-Design of
LNA and ESD Protection Network) puts a gate-source junction varactor across the input MOSFET, both
to reach power-constrained simultaneous noise and input matching and to carry the CDM current
from VSS to RFIN. Its section III (Measured Results and Discussion) reports 15.2 dB of gain,
2.9 dB NF, 9.1 mW, P1dB of -15.1 dBm and IIP3 of -5.3 dBm at 24 GHz.

| 90 nm CMOS design | hacvar | why |
|---|---|---|
| MOS cascode with source degeneration | npn13G2 cascode with emitter degeneration | at 24 GHz the kit's HBTs are far faster than its MOS devices, so they give the gain and the low noise |
| gate-source junction varactor JVGS | base-emitter junction of a diode-connected npn13G2, cathode on B1, anode on E1 | the kit's HBT junction is the one that is reverse-biased in operation across Q1 and conducts when the base is pulled below the emitter |
| a MOS gate, which draws no DC current | AC-coupled input (CIN), with Q1's base fed from the mirror through RBAL | an HBT's base draws current and its collector current is exponential in VBE, so Q1's bias comes from a mirror that tracks it, and CIN keeps that bias off RFIN and its diodes |
| RC-inverter-triggered NMOS clamp | the same clamp in sg13_hv MOS, with a 1 pF rail capacitor, sized for 2 A | 1.5 V exceeds the low-voltage oxide; the capacitor keeps the unpowered rail under 3 V while the clamp's gate rises |
| one gain | a low gain selected by GLO: QS beside Q2 steers five sevenths of Q1's signal current to VDDL | close targets need less gain ahead of the mixer; Q1's bias does not move, so the input match and the supply current hold in both gains |
| cascode gate at AC ground | cascode base decoupled by CB2 with RDMP, through its own return LW | with an inductive base return the common-base stage shows a negative real part at X, and K fell to -3.6 on a lossless return; a small CB2 moves the return's resonance above 40 GHz, RDMP damps it, and LW, an inductor of the macro's own level, stands for the drawn return that a capacitance-only extraction cannot see |

At tt hacvar reaches 16.81 dB and NF 2.38 dB at 15.67 mW, against the letter's 15.2 dB and 2.9 dB
at 9.1 mW. That compares our simulation with their on-wafer measurement, which includes the pads.

## What was not simulated

- The RF pads, the bond wires or bumps, and the package: RFIN and RFOUT are driven straight from
  50 ohm.
- The inductors' own layout: LG, LE and LD are lumped with a Q of 15 at every frequency, with no
  capacitance of their own and no coupling between them. LES and LW are ideal and stand in for the
  drawn straps at their floors of 10 pH and 50 pH.
- The resistance of the clamp's rails and bars: its extraction is capacitance only, and RCL
  (0.1 ohm, estimated from the drawn bars) stands in for the bars across MCL's rows.
- The inductance of VDDL's strap and CFIL's return inside the core (about 14 pH in series with
  CFIL, estimated from the drawn strips); the crossings hold every row of the high gain with 24 and
  48 pH there, but not the low gain's step (Integration).
- The extraction is capacitance only. The wiring's resistance and inductance inside the core are
  not in it.
- The charged-device discharge itself: the benches drive 0.5 A pulses into RFIN, which is what
  the specification asks for, not a package's discharge.
- Aging, and any temperature outside -40 to 125 C.
