# hacvar

hacvar is a 24 GHz low-noise amplifier hard macro for a short-range automotive radar receiver on
IHP SG13G2. It is an npn13G2 cascode with inductive emitter degeneration. A diode-connected
npn13G2 junction (JVGS) across the input transistor Q1 sets, with the input capacitor, the
simultaneous noise and input match at the power budget, and it carries the charged-device
discharge current when RFIN is driven below ground. The input also has dual-diode protection and
the supply an RC-triggered clamp. Pins: `RFIN`, `RFOUT` (50 ohm, DC-blocked), `VDD` (1.43 to
1.58 V), `VSS`, `IREF` (takes a 0.833 mA reference current) and `GLO` (high selects the low gain
for close targets, about 12 dB less). The macro brings its own supply decoupling and is judged with
VDD fed through a 1 nH supply line, with no decoupling outside it.

The design is ported from the published junction-varactor co-design ("A 24 GHz Low-Noise
Amplifier Using RF Junction Varactors for Noise Optimization and CDM ESD Protection in 90 nm
CMOS", Tsai and Hsu). What changed, and why:

- The MOS cascode became an npn13G2 cascode with emitter degeneration: at 24 GHz the kit's HBTs
  are the devices with gain and low noise to spare.
- The gate-source junction varactor became the base-emitter junction of a diode-connected
  npn13G2 (cathode on Q1's base B1, anode on Q1's emitter E1): reverse-biased in operation, it
  adds to Q1's base-emitter capacitance for the match, and it conducts when B1 is pulled below
  E1 in a negative discharge.
- The supply clamp uses sg13_hv MOS, because 1.5 V exceeds the low-voltage oxide, and has a rail
  capacitor so the unpowered rail stays under 3 V until the clamp's gate is up.
- An RC arm (CB2 with RDMP) decouples the cascode's base through its own return LW, an inductor of the
  macro's own level that stands for the drawn return, which a capacitance-only extraction cannot see.
- RSH across LD and ROUT at RFOUT give the output loss above and below the band, where the
  cascode's inductive base return and the input-to-output coupling would take K under 1.
- LD's supply end is a node of the core's own, VDDL, fed from VDD through RFIL and decoupled by
  CFIL. Behind a real supply line, LD's RF current on VDD would reach RFIN through JVT and close a
  loop around the amplifier; RFIL also damps the line's resonance with CFIL below 1 GHz.
- A gain step that the original lacks: QS, npn13G2 beside Q2 from X to VDDL, takes five sevenths
  of Q1's signal current away from the load when GLO is high. Its base BS is held at VSS in the
  high gain and fed as a replica of Q2's base in the low gain, and it is decoupled through its own
  pin BSR. Q1's bias does not move, so the supply current stays the same in both gains.

The core (lna_core) and the supply clamp (esd_clamp) are each drawn by one Magic script and
extracted. Every row of the specification is judged on both extractions, except the NF penalty,
which the specification sets on the schematics. A Verilog-A model, fitted to the transistors at each corner
inside the same sign-off run, serves records too long for transistors (The model). The gain
controller, gain_ctrl (`rtl/gain_ctrl.sv`), drives GLO so that the gain only changes between
radar chirps; it is tested in Icarus, run around the model and in the gain step's bench through
ngspice's d_cosim, and hardened by the stock OpenROAD flow (The gain controller). The datasheet
is [doc/datasheet.md](doc/datasheet.md).

## Block diagram

```
 RF path
                                        X
 RFIN ──┬── LG ── G ──┤├── B1 ──┬── Q1 ─────┬─ Q2 ── C2 ──┤├── RFOUT ──┐
        │   Q15       CIN       │   │ E1     │  │ B2   │    COUT       ROUT
   JVT to VDD                 JVGS  │        │ RDMP   LD Q15          │
   JVB from VSS        cathode B1,  LES      │  │ B2D  to VDDL, with   VSS
                        anode E1    LE Q15   │  CB2    RSH across it
                                    │        │  │
                                   VSS       │ B2R ── LW ── VSS
                                             └─ QS ── VDDL  (base BS ── RDS ── CBS ── BSR ── LWS ── VSS)

 Bias and supply
 IREF ── RREF ── A: QREF (2 instances), diode-connected npn13G2; IREF ── RBAL rppd ── B1
 VDD ── MPF ── B2F ── RB2 rppd ── B2
 VDD ── MPSW (gate N) ── BSF ── RBS rppd ── BS;  BS ── MNSW (gate N) ── VSS
 GLO ── MNIN ratioed with MPLD ── N1 ── inverter ── N2 ── inverter ── N;  GLO ── MNPD (weak) ── VSS
 VDD ── RFIL rppd ── VDDL ── CFIL cap_cmim ── VSS   (LD's and RSH's supply end)
 VDD ── esd_clamp ── VSS   CDD rail capacitor, rppd-capacitor trigger,
                           sg13_hv inverter, sg13_hv NMOS
 level above: supply ── supply_line (LSUP 1 nH, RSUP 0.2 ohm) ── VDD
```

| cell | kind | holds |
|---|---|---|
| lna_core | xschem leaf, drawn (`layout/lna_core.tcl`) | Q1 (four npn13G2 of Nx=6), Q2 (two of Nx=8), QS (four of Nx=10), JVGS, JVT, JVB, CIN, COUT, QREF, RREF, RBAL, MPF, RB2, CB2, RDMP, MPSW, RBS, MNSW, RDS, CBS, GLO's input stage (MNPD, MNIN, MPLD, two inverters), RSH, ROUT, RFIL, CFIL |
| esd_clamp | xschem leaf, drawn (`layout/esd_clamp.tcl`) | CDD, the RC trigger (RT, CT), the sg13_hv inverter (MP, MN) and clamp NMOS (MCL) |
| lna (`spice/lna.spice`) | SPICE | lna_core with LG, LES and LE, LD (Q = 15, `spice/ind_q15.spice`, from VDDL to C2), LW and LWS |
| hacvar (`spice/hacvar.spice`) | SPICE, the macro `hacvar RFIN RFOUT VDD VSS IREF GLO` | lna, and esd_clamp behind RCL (0.1 ohm, the clamp's bars) |
| gain_ctrl (`rtl/gain_ctrl.sv`) | SystemVerilog, hardened by the stock OpenROAD flow | the gain controller: clk rst_n gain_req chirp_gap in, glo ready late out |
| supply_line (`spice/supply.spice`) | SPICE, the level above's feed | LSUP 1 nH in series with RSUP 0.2 ohm, no decoupling of its own; every powered bench feeds VDD through it |

Each leaf schematic carries its wire loads as kit `cparasitic` instances marked `lvs_ignore=open`,
so `make netlist` writes a simulation netlist with them (`build/netlist/`) and an LVS netlist
without them (`build/netlist/lvs/`). The wire loads are the first drawing's extraction per net
pair, rounded up by about a tenth (three of them from the drawing with CFIL, and those of X, B2,
BS, C2 and the gain step's nets from the drawing with QS), and the input-to-output coupling at its
worst expected value.
Both cells are drawn, so both are simulated from their extractions and their wire loads go.

## Results

All figures below come from one run: `signoff run signoff/hacvar.toml` in the working tree of
commit bf52941 (the sources of that commit, built by `make netlist extract model lef logic-rtl`; only
plotting code and documents differed), on 2026-12-24, which took 10.9 minutes on this machine's 8
cores. Every powered bench fed VDD through `supply_line` (1 nH in series with 0.2 ohm from
the corner's supply, no decoupling outside the macro). It simulated lna_core and esd_clamp from
their extractions (the project's, checked by `signoff extract`), so signoff labels every row
'met' with no schematic qualifier. The model rows are the compiled model's, fitted in the same
run. The figures are that run's own (its `values.csv` and the benches' logs), rounded here. It
ended SIGNOFF PASS, with all eight planted faults caught. The clamp's own row comes from
`signoff run signoff/esd_clamp.toml` on commit 37e8b88 (2026-12-23, SIGNOFF PASS), whose clamp is
the same; the RF rows of that commit's run agreed with these to the last digit printed here. The specification's rows judge the high gain (GLO low); the rows
marked low gain are the project's own, with GLO at the corner's `{vddd}`. The pulse rows at 2 A
are the project's own margin rows: the specification's limits held at four times its current.

| Row | Limit | tt | slow | cold | fast |
|---|---|---|---|---|---|
| S21 at 24 GHz | at least 12 dB | 16.81 | 13.56 | 16.35 | 19.09 |
| NF at 24 GHz (source at 290 K) | at most 4.5 dB | 2.38 | 3.83 | 2.17 | 1.56 |
| S11, worst of 23 to 25 GHz | at most -8 dB | -17.90 | -14.65 | -15.84 | -17.32 |
| Rollett K, least of 1 to 60 GHz | above 1 | 1.79 | 2.17 | 1.79 | 1.57 |
| B1, least of 1 to 60 GHz | above 0 | 0.235 | 0.213 | 0.218 | 0.255 |
| Rollett K, least of 0.1 to 1 GHz (project row) | above 1 | 645 | 1105 | 618 | 472 |
| NS pulse: Q1 base-emitter reverse voltage | below 1.5 V | 0.99 | 0.93 | 1.08 | 1.01 |
| PS pulse: VDD rail peak | below 3.0 V | 1.83 | 1.95 | 1.92 | 1.73 |
| PS pulse: Q1 base-emitter reverse voltage (project row) | below 1.5 V | 0.97 | 0.94 | 1.03 | 0.96 |
| NS pulse at 2 A: Q1 base-emitter reverse voltage (project row) | below 1.5 V | 1.09 | 1.06 | 1.20 | 1.09 |
| PS pulse at 2 A: VDD rail peak (project row) | below 3.0 V | 2.42 | 2.68 | 2.47 | 2.24 |
| PS pulse at 2 A: Q1 base-emitter reverse voltage (project row) | below 1.5 V | 1.22 | 1.26 | 1.40 | 1.16 |
| Clamp alone: VDD peak, 0.5 A into VDD (its own configuration) | below 3.0 V | 1.87 | 2.00 | 1.95 | 1.76 |
| Ring after a kick into X or B2, late over early (project row) | at most 0.5 | 6.6e-06 | 7.8e-06 | 6.7e-06 | 5.6e-06 |
| Model minus transistors, S21 at 24 GHz | within 1 dB | 0.0000 | 0.0001 | 0.0000 | -0.0001 |
| Stretch: IIP3 at 24 GHz on the model | at least -12 dBm | -1.77 | -4.79 | 0.57 | -1.22 |
| IIP3 at 24 GHz, the transistors (model bench) | | -1.76 | -4.79 | 0.57 | -1.19 |
| Stretch: S11 at most -10 dB |  | -17.90 | -14.65 | -15.84 | -17.32 |
| NF penalty of the ESD network (schematics) | at most 1.0 dB | 0.02 (lower bound) |  |  |  |
| Supply power | at most 19 mW | 15.67 |  |  |  |
| Low gain: step at 24 GHz (project row) | 10 to 14 dB | 12.37 | 10.92 | 12.19 | 13.78 |
| Low gain: S21 at 24 GHz |  | 4.45 | 2.64 | 4.17 | 5.31 |
| Low gain: S11, worst of 23 to 25 GHz (project row) | at most -8 dB | -10.41 | -12.97 | -11.28 | -8.40 |
| Low gain: Rollett K, least of 1 to 60 GHz (project row) | above 1 | 13.4 | 22.8 | 12.1 | 12.6 |
| Low gain: B1, least of 1 to 60 GHz (project row) | above 0 | 0.234 | 0.212 | 0.217 | 0.254 |
| Low gain: K, least of 0.1 to 1 GHz (project row) | above 1 | 676 | 1113 | 648 | 511 |
| Low gain: NF at 24 GHz (project row) | at most 10 dB | 7.54 | 9.20 | 7.68 | 6.32 |
| GLO settling, worst edge (project row) | at most 20 ns | 6.4 | 9.9 | 7.7 | 4.5 |
| GLO settling, GLO rising / falling |  | 5.3 / 6.4 | 6.5 / 9.9 | 6.4 / 7.7 | 4.5 / 4.0 |
| BS less B2 in the low gain | within 3 mV | -0.04 | -0.11 | -0.05 | -0.01 |
| Low gain: supply power (project row) | at most 19 mW | 15.71 |  |  |  |
| Low gain: model minus transistors, S21 (project row) | within 1 dB | 0.0007 | 0.0009 | 0.0008 | 0.0005 |
| Model minus transistors, settle time (project row) | within 5 ns | 0.008 | 0.005 | 0.025 | 0.005 |
| S21, 30 mismatch samples at tt | | 16.20 to 17.42 (30 samples) | | | |
| NF, 30 mismatch samples at tt | | 2.34 to 2.47 (30 samples) | | | |
| Power, 30 mismatch samples at tt | | 13.78 to 17.09 (30 samples) | | | |
| Step, 30 mismatch samples at tt (project row) | | 11.51 to 13.05 (30 samples) | | | |
| gain_ctrl around the model: failures, level checks | 0, at least 12 | 0, 14 | | | |
| gain_ctrl reset test: unknown, wrong, samples, with the clock stopped | 0, 0, at least 2000, at least 2 | 0, 0, 678903, 204 | | | |
| gain_ctrl reset test: samples off the rule after reset (project row) | 0 | 0 | | | |
| gain_ctrl routed: setup and hold slack, worst of slow and fast, 5% derate | at least 0 ns | 2.738, 0.124 | | | |
| gain_ctrl routed: route violations; clock period (project row) | 0; at most 5 ns | 0; 5 | | | |

The low gain's S11 at fast (-8.40 dB) is inside its row but short of the -9 dB target that the
plan set for it: with the gain the internal feedback shrinks, so the input match loosens (S4).

The core's own bench (lna, no clamp; `signoff run signoff/lna_core.toml` in the clean-clone CI run
of commit 0a36865, 2026-12-24) reads 16.48, 13.20, 16.00 and 18.80 dB at tt, slow, cold and fast,
some 0.3 dB under the macro's S21: without the clamp,
VDD behind the supply line has no RF ground of its own, and JVT's capacitance at RFIN returns
through RFIL (notes, the sizing's missing clamp). The supply power is the corner's supply times
the current drawn from the source ahead of the supply line, plus the reference current, so it
holds RSUP's 13 uW too.

The NF penalty row compares the product's schematics with their wire loads against the ESD-free
reference's schematic with the same wire loads less those of JVT, JVB and JVGS (the specification
sets the row at tt on the schematic). Both sides take VDD through the supply line, and the
reference has no clamp. Inside the run the esd_penalty bench re-sizes that reference with the
sizing's match cost (NF plus its tt targets for S11, S21 and K), with S21 and S11 held 0.5 dB
inside the specification's limits, within the product's bounds (LE at least 15 pH and COUT at
least 0.1 pF among them). In the same run the product gave NF 2.40 dB and the reference 2.38 dB,
a penalty of 0.02 dB; the reference's own S11 was -8.8 dB and S21 13.6 dB (1140 runs,
converged). This is a lower bound of the network's cost. The search stops at a reference no
quieter than the product, not at the least NF within the specification's limits. The search is
also local, and its result moves with the product's sizes: before the gain step the same bench
read 0.19, 0.10 and 0.05 dB on three sets of sizes, and 0.03 dB with the clamp's schematic before
it was sized for 2 A.

The npn13G2 model is valid for VBE 0.65 to 0.96 V, VCE 0.4 to 2 V and at most 3 mA per emitter,
and has no Kirk effect. The operating points that the same run's sparams bench printed stay
inside at every corner. RFIL's drop (0.19 V) comes out of Q2's VCE, since RB2 stays on VDD, and
Q1's VCE is VDD less Q2's VBE, which Q2's higher current density (two instances now) raises:

| corner | Q1 VBE | Q1 VCE | Q1 mA/emitter | Q2 VBE | Q2 VCE | Q2 mA/emitter | supply mA |
|---|---|---|---|---|---|---|---|
| tt | 0.836 | 0.623 | 0.400 | 0.853 | 0.649 | 0.600 | 9.61 |
| slow | 0.762 | 0.567 | 0.394 | 0.783 | 0.620 | 0.589 | 9.46 |
| cold | 0.902 | 0.488 | 0.399 | 0.917 | 0.698 | 0.598 | 9.58 |
| fast | 0.883 | 0.676 | 0.396 | 0.895 | 0.695 | 0.594 | 9.51 |

## The drawn core

`make layout` runs `layout/lna_core.tcl` in Magic. It writes one npn13G2 cell for each Nx from
the kit's KLayout PCells (`layout/npn_cells.py`), takes cap_cmim, rppd and the sg13_hv MOS from
Magic's own generators (`layout/mos_cells.py` reads back each MOS's Metal1), and the 4 kV diodes
from the kit's Magic scripts, places and wires them, and writes `build/layout/lna_core.gds`.
`layout/finish_gds.py` then adds the EXTBlock layer over each rppd and the ESD marker over each
diode, which Magic leaves out. The script stops if input-side metal comes within 8.5 um of
output-side or VDDL metal, if GLO's metal comes within 8.5 um of the input side or E1, or if the
cell grows past 0.04 mm2.

Magic cannot extract the kit's ESD diodes, so `make extract` writes the project's extracted
netlist (`layout/extracted.py`): Magic's capacitance-only extraction of the flattened GDS between
labelled nets, with the schematic's device lines, which the kit's LVS deck has matched to the
drawing. `signoff extract` checks it against the schematic and Magic's own capacitance.

The cascode row holds QS1, QS2, Q21, Q22, QS3 and QS4 in one orientation, and Q1's row sits
under it with Q1's centre under Q2's, so that X is one Metal2 and Metal3 band between the rows.
Each cascode instance reaches the band with three emitter fingers, and its base goes down between
them to a 1 um track: BS's under each QS group, B2's under Q2 and out to RB2 at the right. B2
comes up between the two Q2 to RDMP and CB2 over Q21, and BS in the two gaps beside Q2, joined over
Q2 on Metal3, to RDS and CBS over the left QS group. CB2's and CBS's bottom plates leave at the top
edge (B2R and BSR). COUT sits over Q22, with C2 and RFOUT at the top edge. The switch and GLO's
input stand over the right QS group and the row's metal beyond it: nmos over a VSS tap strip, pmos
in one NWell under the VDD rail, GLO's pin at the top edge 20 um from the nearest input-side metal.
CIN sits left of the Q1 row and low, so that QS's collectors (VDDL) pass 8.6 um over it, and G's
pin is on the bottom edge right under it. CFIL's sixteen 30 um squares stand in two rows to the
right of the row, with RFIL at the right edge and VDDL's pin at the array's left edge.

`signoff run signoff/lna_core.toml` on this drawing (commit 3daf331, 2026-12-23) ended SIGNOFF PASS:
no DRC error, an LVS match, the core row at every corner (S21 13.20 dB at slow, 18.81 dB at the
best corner) and the planted layout fault caught. The cell is 448.0 x 66.9 um (29973 um2) with
643 fF of wiring capacitance in its extraction. X extracts 79.2 fF (34.2 fF to VSS, 15.6 fF to
E1, 9.5 fF to BS, 8.7 fF to VDDL, 6.8 fF to B2, 3.3 fF to C2), B2 35.2 fF and BS 54.4 fF. The
wire loads of these nets come from an earlier cut of the same drawing, rounded up by about a tenth.

The extraction sees no inductance, so the straps that carry RF current have their own inductors at
the lna level. The strip sizes are those that `make layout` prints for the drawn core
(`build/layout/magic.log`), and each partial-inductance estimate is worked beside its value in
`spice/lna.spice`. Q1's emitter plate (TopMetal1, 16.8 um long and 82 um wide) comes to about 2.2
pH with its via stacks, under LES's floor of 10 pH. CB2's return to B2R (Metal5, 17.8 um long and
11.85 um wide) comes to 6.1 pH, under LW's floor of 50 pH, and CBS's to BSR (13.1 um long and 21.2
um wide) to 2.8 pH, under LWS's. All three stay at their floors. LD's RF current returns through
VDDL's TopMetal1 pin column (6 um wide, 3.3 um to CFIL's plate, about 0.6 pH), CFIL and CFIL's
Metal3 return plate to beside the E1 strap (20.4 um wide and 35.9 um long, 13.4 pH). These 14 pH
have no inductor of their own; the crossings below put 24 and 48 pH in series with CFIL. The
bases' own way to their decoupling is in no inductor either: from a Q2 base to RDMP some 26 um
of Metal1, from a QS base to RDS up to some 100 um over Q2 on Metal3.

![lna_core as drawn](doc/lna_core_layout.png)

The plot is drawn by `make layout-plot` (`layout/plot.py`, KLayout).

## The drawn clamp

The clamp holds the unpowered rail when a positive pulse reaches VDD through JVT. CDD carries the
rail for the first tens of picoseconds, and then MP drives MCL's gate up while CT holds MP's gate
RC low. The clamp was sized for a 2 A pulse, four times the specification's, and a supply ramp of
1 us or slower must not fire it:

| device | size | why |
|---|---|---|
| MCL | 88 units of 100/0.45 um (ng = 10), 8800 um | carries 2 A at 2.3 V on the flat at slow; 22 units read 4.8 V |
| MP | 192 units of 50/0.4 um (ng = 5), 9600 um | drives MCL's gate while the rail rises |
| CT | four cap_cmim of 63.2 um, 24 pF | holds RC low against MP's gate; at 12 pF RC rose to half the rail at 2 A (notes, the clamp's trigger at 2 A) |
| RT | rppd 1 x 4 um, 1.05 kohm | with CT a time constant of 26 ns, far past the 1.4 ns pulse |
| MN | 8 units of 10/0.45 um | holds the gate low, also on a power-up ramp (gate at most 0.28 V on a 1 us ramp, under half MCL's threshold) |
| CDD | cap_cmim 25.8 um, 1 pF | the rail's charge before the gate is up; 8 or 16 pF peaked higher at 2 A |

The reasons' figures at 2 A come from scratch runs of the macro's esd_ps deck on the clamp's
schematic at slow (2026-12-23, notes, the clamp's trigger at 2 A), and the ramp's from
`tests/test_esd_clamp.py` in the clean-clone CI run of commit 0a36865.

`make layout` runs `layout/esd_clamp.tcl` after the core's script. MCL and MP are spread over ten
rows in five mirrored pairs, their units abutted and kept at ten and five fingers (the kit's gate
resistance is per instance, and one device of 220 fingers lagged by about 100 ps). p+ and n+ guard
rings surround the NMOS and PMOS arrays, with tap strips between the pairs. CT's four MIMs sit over
MP and part of MCL, and CDD over MCL's corner. VDD runs along the top edge (8 um, Metal3 to
TopMetal1) and VSS along the bottom (8 um, Metal2 to Metal5), and the level above must join each
along its whole length. The cell is 177.7 x 145.5 um (25851 um2), and `signoff run
signoff/esd_clamp.toml` on commit 37e8b88's build (2026-12-23) ended SIGNOFF PASS with no DRC
error, an LVS match and its row met at every corner.

Magic extracts every finger as a device, 1854 in all, and one transient of the clamp alone then
takes over three minutes. `make extract` therefore also writes the project's netlist for the
macro (`layout/merge_parallel.py`): the same extraction with each group of identical parallel
fingers as one instance with `m`. On the clamp bench at tt both gave a peak of 1.869 V, in 1.4 s
against 200 s (2026-12-23). The clamp's own configuration judges signoff's own extraction. The
extraction is capacitance only, and the bars that carry the current across MCL's rows come to
about 0.1 ohm in series with MCL, so the macro puts RCL (0.1 ohm) in front of the clamp.

![esd_clamp as drawn](doc/esd_clamp_layout.png)

The highest current at which each pulse limit still holds, with every lower step held too, from
`make esd-margin` (outside CI: esd_ns and esd_ps from 0.5 to 4 A in steps of 0.25 A at every
corner, both cells extracted) in the working tree of commit 37e8b88, 2026-12-23:

| corner | ns_vbe highest (A) | ps_vbe highest (A) | ps_vdd highest (A) |
|---|---|---|---|
| tt | 4 or more | 3.25 | 4 or more |
| slow | 4 or more | 3 | 3 |
| cold | 4 or more | 2.25 | 4 or more |
| fast | 4 or more | 3.75 | 4 or more |

The positive pulse's reverse VBE at cold sets the margin: 1.49 V at 2.25 A and 1.54 V at 2.5 A.
It comes from CIN, charged to RFIN's level during the pulse (JVT's drop of some 9 V at 2 A), which
pulls B1 down as RFIN falls, so the clamp hardly moves it. The rail holds 3 V up to 3 A at slow.

## Crossings

`make crossings` (outside CI) runs the lna's shortest benches (sparams and noise), the low gain's
(gainstep_ac, whose figures are marked low and step) and the clamp's (esd_ps) once at the crossings
of the specification's ranges, on the schematics and again with lna_core's extraction. It also runs
the supply line at 0.1, 0.3 and 3 nH (K read from 0.1 GHz), VDDL's strap and CFIL's return as an
inductor in series with CFIL (24 pH, over the drawing's estimate of 14 pH, and 48 pH), LWS at half
and twice its value, 5 mV forced between BS and B2 (in series with RBS, schematics only), GLO left
open, and, on the extraction, a sweep of LGND, an inductor between the macro's VSS and the ports'
ground. The schematic table and the ground sweep come from one run of `make crossings` in the
working tree of commit 9164eb4 (2026-12-23), before the clamp was sized for 2 A and drawn; the
extraction's table is newer (below). Every case feeds VDD through the supply line; the LSUP cases
change its inductance.

On the schematics with their wire loads:

| case | s21_db | s11_max_db | k_min | b1_min | k_min_sub_ghz | nf_db | vdd_peak | vbe_rev_max | step_db | low_s11_max_db | low_k_min | low_b1_min | low_k_min_sub_ghz | low_nf_db |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_1v43_125c | 16.72 | -16.65 | 1.722 | 0.2548 | 251.4 | 2.826 | 2.059 | 0.8811 |  |  |  |  |  |  |
| tt_wcs_passives_bcs_hbt | 18.4 | -18.91 | 1.568 | 0.2169 | 137.1 | 2.087 | 2.065 | 0.9804 |  |  |  |  |  |  |
| tt_bcs_passives_wcs_hbt | 15.05 | -15.6 | 1.975 | 0.2542 | 327.5 | 2.796 | 2.1 | 1.013 |  |  |  |  |  |  |
| tt_wire_loads_x0.5 | 17.29 | -13.61 | 1.64 | 0.2353 | 376.3 | 2.215 |  |  |  |  |  |  |  |  |
| tt_wire_loads_x1.5 | 16.18 | -13.85 | 1.845 | 0.2331 | 143 | 2.596 |  |  |  |  |  |  |  |  |
| slow_wire_loads_x0.5 | 14.1 | -14.6 | 2.004 | 0.2127 | 666.6 | 3.628 |  |  |  |  |  |  |  |  |
| slow_wire_loads_x1.5 | 12.74 | -11.14 | 2.294 | 0.2119 | 245.8 | 4.235 |  |  |  |  |  |  |  |  |
| cold_wire_loads_x0.5 | 16.8 | -13.9 | 1.658 | 0.2182 | 312.4 | 2.035 |  |  |  |  |  |  |  |  |
| cold_wire_loads_x1.5 | 15.57 | -12.19 | 1.865 | 0.216 | 116.5 | 2.417 |  |  |  |  |  |  |  |  |
| fast_wire_loads_x0.5 | 19.47 | -11.55 | 1.438 | 0.2564 | 267.8 | 1.416 |  |  |  |  |  |  |  |  |
| fast_wire_loads_x1.5 | 18.61 | -17.13 | 1.591 | 0.2531 | 102.6 | 1.667 |  |  |  |  |  |  |  |  |
| fast_lw_les_x2 | 18.71 | -15.81 | -1.551 | -0.2378 | 159.6 | 1.552 |  |  |  |  |  |  |  |  |
| slow_lw_les_x2 | 13.7 | -14.47 | -0.2387 | 0.1418 | 370.4 | 3.976 |  |  |  |  |  |  |  |  |
| tt_lsup_0.1n | 16.81 | -16.78 | 1.75 | 0.2379 | 232.7 |  |  |  | 12.19 | -10.45 | 17.43 | 0.239 | 248.1 | 7.488 |
| slow_lsup_0.1n | 13.5 | -13.59 | 2.159 | 0.2173 | 415.9 |  |  |  | 10.74 | -13.53 | 22.52 | 0.2175 | 413.5 | 9.183 |
| cold_lsup_0.1n | 16.26 | -14.67 | 1.77 | 0.2225 | 181.4 |  |  |  | 11.92 | -11.54 | 14.15 | 0.2231 | 191.8 | 7.649 |
| fast_lsup_0.1n | 19.1 | -14.91 | 1.52 | 0.2554 | 163.1 |  |  |  | 13.58 | -8.336 | 20.37 | 0.2574 | 187 | 6.23 |
| tt_lsup_0.3n | 16.81 | -16.74 | 1.749 | 0.2337 | 225.6 |  |  |  | 12.19 | -10.45 | 17.4 | 0.2333 | 240 | 7.486 |
| slow_lsup_0.3n | 13.5 | -13.56 | 2.157 | 0.213 | 406 |  |  |  | 10.74 | -13.55 | 22.5 | 0.2133 | 402.9 | 9.179 |
| cold_lsup_0.3n | 16.26 | -14.63 | 1.768 | 0.2172 | 177.6 |  |  |  | 11.93 | -11.55 | 14.12 | 0.2173 | 187.2 | 7.646 |
| fast_lsup_0.3n | 19.11 | -14.91 | 1.519 | 0.2537 | 155.6 |  |  |  | 13.59 | -8.334 | 20.36 | 0.2523 | 177.9 | 6.23 |
| tt_lsup_3n | 16.81 | -16.72 | 1.748 | 0.2339 | 253.8 |  |  |  | 12.19 | -10.45 | 17.39 | 0.2334 | 270.6 | 7.486 |
| slow_lsup_3n | 13.5 | -13.55 | 2.156 | 0.2124 | 367.6 |  |  |  | 10.74 | -13.55 | 22.49 | 0.2122 | 341.9 | 9.178 |
| cold_lsup_3n | 16.27 | -14.62 | 1.768 | 0.2168 | 220.1 |  |  |  | 11.93 | -11.55 | 14.11 | 0.2163 | 227.3 | 7.646 |
| fast_lsup_3n | 19.11 | -14.91 | 1.518 | 0.2536 | 97.48 |  |  |  | 13.59 | -8.333 | 20.35 | 0.253 | 128.8 | 6.229 |
| tt_cfil_return_24p | 16.76 | -15.86 | 1.612 | 0.2351 | 214.8 | 2.397 |  |  | 10.44 | -10.36 | 5.248 | 0.2345 | 224.3 | 6.175 |
| slow_cfil_return_24p | 13.37 | -13.27 | 1.987 | 0.213 | 373.8 | 3.914 |  |  | 8.979 | -13.33 | 10.06 | 0.2128 | 367.2 | 7.747 |
| cold_cfil_return_24p | 16.17 | -14.11 | 1.636 | 0.218 | 175.5 | 2.216 |  |  | 10.21 | -11.37 | 4.531 | 0.2174 | 182.1 | 6.314 |
| fast_cfil_return_24p | 19.15 | -15.9 | 1.404 | 0.256 | 156 | 1.535 |  |  | 11.86 | -8.354 | 3.17 | 0.2549 | 172.5 | 5.038 |
| tt_cfil_return_48p | 16.43 | -15.38 | 1.592 | 0.2361 | 220 | 2.395 |  |  | 9.011 | -10.5 | 5.185 | 0.2354 | 230 | 5.23 |
| slow_cfil_return_48p | 13.01 | -13.12 | 1.95 | 0.2136 | 383.3 | 3.912 |  |  | 7.575 | -13.35 | 9.547 | 0.2135 | 377.3 | 6.695 |
| cold_cfil_return_48p | 15.86 | -13.83 | 1.611 | 0.219 | 179.8 | 2.214 |  |  | 8.76 | -11.41 | 3.986 | 0.2184 | 187 | 5.305 |
| fast_cfil_return_48p | 18.87 | -17.25 | 1.389 | 0.2573 | 159.6 | 1.534 |  |  | 10.42 | -8.605 | 3.289 | 0.2562 | 176.7 | 4.196 |
| tt_lws_x0.5 | 16.84 | -16.63 | 1.742 | 0.2341 | 209.8 |  |  |  | 11.85 | -10.64 | 19.67 | 0.2334 | 219 | 7.165 |
| tt_lws_x2 | 16.71 | -17.04 | 1.763 | 0.2341 | 209.8 |  |  |  | 13.13 | -9.986 | 5.343 | 0.2334 | 219 | 8.443 |
| tt_bs_offset_5mv |  |  |  |  |  |  |  |  | 11.71 | -10.52 | 16.59 | 0.2335 | 219.2 | 7.254 |
| tt_glo_open | 16.81 | -16.73 | 1.748 | 0.2341 | 209.8 | 2.401 |  |  |  |  |  |  |  |  |
| slow_lws_x0.5 | 13.56 | -13.44 | 2.146 | 0.2123 | 364.6 |  |  |  | 10.43 | -13.86 | 21.23 | 0.2121 | 357.7 | 8.844 |
| slow_lws_x2 | 13.34 | -13.92 | 2.181 | 0.2123 | 364.6 |  |  |  | 11.59 | -12.75 | 7.299 | 0.2121 | 357.7 | 10.19 |
| slow_bs_offset_5mv |  |  |  |  |  |  |  |  | 10.43 | -13.61 | 21.3 | 0.2122 | 358.2 | 9.03 |
| slow_glo_open | 13.5 | -13.55 | 2.156 | 0.2123 | 364.6 | 3.92 |  |  |  |  |  |  |  |  |
| cold_lws_x0.5 | 16.31 | -14.52 | 1.761 | 0.2171 | 171.4 |  |  |  | 11.56 | -11.78 | 19.64 | 0.2164 | 177.5 | 7.278 |
| cold_lws_x2 | 16.13 | -15 | 1.786 | 0.2171 | 171.4 |  |  |  | 12.92 | -10.95 | 5.038 | 0.2164 | 177.5 | 8.754 |
| cold_bs_offset_5mv |  |  |  |  |  |  |  |  | 11.44 | -11.63 | 13.39 | 0.2164 | 177.8 | 7.414 |
| cold_glo_open | 16.27 | -14.62 | 1.768 | 0.2171 | 171.4 | 2.22 |  |  |  |  |  |  |  |  |
| fast_lws_x0.5 | 19.13 | -14.81 | 1.515 | 0.2547 | 152.3 |  |  |  | 13.25 | -8.452 | 18.87 | 0.2535 | 168.4 | 5.946 |
| fast_lws_x2 | 19.06 | -15.17 | 1.527 | 0.2547 | 152.3 |  |  |  | 14.49 | -8.04 | 4.625 | 0.2535 | 168.4 | 7.05 |
| fast_bs_offset_5mv |  |  |  |  |  |  |  |  | 12.92 | -8.417 | 18.12 | 0.2536 | 168.4 | 5.91 |
| fast_glo_open | 19.11 | -14.91 | 1.519 | 0.2547 | 152.3 | 1.538 |  |  |  |  |  |  |  |  |

With both cells' extraction, re-run after the clamp was drawn (`python3 -m hacvar.crossings
--extracted build/extracted/lna_core_project.spice --clamp-extracted
build/extracted/esd_clamp_project.spice` in the working tree of commit 37e8b88, 2026-12-23, the
circuits of the run above; the ground sweep was not re-run):

| case | s21_db | s11_max_db | k_min | b1_min | k_min_sub_ghz | nf_db | vdd_peak | vbe_rev_max | step_db | low_s11_max_db | low_k_min | low_b1_min | low_k_min_sub_ghz | low_nf_db |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_1v43_125c | 16.61 | -18.91 | 1.786 | 0.2547 | 649.2 | 2.841 | 1.744 | 0.8679 |  |  |  |  |  |  |
| tt_wcs_passives_bcs_hbt | 18.59 | -18.32 | 1.603 | 0.2172 | 536.3 | 2.035 | 1.807 | 0.9535 |  |  |  |  |  |  |
| tt_bcs_passives_wcs_hbt | 14.9 | -16.3 | 2.031 | 0.2549 | 777.6 | 2.816 | 1.853 | 0.9763 |  |  |  |  |  |  |
| fast_lw_les_x2 | 18.75 | -16.86 | -1.58 | -0.2374 | 487.4 | 1.571 |  |  |  |  |  |  |  |  |
| slow_lw_les_x2 | 13.79 | -16.06 | -0.5063 | 0.09553 | 1121 | 3.882 |  |  |  |  |  |  |  |  |
| tt_lsup_0.1n | 16.81 | -17.9 | 1.791 | 0.235 | 3361 |  |  |  | 12.37 | -10.41 | 13.4 | 0.2341 | 3740 | 7.538 |
| slow_lsup_0.1n | 13.56 | -14.66 | 2.173 | 0.2141 | 5538 |  |  |  | 10.92 | -12.97 | 22.81 | 0.2141 | 6037 | 9.195 |
| cold_lsup_0.1n | 16.35 | -15.84 | 1.789 | 0.2188 | 2793 |  |  |  | 12.19 | -11.28 | 12.12 | 0.2186 | 3102 | 7.676 |
| fast_lsup_0.1n | 19.09 | -17.32 | 1.573 | 0.255 | 2388 |  |  |  | 13.78 | -8.396 | 12.62 | 0.2532 | 2769 | 6.318 |
| tt_lsup_0.3n | 16.81 | -17.9 | 1.791 | 0.2346 | 1920 |  |  |  | 12.37 | -10.41 | 13.4 | 0.2337 | 2178 | 7.538 |
| slow_lsup_0.3n | 13.56 | -14.66 | 2.173 | 0.2126 | 3460 |  |  |  | 10.92 | -12.97 | 22.8 | 0.2123 | 3811 | 9.195 |
| cold_lsup_0.3n | 16.35 | -15.84 | 1.788 | 0.2178 | 1714 |  |  |  | 12.19 | -11.28 | 12.12 | 0.2169 | 1950 | 7.676 |
| fast_lsup_0.3n | 19.09 | -17.32 | 1.573 | 0.2554 | 1243 |  |  |  | 13.78 | -8.396 | 12.62 | 0.2539 | 1474 | 6.318 |
| tt_lsup_3n | 16.81 | -17.9 | 1.791 | 0.2365 | 568.4 |  |  |  | 12.37 | -10.41 | 13.39 | 0.2359 | 628.6 | 7.538 |
| slow_lsup_3n | 13.56 | -14.65 | 2.173 | 0.2143 | 959.4 |  |  |  | 10.92 | -12.97 | 22.8 | 0.2139 | 990.7 | 9.195 |
| cold_lsup_3n | 16.35 | -15.84 | 1.788 | 0.2195 | 594.7 |  |  |  | 12.19 | -11.28 | 12.11 | 0.2188 | 647 | 7.676 |
| fast_lsup_3n | 19.09 | -17.32 | 1.573 | 0.2575 | 162 |  |  |  | 13.78 | -8.396 | 12.62 | 0.2567 | 222.1 | 6.318 |
| tt_cfil_return_24p | 16.56 | -17.93 | 1.713 | 0.2349 | 672.8 | 2.38 |  |  | 10.38 | -10.36 | 4.521 | 0.2343 | 704.9 | 6.153 |
| slow_cfil_return_24p | 13.29 | -14.83 | 2.063 | 0.2128 | 1157 | 3.833 |  |  | 8.998 | -12.85 | 10.33 | 0.2126 | 1166 | 7.703 |
| cold_cfil_return_24p | 16.1 | -16.02 | 1.713 | 0.218 | 645.8 | 2.172 |  |  | 10.26 | -11.15 | 3.741 | 0.2173 | 677.6 | 6.273 |
| fast_cfil_return_24p | 18.86 | -19.82 | 1.517 | 0.2557 | 489.1 | 1.555 |  |  | 11.74 | -8.404 | 2.281 | 0.2549 | 531 | 5.04 |
| tt_cfil_return_48p | 15.96 | -18.37 | 1.759 | 0.2353 | 701.7 | 2.383 |  |  | 8.648 | -10.48 | 10.52 | 0.2347 | 735.5 | 5.089 |
| slow_cfil_return_48p | 12.73 | -15.14 | 2.081 | 0.2131 | 1212 | 3.838 |  |  | 7.356 | -12.89 | 14.58 | 0.2128 | 1223 | 6.522 |
| cold_cfil_return_48p | 15.54 | -16.46 | 1.743 | 0.2183 | 675 | 2.174 |  |  | 8.494 | -11.18 | 7.757 | 0.2177 | 709.3 | 5.123 |
| fast_cfil_return_48p | 18.24 | -20.59 | 1.583 | 0.2562 | 507.2 | 1.557 |  |  | 9.915 | -8.582 | 7.436 | 0.2554 | 551.8 | 4.088 |
| tt_lws_x0.5 | 16.85 | -17.78 | 1.785 | 0.2346 | 645.5 |  |  |  | 12.01 | -10.6 | 28.06 | 0.234 | 676 | 7.212 |
| tt_lws_x2 | 16.7 | -18.31 | 1.807 | 0.2346 | 645.5 |  |  |  | 13.36 | -9.939 | 3.628 | 0.234 | 676.1 | 8.533 |
| tt_glo_open | 16.81 | -17.9 | 1.791 | 0.2346 | 645.6 | 2.381 |  |  |  |  |  |  |  |  |
| slow_lws_x0.5 | 13.61 | -14.52 | 2.162 | 0.2126 | 1105 |  |  |  | 10.59 | -13.25 | 28.62 | 0.2123 | 1113 | 8.852 |
| slow_lws_x2 | 13.37 | -15.13 | 2.198 | 0.2126 | 1105 |  |  |  | 11.82 | -12.21 | 5.946 | 0.2123 | 1113 | 10.25 |
| slow_glo_open | 13.56 | -14.65 | 2.173 | 0.2126 | 1106 | 3.834 |  |  |  |  |  |  |  |  |
| cold_lws_x0.5 | 16.4 | -15.69 | 1.781 | 0.2177 | 618.4 |  |  |  | 11.81 | -11.51 | 27.93 | 0.217 | 647.9 | 7.301 |
| cold_lws_x2 | 16.2 | -16.35 | 1.735 | 0.2177 | 618.4 |  |  |  | 13.24 | -10.7 | 3.616 | 0.217 | 648 | 8.823 |
| cold_glo_open | 16.35 | -15.84 | 1.788 | 0.2177 | 618.5 | 2.173 |  |  |  |  |  |  |  |  |
| fast_lws_x0.5 | 19.11 | -17.19 | 1.242 | 0.2552 | 471.5 |  |  |  | 13.42 | -8.516 | 28.33 | 0.2544 | 511.3 | 6.032 |
| fast_lws_x2 | 19.02 | -17.67 | 1.583 | 0.2552 | 471.5 |  |  |  | 14.75 | -8.094 | 2.64 | 0.2544 | 511.4 | 7.173 |
| fast_glo_open | 19.09 | -17.32 | 1.573 | 0.2552 | 471.5 | 1.556 |  |  |  |  |  |  |  |  |

In the high gain every case holds every row but LW and LES doubled. With both doubled (100 pH and
20 pH) K falls under 1 at fast and at slow, on the schematic and on the extraction (-1.58 and
-0.51 with both cells extracted). The drawn
straps are estimated at 6.1 pH and 2.2 pH, far under the floors, so the floors hold every corner,
but the ground beyond the B2R pin belongs to the level above, and users must keep CB2's return
at or under 50 pH. The case stays on the pending list. GLO left open reads the high gain's figures, and
5 mV between BS and B2 moves the step by about 0.6 dB (0.13 dB a mV).

The low gain misses in three places, each outside its rows' own conditions and each on the pending
list. CFIL's return carries QS's share of the signal current in the low gain, so an inductance
there puts that current back on VDDL and through LD to the output: with 24 pH the step falls to
9.0 dB at slow (48 pH: 7.4 dB), under the row's 10 dB, while the high gain holds. The drawing's
14 pH has no inductor of its own in the benches. With LWS doubled the step at fast reads 14.5 to
14.8 dB, over 14 dB, and the low gain's NF at slow 10.2 to 10.3 dB, over 10 dB.

On the drawn clamp the process crossings' positive pulse peaks at 1.74 to 1.85 V (2.06 to 2.10 V
on the old clamp's schematic), and Q1's reverse VBE stays under 1.0 V.

The ground sweep, on the extraction (K from 1 to 60 GHz, S11 worst of 23 to 25 GHz):

| LGND (pH) | tt K, S11 (dB) | slow K, S11 (dB) | cold K, S11 (dB) | fast K, S11 (dB) | holds |
|---|---|---|---|---|---|
| 1 | 1.718, -17.59 | 2.074, -14.58 | 1.718, -15.64 | 1.522, -17.73 | yes |
| 2 | 1.639, -17.15 | 1.971, -14.41 | 1.642, -15.38 | 1.463, -18.30 | yes |
| 3 | 1.568, -16.73 | 1.878, -14.24 | 1.573, -15.11 | 1.409, -18.82 | yes |
| 4 | 1.504, -16.33 | 1.796, -14.07 | 1.511, -14.85 | 1.360, -18.33 | yes |
| 5 | 1.448, -15.96 | 1.722, -13.91 | 1.455, -14.60 | 1.317, -17.65 | yes |
| 6 | 1.398, -15.60 | 1.657, -13.75 | 1.406, -14.35 | 1.278, -17.03 | yes |
| 7 | 1.353, -15.25 | 1.598, -13.59 | 1.362, -14.10 | 1.243, -16.46 | yes |
| 8 | 1.313, -14.93 | 1.546, -13.43 | 1.322, -13.87 | 1.211, -15.94 | yes |
| 9 | 1.277, -14.62 | 1.499, -13.28 | 1.286, -13.64 | 1.183, -15.46 | yes |
| 10 | 1.245, -14.32 | 1.456, -13.13 | 1.254, -13.41 | 1.157, -15.01 | yes |
| 11 | 1.215, -14.03 | 1.418, -12.98 | 1.225, -13.19 | 1.133, -14.60 | yes |
| 12 | 1.188, -13.76 | 1.383, -12.83 | 1.198, -12.98 | 1.065, -14.21 | yes |
| 13 | 1.164, -13.50 | 1.350, -12.69 | 1.173, -12.77 | 0.994, -13.84 | no |
| 14 | 1.141, -13.25 | 1.321, -12.55 | 1.151, -12.57 | 0.926, -13.50 | no |
| 15 | 1.121, -13.01 | 1.294, -12.41 | 1.130, -12.38 | 0.860, -13.18 | no |
| 16 | 1.082, -12.78 | 1.268, -12.28 | 1.111, -12.19 | 0.795, -12.87 | no |
| 17 | 1.030, -12.55 | 1.245, -12.14 | 1.093, -12.00 | 0.733, -12.58 | no |
| 18 | 0.980, -12.34 | 1.223, -12.01 | 1.062, -11.82 | 0.672, -12.31 | no |
| 19 | 0.932, -12.13 | 1.203, -11.88 | 1.015, -11.65 | 0.612, -12.05 | no |
| 20 | 0.885, -11.93 | 1.184, -11.76 | 0.969, -11.48 | 0.555, -11.80 | no |

The largest LGND that holds K above 1 and S11 under -8 dB at every corner is 12 pH. LGND adds to LE
(15 pH), so the level above must tie the macro's VSS to the ports' ground within 12 pH.

## The model

`model/hacvar.va` is hacvar as a Verilog-A two-port, for records too long for transistors (`make
linearity`). OpenVAF compiles it (`make model`). Its linear part is the full Y matrix, converted
from the whole S matrix and vector-fitted from 19 to 29 GHz. Its nonlinearity is a cubic current
q = k3 x^3 beside Q1's collector current, where x is Q1's base-emitter voltage. Both x (per volt
at each port) and the port currents that q drives (per ampere of q) are fitted from the same AC
bench, which adds a third run with a current source beside Q1. The output carries a white noise
current sized so that the model's NF at 24 GHz is the transistors'.

The model bench (`signoff sim signoff/hacvar.toml model --corner slow`, or `make model-check
CORNER=slow`) does all of this at the corner it is given, on the same netlists as the other rows.
It fits the model, sets k3 from the transistors' intercept, then simulates the compiled model in
the same AC and two-tone benches and prints the model's figures from those runs. `s21_diff_db` is
the model's S21 at 24 GHz minus the transistors'. `iip3_dbm` is the model's input-referred
third-order intercept: two tones 400 MHz apart about 24 GHz at -30 dBm each (available power from
a 50 ohm source), the fundamental's output power extrapolated at 1 dB per dB and the third-order
product's at 3 dB per dB to where they meet, read on each side (2 f1 - f2 and 2 f2 - f1), worst
side. Read this way a pure cubic 24 dB under its intercept reads it some 0.05 dB low. The bench
also reads the transistors' intercept at -35 dBm and fails if the two readings differ by more than
1 dB, so the products it fits are third-order. `tests/test_model.py` checks the measurement on a
memoryless cubic of known intercept, and that a model with its forward transconductance 30% high
reads s21_diff_db of more than 1 dB.

The model has both gain states. Every fitted value but f0 and k3 has a low-gain twin (`lo_...`),
fitted from the same AC bench with GLO at `{vddd}`, and each state keeps its own pole states. The
gain state g blends the two: the port currents are (1 - g) times the high gain's plus g times the
low gain's, and so are the noise power, the supply current and IREF's conductance. k3 is shared,
since Q1's bias does not move with the gain. g follows a smoothstep of V(GLO) from 0.1 to 0.98 V
(the lowest vddd less 0.1 V) through a first-order lag, with its own time constant for each edge
(tau_rise while GLO rises, tau_fall while it falls). GLO itself draws only a 1 Gohm leak. The bench
checks that the blended two-port is stable on 50 ohm at every g from 0 to 1 in steps of 0.05, and
prints s21_diff_low_db, the model's S21 minus the transistors' with GLO high, beside s21_diff_db.

The lag's time constants are fitted, not taken from the transistors' settle time. A first-order
lag brings a 12 dB step within 0.5 dB in about 3.9 tau when the gain falls and 2.6 tau when it
rises. So the bench runs the gainstep bench's transient on the transistors (a -40 dBm tone at
24 GHz, GLO up at 1 ns and down at 26 ns from `{vddd}` through 1 kohm with 100 ps edges) and
reads settle_up_ns and settle_down_ns with `hacvar.settle`, from the midpoint of each GLO edge to
where the output tone's envelope stays within 0.5 dB of its final value. The compiled model then
runs the same transient. Each tau starts at the transistors' time over 3.9 or 2.6 and is scaled by
the ratio of the two times until they agree within 0.05 ns, in at most four runs. settle_diff_ns is
the worse edge's model-minus-transistors difference. Most of the transistors' settling is the delay
of GLO's input stage. The lag has no delay, so the model's tone starts to move at once and reaches
the band at the same time as the transistors'. `tests/test_model.py` checks that the compiled
lag settles as a first-order lag of each edge's time constant, that the fit finds a known time
constant again, that GLO moves the compiled model's S21 by the fitted step, and that a card with
one state's fit in both sets misses the other state's S21 by more than 1 dB.

In the run above the model met model_s21 and model_s21_low at every corner, with S21 within 0.0009
dB of the transistors' in both gains, its worst S-parameter miss from 19 to 29 GHz (s_band_miss,
linear) at most 0.0012, and its settle times within 0.03 ns of the transistors'. The model's
intercept at 24 GHz read -1.74 dBm at tt and -4.78 dBm at slow, within 0.1 dB of the transistors'.
Before the gain step the transistors read -1.31 dBm at tt and -2.86 dBm at slow; the present sizes
hold LE at 15 pH and COUT at 0.1 pF so that C2's swing stays out of Q2's saturation (notes, output
swing), and no run has separated the rest of the difference.

The records below (wideband and linearity) were made before the gain step, on the sizes of that
time, and were not repeated for this round.

Outside the fit band the model is an extrapolation. `make model-wideband` (outside CI) fits it at
tt and runs it beside the same transistors from 1 to 60 GHz; its record is
[doc/model_wideband.md](doc/model_wideband.md). In that run (a clean clone of commit abfa99f,
2026-12-23), S21 stayed within 0.04 dB of the transistors' from 10 to 40 GHz, with no
S-parameter off by more than 0.013. It missed by up to 5.5 dB below 10 GHz (worst at
1.25 GHz) and by up to 1.4 dB from 40 to 60 GHz, where S errors reached 0.10.

Across the band the model's IIP3 is within about 3 dB of the transistors' (`make linearity`, the
[linearity records](doc/linearity.md), run in a clean clone of commit abfa99f): 2.4 to 2.7 dB low
at 20 GHz, and from 0.9 dB low to 0.6 dB high at 28 GHz. Its P1dB reads from 1.3 dB low
to 3.2 dB high against the transistors', whose P1dB lies 9.0 to 11.3 dB under their IIP3 at
24 GHz (a cubic's 9.6 dB). Behind the supply line these errors are larger than with the ideal
supply of the earlier records (1.5 to 1.9 dB low at 20 GHz, P1dB 1 to 2.3 dB high). The notes keep
the forms that were tried.

## The gain controller

gain_ctrl (`rtl/gain_ctrl.sv`) holds GLO's changes to the gaps between chirps. Its ports,
parameters, rule and the sequencer's contract are in the datasheet's Gain controller section. It
is judged by three command benches, each once at tt, in the run above:

| bench | what it runs | result |
|---|---|---|
| reset (hacvar.reset, `rtl/tb/reset_tb.sv`) | Icarus: every input X, reset asserted with the clock stopped, then the clock in reset, and 254499 cycles of seeded random requests and gaps (29 short, 67 of exactly GAP_MIN, 79 idle) with 43 resets, half of them with the clock stopped; samples 1 ns after each rising edge and on a 3 ns grid | unknown 0, wrong 0, samples 678903, stopped 204, and no sample off the rule that the testbench's own model gives (project row) |
| gain_ctrl (hacvar.gainctrl) | the model fitted at tt in the same run, then one ngspice transient with the RTL in Icarus through d_cosim, glo bridged at `{vddd}` into the model's GLO through 1 kohm, and a script of 13 short chirps | failures 0, level checks 14, 1019 checks of glo, ready and late |
| flow (hacvar.flow, `flow/gain_ctrl/`) | the stock OpenROAD flow at 200 MHz with CORNERS = slow fast and NUM_CORES 2, then OpenSTA on the routed block at each corner alone with a 5% derate | setup slack 2.738 ns, hold slack 0.124 ns, no route violation, 98 cells in 1772.7 um2 |

The gainstep bench's transient takes GLO from the same RTL through the same bridge at every corner
(one request, one gap), so the step and settle rows above are the circuit working with the logic
that drives it. One Icarus engine serves one ngspice process, so the logic joins the gainstep deck
for its transient alone (notes, gainstep with the logic).

The RTL's first cut missed a chirp that started in the first three clocks after reset's
release: the last sample of chirp_gap left reset low. It now leaves reset high, so that chirp sets
late, and so does a chirp still running when reset lets go (notes, late after reset's release).

## Planted faults

Each fault is a patch that `signoff run` applies to a copy of the project. It rebuilds the copy
and runs the row the fault must fail.

| fault | configuration | what the patch does | must fail |
|---|---|---|---|
| remove_jvgs | hacvar | removes JVGS from the schematic and the layout script | esd_ns_vbe |
| cut_clamp_trigger | hacvar | takes CT, the trigger's timing capacitor, out of esd_clamp's schematic and drawing | esd_ps_vdd |
| long_b2_return | hacvar | raises LW, CB2's return, from 50 pH to 1 nH | ring_decay |
| ld_on_vdd | hacvar | wires LD from C2 to VDD instead of to VDDL | k_min |
| one_qref | hacvar | builds the mirror's reference of one QREF instead of two | power_mismatch |
| qs_collector_on_c2 | hacvar | ties QS's collectors to C2 instead of VDDL, in the schematic and the layout script | step_24g |
| gap_gate_removed | hacvar | glo follows the synchronised request at once, with no gap rule | gain_ctrl_failures |
| glo_sync_reset | hacvar | glo's register gets a synchronous reset | gain_ctrl_reset_unknown |
| jvgs_strap_open | lna_core | drops the Metal3 strap from JVGS's emitters to B1 in the layout | LVS |

In the run above all eight were caught. ld_on_vdd reads K of -32 at tt and -94 at fast on the
extraction (`signoff sim signoff/hacvar.toml sparams` in a copy of commit bbefe89 with the patch
applied, 2026-12-23), since LD's RF current then returns through VDD and the supply line. one_qref also moves
the model's figures. On a copy of commit abfa99f (the sources of the run above, with the crossings
and the README changed) with the patch applied and built by `make netlist extract model`, on
2026-12-23, `signoff sim signoff/hacvar.toml power --corner tt --samples 30` gave 18.84 mW at tt
(the tt row still holds) and 16.84 to 21.83 mW over the 30 samples, 13 of them over 19 mW, against
12.30 to 15.02 mW without the fault. `signoff sim signoff/hacvar.toml model --corner tt` on the
same copy gave the model a supply current of 11.85 mA against 8.19 mA, S21 of 17.60 dB against
16.83 dB and IIP3 of -1.66 dBm against -1.33 dBm, the figures without the fault being the run
above's. The model still followed the faulty transistors (s21_diff_db -0.0002).
`tests/test_model_fault.py` repeats the model's part in every CI run. Its case that the fault
moves the model's IIP3 by more than 0.5 dB is a listed miss: behind the supply line it moves by
some 0.3 to 0.4 dB, where with an ideal supply it moved 1.35 dB.

## Running it

With `PDK_ROOT` pointing at the folder that holds `ihp-sg13g2`:

    make          # netlists, make size, the drawn core's extraction, every bench at tt, then the table
    make test     # make size, the drawn cells, their extractions and LEF, the model, the tests, then signoff
                  # run of signoff/lna_core.toml, signoff/esd_clamp.toml and signoff/hacvar.toml

One bench at one corner while designing: `make sparams CORNER=slow` (also `noise`, `power`,
`gainstep`, `gainstep_ac`, `esd-pulse`, `ring`, and `core` for the drawn core alone; `penalty` runs at tt). Each builds the
netlists and the core's extraction first, so any of them works as the first command in a fresh
clone. These skip the 30 mismatch samples unless `SAMPLES=30` is given. `signoff sim signoff/hacvar.toml BENCH --corner tt`
does the same. `make layout extract` draws and extracts the core. `make model` compiles the
Verilog-A model and `make model-check CORNER=slow` runs the model bench. Outside CI, `make
linearity` (some 5 minutes on 3 cores) writes the model's IIP3 and P1dB across the band with the
transistors beside it at 20, 24 and 28 GHz, `make model-wideband` compares the model fitted at tt
with the transistors from 1 to 60 GHz (doc/model_wideband.md), and `make plots` redraws the
datasheet's plots.
`make logic` runs the gain controller's reset test and its bench around the model, and `make flow`
the stock OpenROAD flow on it with OpenSTA at slow and fast (`make flow-plot` draws the routed block).
`make lef` writes a LEF abstract of each drawn cell (Magic, `layout/lef.tcl`, under `build/lef/`),
which the cells' configurations check. `make esd-margin` (outside CI) sweeps the pulses' current.
`.ci/run` installs what the project uses and runs `make test` from a clean clone.

The benches and their post steps (`python3 -m hacvar.post BENCH`) share these files in the
run's folder:

| bench | deck writes | post step prints |
|---|---|---|
| sparams, core | `sp_port1.txt`, `sp_port2.txt` (port 1 driven, then port 2): frequency, Re and Im of v(rfin) and v(rfout), 1 to 60 GHz, at least 1000 points, the same grid in both; `sp_sub_port1.txt`, `sp_sub_port2.txt`: the same from 0.1 to 1 GHz, at least 100 points | s21_db, s12_db, s22_db at 24 GHz, s11_max_db over 23 to 25 GHz, k_min and b1_min over 1 to 60 GHz, k_min_sub_ghz over 0.1 to 1 GHz; writes hacvar.s2p, stability.csv and stability_sub_ghz.csv |
| noise | `noise_24g.txt` (one row at 24 GHz) and `noise_sweep.txt` (20 to 28 GHz): frequency, inoise_spectrum in V/sqrt(Hz) | nf_db at 24 GHz (source at 290 K); writes nf_sweep.csv |
| power | `power.txt`: idd_mean, vdd_v, iref_a, one `name = number` line each | power_mw |
| ring | `ring.txt`: time, v(xdut.xlna.xcore.x), v(xdut.xlna.xcore.b2), i(vkx), i(vkb), steps of at most 0.5 ps | ring_decay_ratio, ring_freq_ghz, ring_damping_per_ns, ring_kick_pp_mv; writes ring_poles.csv |
| gainstep, gainstep_ac (`python3 -m hacvar.gainstep`, `--ac`) | `gs_high_*` and `gs_low_*`: both ports' sweeps (1 to 60 GHz and 0.1 to 1 GHz) and the noise at 24 GHz in each gain state; `gs_low_op.txt`: vddd_v, vdd_v, idd_mean, iref_a, bs_b2_mv; gainstep only: `gs_tran.txt`, time, v(rfout) and the GLO driver v(eglo), steps of at most 1.5 ps | step_db, s21_high_db, s21_low_db, the low gain's s11_max_db, k_min, b1_min, k_min_sub_ghz and nf_db, nf_high_db, power_low_mw, bs_b2_mv, vddd_v; gainstep also settle_up_ns, settle_down_ns, settle_ns and step_tran_db |

Every deck writes with `wr_singlescale` and `wr_vecnames`, and its `run.log` must hold stderr
as well as stdout. Any breach prints one message on stderr, no figure, and exits 1.

## Tools it needs

- the IHP SG13G2 kit (`ihp-sg13g2` under `$PDK_ROOT`), with its xschem and Magic setup;
- xschem (netlists the leaf cells), ngspice (every bench), Magic (draws and extracts the core and the clamp, writes their LEF),
  KLayout's Python module (the npn13G2 PCells, the GDS steps and the plot) and OpenVAF (compiles
  the Verilog-A model for ngspice);
- `signoff`, the project's sign-off command: `signoff run signoff/lna_core.toml` judges the drawn
  core (DRC, LVS, LEF, extraction and its S21 at every corner), `signoff run signoff/esd_clamp.toml`
  judges the drawn clamp alone (DRC, LVS, LEF, extraction and its own locked row), and `signoff
  run signoff/hacvar.toml` judges every row of the specification and the project's own rows at
  every corner, and the planted faults. Its last line is the verdict, and only SIGNOFF PASS is
  signed off;
- Icarus Verilog (`iverilog -g2012` and vvp, the reset test and ngspice's d_cosim), yosys and
  OpenROAD with OpenSTA, and the stock OpenROAD flow at `$FLOW_HOME` with its ihp-sg13g2 platform
  (`.ci/run` sets `FLOW_HOME` to `/opt/orfs/flow` when it is unset);
- Python 3 with numpy, scipy, scikit-rf, matplotlib, klayout and pytest; make and patch.

## Folders

| folder | holds |
|---|---|
| `cells/` | leaf cells as xschem schematics and symbols, a reason beside every size |
| `layout/` | the Magic scripts that draw lna_core and esd_clamp, their PCell, GDS, extraction, LEF and plot steps |
| `spice/` | the levels above (lna, the macro, the Q = 15 inductor), the level above's supply line, nodesets, the operating-point block |
| `benches/` | ngspice decks: sparams, core, noise, power, gainstep, gainstep_ac, esd_ns, esd_ps, ring, clamp |
| `model/` | the Verilog-A model |
| `hacvar/` | Python: sizing (`make size`), S-parameter and NF extraction, the benches' post steps, the penalty and model benches, the two-tone measurement and the vector fit, crossings, linearity, plots |
| `rtl/` | gain_ctrl in SystemVerilog, and its reset test (`rtl/tb/`) |
| `flow/` | gain_ctrl's design folder for the stock OpenROAD flow: its settings, SDC and OpenSTA script |
| `signoff/` | the sign-off configurations (hacvar, lna_core, esd_clamp), the equal copies of the locked limits, the pending list |
| `tests/` | pytest tests; `cases/` the inputs the project wrote, `faults/` the planted faults |
| `notes/` | each design failure met: cause and fix |
| `doc/` | the datasheet, its plots, the linearity records and the design review's cases |

## Design review

The plan's review found R1 to R13, its second round D1 to D5, its third round (the real supply
and the gain step) S1 to S6, and its fourth (the gain controller) G1 to G6. Each changed the plan.

| finding | covered by | status |
|---|---|---|
| R1 ESD rows unjudgeable in unpowered decks | esd_ns and esd_ps run unpowered at all four corners under `signoff run` | done: judged at every corner in the run above |
| R2 stale or mismatched ESD-free reference | the esd_penalty command bench re-sizes the reference inside each run | stale: done, on the schematics (D3); mismatched: open, the printed penalty is a lower bound (pending) |
| R3 power sign, IREF counted twice, ramped start | power bench; pytest on resistor loads checks sign and value | done |
| R4 rail rises before the clamp wakes | CDD in esd_clamp; esd_ps prints the clamp gate at the rail peak; the rail held at 2 A (project row esd_ps_vdd_2a) on the drawn clamp; fault cut_clamp_trigger, in the schematic and the drawing, fails esd_ps_vdd | done |
| R5 JVGS's reverse stress at the PS pulse's fall | project row esd_ps_vbe at every corner; fault remove_jvgs fails esd_ns_vbe | done |
| R6 JVGS sized for matching only | `make size` takes the least JVGS from a reduced NS pulse at cold, against CIN's upper bound | done |
| R7 JVT and JVB loading the match | `make size` holds them as a fixed shunt at RFIN before the match | done |
| R8 noise budget set at tt | `make size` holds targets at slow too; the noise bench at every corner | done |
| R9 HBTs outside the model's valid range | every powered bench prints Q1's and Q2's VBE, VCE and current per emitter (table above) | done: inside at every corner |
| R10 CB2's return inductance hides instability | LW at the lna level, never under 50 pH; RSH; CB2 at 0.17 pF, which holds K with LWS from half to twice its value; K at every corner on the extraction; ring bench | done at LW 50 pH; LW doubled misses (Crossings, pending) |
| R11 silent transient operating point | nodesets and rshunt in every powered bench deck; the post step rejects a transient fallback (pytest); the sizing deck has rshunt without nodesets (notes) | done |
| R12 mirror mismatch | QREF two instances, Q1 four; the three mismatch rows, 30 samples | done |
| R13 figures printed more than once | each bench prints each figure once; sweeps go to files | done |
| D1 no room at slow for the drawing | LES at the lna level; corners closed with the K fix, S21 at slow at least 13 dB on the schematic's wire loads; wire loads at 0.5 and 1.5 times, LW and LES doubled (Crossings) | done, but for LW and LES doubled (pending) |
| D2 input-to-output coupling pulls K under 1 near 1 GHz | coupling capacitors in the wire loads; ROUT; 8 um separation in the drawing, which the script checks; K from 1 GHz at every corner on the extraction | done |
| D3 the penalty bench cannot run on the extraction | the bench reads the schematics whatever level the rows get, says so, and stops on a missing device; `tests/test_penalty.py` feeds it a netlist without CIN | done |
| D4 a model that misses or cannot fail | the model bench fits the whole Y matrix and simulates the compiled model; `tests/test_model.py` shows a gm 30% high reading a failing s21_diff_db; fault one_qref moves the model's figures (`tests/test_model_fault.py`) | done: model_s21 met at every corner in the run above |
| D5 remove_jvgs not caught once drawn | the fault patches the schematic and the layout script and builds with `make netlist extract`; the layout fault jvgs_strap_open fails LVS in `signoff/lna_core.toml` | done: both caught in the run above |

| S1 the macro needs an ideal supply: LD's current on VDD reaches RFIN through JVT | LD and RSH on VDDL behind RFIL and CFIL; every powered bench through supply_line (1 nH, 0.2 ohm); fault ld_on_vdd fails k_min; make crossings (LSUP, LGND, CFIL's return) | done: every row met at every corner through the supply line in the run above |
| S2 K under 1 below 1 GHz, where k_min cannot see it | project row k_min_sub_ghz (K from 0.1 to 1 GHz) at every corner; `make size` picks RFIL and CFIL for it with LSUP of 0.1, 1 and 3 nH; LSUP crossings | done |
| S3 QS, off, costs the high gain S21 at slow and K at fast | CBS (0.6 pF) through its own pin BSR and LWS; QS shares the cascode area with Q2; `make size` with QS in place and the drawing's wire loads; sparams and noise at every corner on the extraction with QS drawn; crossings with LWS at half and twice its value | done: every row of the specification met in the high gain in the run above |
| S4 the step falls short of the area ratio and moves with the offset between BS and B2 | QS 2.5 times Q2, chosen by simulation at every corner; BS fed as a replica of B2's feed (MPSW and RBS); rows step_24g at every corner and step_mismatch over 30 samples; a crossing with 5 mV between BS and B2; fault qs_collector_on_c2 | done |
| S5 the low gain's NF | project row low_gain_nf_24g (at most 10 dB) at every corner | done |
| S6 a deck's own vddd would hold every corner at one value | vddd stands in the locked corners, copied into `signoff/`; no deck sets it; the gainstep post step prints vddd_v and fails when it differs from the corner's | done |
| G1 an idle sequencer takes no request | GAP_MAX in gain_ctrl: a change is taken at once in a gap longer than GAP_MAX; the gap counter leaves reset saturated; the gain_ctrl bench's idle gap with a request after the window; the reset test's random idle gaps | done |
| G2 the model's lag settles 2.6 to 3.9 times slower than the transistors | a time constant for each edge, fitted so that the model's settle_ns matches the transistors'; project row model_settle (within 5 ns) at every corner; the gain_ctrl bench's level checks | done |
| G3 the reset test cannot see a reset with the clock stopped | the reset test samples on a 3 ns grid as well as on clock edges and prints stopped; fault glo_sync_reset fails gain_ctrl_reset_unknown | done |
| G4 checks that pass with no level check | level_checks a locked figure of its own (at least 12, the bench makes 14); the levels read from the written waveform, a missing window or a short transient failing (`tests/test_gainctrl.py`) | done |
| G5 the scripted reset against the edge check | the reset lands in a low-gain chirp; glo's fall within 1 ns of rst_n's is exempt and required; the chirp's level judged before and after | done |
| G6 four flows at once overwriting one another | the locked rows at tt only; the flow bench's WORK_HOME in its own run folder, NUM_CORES 2, both Liberty corners timed in one run | done |

The cases of the second review as the project ran them, and the third round's table, are in
`doc/design_review.rst`.

## Open items

`signoff/pending` lists what is not met or not built yet, each with its best figure and reason, and
CI prints it. No row of the specification is on it: the gain controller's nine are met. The LW and
LES doubled crossing misses K, and two crossings of the low gain miss its step or NF (CFIL's return
at 24 pH, LWS doubled). The clamp's power-up gate margin, a listed miss before, holds on the resized
clamp's schematic and on its extraction. The case that one_qref moves the model's intercept by more
than 0.5 dB, listed as a miss before the gain step, now passes. The penalty bench's printed figure
is a lower bound of the network's cost (Results). The model's IIP3 away from 24 GHz and its P1dB
carry the errors given in The model, from records made before the gain step.
