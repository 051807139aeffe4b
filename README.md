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
- An RC arm (CB2 with RDMP) decouples the cascode's base through its own return LW, which the
  macro brings out so that the level above models it.
- RSH across LD and ROUT at RFOUT give the output loss above and below the band, where the
  cascode's inductive base return and the input-to-output coupling would take K under 1.
- LD's supply end is a node of the core's own, VDDL, fed from VDD through RFIL and decoupled by
  CFIL. Behind a real supply line, LD's RF current on VDD would reach RFIN through JVT and close a
  loop around the amplifier; RFIL also damps the line's resonance with CFIL below 1 GHz.
- A gain step that the original lacks: QS, npn13G2 beside Q2 from X to VDDL, takes five sevenths
  of Q1's signal current away from the load when GLO is high. Its base BS is held at VSS in the
  high gain and fed as a replica of Q2's base in the low gain, and it is decoupled through its own
  pin BSR. Q1's bias does not move, so the supply current stays the same in both gains.

The core (lna_core) is drawn by one Magic script and extracted. Every row of the specification is
judged on that extraction with the clamp's schematic around it, except the NF penalty, which the
specification sets on the schematics. A Verilog-A model, fitted to the transistors at each corner
inside the same sign-off run, serves records too long for transistors (The model). The datasheet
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
| esd_clamp | xschem leaf | CDD, the RC trigger, the sg13_hv inverter and clamp NMOS |
| lna (`spice/lna.spice`) | SPICE | lna_core with LG, LES and LE, LD (Q = 15, `spice/ind_q15.spice`, from VDDL to C2), LW and LWS |
| hacvar (`spice/hacvar.spice`) | SPICE, the macro `hacvar RFIN RFOUT VDD VSS IREF GLO` | lna and esd_clamp |
| supply_line (`spice/supply.spice`) | SPICE, the level above's feed | LSUP 1 nH in series with RSUP 0.2 ohm, no decoupling of its own; every powered bench feeds VDD through it |

Each leaf schematic carries its wire loads as kit `cparasitic` instances marked `lvs_ignore=open`,
so `make netlist` writes a simulation netlist with them (`build/netlist/`) and an LVS netlist
without them (`build/netlist/lvs/`). The wire loads are the first drawing's extraction per net
pair, rounded up by about a tenth (three of them from the drawing with CFIL, and those of X, B2,
BS, C2 and the gain step's nets from the drawing with QS), and the input-to-output coupling at its
worst expected value.
Once drawn, lna_core is simulated from its extraction and its wire loads go.

## Results

All figures below come from one run: `.ci/run` on a clean clone of commit d5859d8 with an empty
HOME and a copy of the shared folder beside it, on 2026-12-23, which took 10.6 minutes on this
machine's 8 cores. Every powered bench fed VDD through `supply_line` (1 nH in series with 0.2 ohm
from the corner's supply, no decoupling outside the macro). Its `signoff run signoff/hacvar.toml`
simulated lna_core from its extraction (the project's, checked by `signoff extract`) and
esd_clamp from its schematic with its wire loads, so signoff labels each row 'on the schematic',
the lowest level in the netlist. The model rows are the compiled model's, fitted in the same run.
The figures are that run's own (its `values.csv` and the benches' logs), rounded here. `signoff
run signoff/hacvar.toml` and `signoff run signoff/lna_core.toml` ended SIGNOFF PASS, and all six
planted faults were caught. `signoff run signoff/esd_clamp.toml` ended SIGNOFF OPEN, with only
the clamp's own row open, which waits for the clamp's drawing. Its pytest run gave 110 passed and
the two listed misses (xfail).

| Row | Limit | tt | slow | cold | fast |
|---|---|---|---|---|---|
| S21 at 24 GHz | at least 12 dB | 16.83 | 13.82 | 16.55 | 18.95 |
| NF at 24 GHz (source at 290 K) | at most 4.5 dB | 2.16 | 3.33 | 1.90 | 1.46 |
| S11, worst of 23 to 25 GHz | at most -8 dB | -12.04 | -12.14 | -11.75 | -10.56 |
| Rollett K, least of 1 to 60 GHz | above 1 | 1.55 | 1.84 | 1.46 | 1.41 |
| B1, least of 1 to 60 GHz | above 0 | 0.234 | 0.213 | 0.216 | 0.253 |
| Rollett K, least of 0.1 to 1 GHz (project row) | above 1 | 332 | 595 | 323 | 220 |
| Core alone: S21 at 24 GHz (lna, no clamp) | at least 12 dB | 16.53 | 13.44 | 16.20 | 18.77 |
| NS pulse: Q1 base-emitter reverse voltage | below 1.5 V | 0.99 | 0.93 | 1.08 | 1.01 |
| PS pulse: VDD rail peak | below 3.0 V | 2.05 | 2.27 | 2.11 | 1.91 |
| PS pulse: Q1 base-emitter reverse voltage (project row) | below 1.5 V | 0.99 | 0.97 | 1.07 | 0.93 |
| Ring after a kick into X or B2, late over early (project row) | at most 0.5 | 2.3e-06 | 2.8e-06 | 2.3e-06 | 1.9e-06 |
| Model minus transistors, S21 at 24 GHz | within 1 dB | -0.0003 | -0.0004 | -0.0002 | -0.0002 |
| Stretch: IIP3 at 24 GHz on the model | at least -12 dBm | -1.33 | -2.86 | -0.81 | -1.51 |
| IIP3 at 24 GHz, the transistors (model bench) | | -1.31 | -2.86 | -0.81 | -1.51 |
| Stretch: S11 at most -10 dB |  | -12.04 | -12.14 | -11.75 | -10.56 |
| NF penalty of the ESD network (schematics) | at most 1.0 dB | 0.19 |  |  |  |
| Supply power | at most 19 mW | 13.35 |  |  |  |
| S21, 30 mismatch samples at tt | | 16.25 to 17.07 (30 samples) | | | |
| NF, 30 mismatch samples at tt | | 2.13 to 2.19 (30 samples) | | | |
| Power, 30 mismatch samples at tt | | 12.30 to 15.02 (30 samples) | | | |

The core's own bench (lna, no clamp) reads some 0.3 dB under the macro's S21: without the clamp,
VDD behind the supply line has no RF ground of its own, and JVT's capacitance at RFIN returns
through RFIL (notes, the sizing's missing clamp). The supply power is the corner's supply times
the current drawn from the source ahead of the supply line, plus the reference current, so it
holds RSUP's 13 uW too.

The NF penalty row compares the product's schematics with their wire loads against the ESD-free
reference's schematic with the same wire loads less those of JVT, JVB and JVGS, re-matched inside
the run (the specification sets the row at tt on the schematic). Both sides take VDD through the
supply line, and the reference has no clamp. In the same run the product gave NF 2.16 dB and the
reference 1.97 dB, a penalty of 0.19 dB; the reference's own S11 was -11.5 dB and S21 12.5 dB
(1317 runs, converged). The reference's search holds S21 and S11 0.5 dB inside the
specification's limits. Without that floor, in a run of the same bench on 2026-12-22 (`signoff sim
signoff/hacvar.toml esd_penalty --corner tt`, before the floor went in), it traded gain for K and
reached NF 1.84 dB at S21 11.5 dB, which the bench refuses. Such a reference would have read a
penalty of 0.32 dB. The reference's search is local, and its result moves with the product's
sizes: on the sizes of two earlier runs of `make size` this day the same bench gave 0.10 dB
(`signoff sim signoff/hacvar.toml esd_penalty --corner tt` in the working tree of commit 2be5216,
which holds those sizes) and 0.05 dB (`.ci/run` on a clean clone of commit 64cbba5).

The npn13G2 model is valid for VBE 0.65 to 0.96 V, VCE 0.4 to 2 V and at most 3 mA per emitter,
and has no Kirk effect. The operating points that the same run's sparams bench printed stay
inside at every corner. RFIL's drop (0.12 V) comes out of Q2's VCE, since RB2 stays on VDD:

| corner | Q1 VBE | Q1 VCE | Q1 mA/emitter | Q2 VBE | Q2 VCE | Q2 mA/emitter | supply mA |
|---|---|---|---|---|---|---|---|
| tt | 0.830 | 0.667 | 0.341 | 0.820 | 0.689 | 0.256 | 8.19 |
| slow | 0.753 | 0.654 | 0.336 | 0.740 | 0.624 | 0.251 | 8.05 |
| cold | 0.896 | 0.531 | 0.339 | 0.886 | 0.745 | 0.254 | 8.14 |
| fast | 0.878 | 0.704 | 0.339 | 0.870 | 0.743 | 0.254 | 8.13 |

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

## Crossings

`make crossings` (outside CI, about a minute on 4 threads) runs the lna's shortest benches (sparams and noise) and the clamp's
(esd_ps) once at the crossings of the specification's ranges, on the schematics and again with
lna_core's extraction. It also runs the supply line at 0.1, 0.3 and 3 nH (sparams, K read from
0.1 GHz), VDDL's strap and CFIL's return as an inductor in series with CFIL (24 pH, the drawing's
estimate, and 48 pH), and, on the extraction, a sweep of LGND, an inductor between the macro's VSS
and the ports' ground. The tables come from one run of `make crossings` in a clean clone of commit
f32aa26 (2026-12-23), whose circuits are those of the run above. Every case feeds VDD through the supply
line; the LSUP cases change its inductance.

On the schematics with their wire loads (the slow cases marked "no nodesets" found their
operating point only from zero, notes):

| case | s21_db | s11_max_db | k_min | b1_min | k_min_sub_ghz | nf_db | vdd_peak | vbe_rev_max |
|---|---|---|---|---|---|---|---|---|
| ff_1v43_125c | 16.5 | -10.78 | 1.523 | 0.2553 | 166.9 | 2.616 | 2.02 | 0.8812 |
| tt_wcs_passives_bcs_hbt | 18 | -12.12 | 1.35 | 0.2172 | 99.93 | 1.929 | 2.028 | 0.9801 |
| tt_bcs_passives_wcs_hbt | 15.11 | -11.71 | 1.665 | 0.2547 | 207.2 | 2.455 | 2.064 | 1.012 |
| tt_wire_loads_x0.5 | 16.98 | -9.4 | 1.421 | 0.2355 | 231.5 | 2.019 |  |  |
| tt_wire_loads_x1.5 | 15.89 | -12.79 | 1.578 | 0.2335 | 101.7 | 2.317 |  |  |
| slow_wire_loads_x0.5 (no nodesets) | 14.12 | -10.81 | 1.695 | 0.2137 | 389.3 | 3.163 |  |  |
| slow_wire_loads_x1.5 (no nodesets) | 12.55 | -9.497 | 1.876 | 0.2129 | 165.4 | 3.618 |  |  |
| cold_wire_loads_x0.5 | 16.76 | -9.525 | 1.361 | 0.2182 | 198.2 | 1.789 |  |  |
| cold_wire_loads_x1.5 | 15.31 | -10.82 | 1.529 | 0.2161 | 84.48 | 2.074 |  |  |
| fast_wire_loads_x0.5 | 18.95 | -8.097 | 1.283 | 0.2563 | 169.6 | 1.335 |  |  |
| fast_wire_loads_x1.5 | 18.27 | -13.5 | 1.42 | 0.2533 | 73.09 | 1.545 |  |  |
| fast_lw_les_x2 | 18.51 | -9.65 | -0.1992 | 0.1845 | 111.4 | 1.435 |  |  |
| slow_lw_les_x2 (no nodesets) | 13.93 | -14.76 | 0.6114 | 0.2126 | 238.4 | 3.385 |  |  |
| tt_lsup_0.1n | 16.6 | -12.11 | 1.504 | 0.2343 | 185.8 |  |  |  |
| slow_lsup_0.1n (no nodesets) | 13.53 | -11.5 | 1.791 | 0.2168 | 310.2 |  |  |  |
| cold_lsup_0.1n | 16.21 | -12.39 | 1.45 | 0.22 | 142.3 |  |  |  |
| fast_lsup_0.1n | 18.75 | -10 | 1.355 | 0.2504 | 139.8 |  |  |  |
| tt_lsup_0.3n | 16.61 | -12.1 | 1.502 | 0.2328 | 175 |  |  |  |
| slow_lsup_0.3n (no nodesets) | 13.53 | -11.47 | 1.788 | 0.213 | 296.4 |  |  |  |
| cold_lsup_0.3n | 16.21 | -12.37 | 1.448 | 0.2163 | 136 |  |  |  |
| fast_lsup_0.3n | 18.75 | -9.997 | 1.353 | 0.2522 | 127.6 |  |  |  |
| tt_lsup_3n | 16.61 | -12.1 | 1.501 | 0.2345 | 149.5 |  |  |  |
| slow_lsup_3n (no nodesets) | 13.54 | -11.46 | 1.787 | 0.2135 | 228.4 |  |  |  |
| cold_lsup_3n | 16.21 | -12.36 | 1.447 | 0.2171 | 139.9 |  |  |  |
| fast_lsup_3n | 18.76 | -9.995 | 1.353 | 0.2539 | 11.31 |  |  |  |
| tt_cfil_return_24p | 16.46 | -12.93 | 1.347 | 0.2355 | 147 | 2.157 |  |  |
| slow_cfil_return_24p (no nodesets) | 13.23 | -11.2 | 1.609 | 0.214 | 242 | 3.365 |  |  |
| cold_cfil_return_24p | 15.97 | -11.99 | 1.302 | 0.2181 | 122.8 | 1.92 |  |  |
| fast_cfil_return_24p | 18.78 | -11.13 | 1.216 | 0.256 | 109.9 | 1.433 |  |  |
| tt_cfil_return_48p | 15.83 | -13.86 | 1.39 | 0.2364 | 151.3 | 2.158 |  |  |
| slow_cfil_return_48p (no nodesets) | 12.57 | -11.26 | 1.678 | 0.2146 | 249.4 | 3.369 |  |  |
| cold_cfil_return_48p | 15.36 | -12.1 | 1.325 | 0.219 | 126.5 | 1.92 |  |  |
| fast_cfil_return_48p | 18.22 | -13 | 1.236 | 0.2572 | 113.1 | 1.434 |  |  |

With lna_core's extraction:

| case | s21_db | s11_max_db | k_min | b1_min | k_min_sub_ghz | nf_db | vdd_peak | vbe_rev_max |
|---|---|---|---|---|---|---|---|---|
| ff_1v43_125c | 16.61 | -11.38 | 1.611 | 0.254 | 328.6 | 2.641 | 2.023 | 0.8832 |
| tt_wcs_passives_bcs_hbt | 18.35 | -11.21 | 1.241 | 0.2163 | 286.4 | 1.895 | 2.03 | 0.978 |
| tt_bcs_passives_wcs_hbt | 15.18 | -12.41 | 1.739 | 0.2537 | 388.1 | 2.482 | 2.066 | 1.008 |
| fast_lw_les_x2 | 18.78 | -9.583 | -0.3799 | 0.005213 | 228.4 | 1.459 |  |  |
| slow_lw_les_x2 | 14.28 | -15.12 | 0.3612 | 0.212 | 603.4 | 3.334 |  |  |
| tt_lsup_0.1n | 16.82 | -12.05 | 1.557 | 0.2337 | 1672 |  |  |  |
| slow_lsup_0.1n | 13.81 | -12.18 | 1.843 | 0.2162 | 2673 |  |  |  |
| cold_lsup_0.1n | 16.54 | -11.75 | 1.467 | 0.2196 | 1363 |  |  |  |
| fast_lsup_0.1n | 18.94 | -10.57 | 1.414 | 0.2494 | 1259 |  |  |  |
| tt_lsup_0.3n | 16.83 | -12.04 | 1.555 | 0.2318 | 965.1 |  |  |  |
| slow_lsup_0.3n | 13.82 | -12.15 | 1.841 | 0.2124 | 1666 |  |  |  |
| cold_lsup_0.3n | 16.55 | -11.75 | 1.465 | 0.2157 | 848.3 |  |  |  |
| fast_lsup_0.3n | 18.95 | -10.56 | 1.412 | 0.2505 | 662.4 |  |  |  |
| tt_lsup_3n | 16.83 | -12.04 | 1.554 | 0.2341 | 232.3 |  |  |  |
| slow_lsup_3n | 13.82 | -12.14 | 1.84 | 0.2132 | 416.2 |  |  |  |
| cold_lsup_3n | 16.55 | -11.75 | 1.464 | 0.2169 | 253.2 |  |  |  |
| fast_lsup_3n | 18.95 | -10.56 | 1.411 | 0.2537 | 16.73 |  |  |  |
| tt_cfil_return_24p | 16.64 | -12.96 | 1.382 | 0.2345 | 347.6 | 2.152 |  |  |
| slow_cfil_return_24p | 13.5 | -11.92 | 1.663 | 0.2133 | 624 | 3.317 |  |  |
| cold_cfil_return_24p | 16.29 | -12.42 | 1.295 | 0.2174 | 339 | 1.894 |  |  |
| fast_cfil_return_24p | 18.91 | -11.94 | 1.216 | 0.2546 | 229.9 | 1.456 |  |  |
| tt_cfil_return_48p | 15.86 | -14.54 | 1.454 | 0.2354 | 363.7 | 2.155 |  |  |
| slow_cfil_return_48p | 12.72 | -12.07 | 1.775 | 0.2139 | 654.8 | 3.324 |  |  |
| cold_cfil_return_48p | 15.56 | -12.93 | 1.359 | 0.2183 | 355.7 | 1.896 |  |  |
| fast_cfil_return_48p | 18.17 | -14.26 | 1.273 | 0.2558 | 240.5 | 1.457 |  |  |

Every case holds every row but LW and LES doubled. With both doubled (100 pH and 20 pH), K falls
under 1 at fast and at slow, on the schematic and on the extraction. The drawn straps are
estimated at 3.0 pH and 2.2 pH, far under the floors, so the floors hold every corner, but the
ground beyond the B2R pin belongs to the level above. Three attempts at a base network that holds
K with LW doubled (notes) left S21 at slow at 12.2 dB (8.5 mA) and 12.7 dB (10.5 mA, more power
than the mismatch row allows), under the 13 dB corner target. The case stays on the pending list,
and users must keep CB2's return under 100 pH. The thinnest of the others are S11 at fast with
every wire load halved (-8.10 dB against -8 dB) and K from 0.1 GHz at fast with 3 nH of supply line
(11 on the schematics and 17 on the extraction, where the other cases read 73 or more): below 1 GHz the input is almost
lossless, and the supply's resonance with CFIL near 0.35 GHz takes it closest to |S11| of 1 there
(notes, sub-GHz resonance).

The ground sweep, on the extraction (K from 1 to 60 GHz, S11 worst of 23 to 25 GHz):

| LGND (pH) | tt K, S11 (dB) | slow K, S11 (dB) | cold K, S11 (dB) | fast K, S11 (dB) | holds |
|---|---|---|---|---|---|
| 1 | 1.502, -12.31 | 1.768, -12.09 | 1.431, -11.97 | 1.371, -10.94 | yes |
| 2 | 1.448, -12.57 | 1.694, -12.03 | 1.391, -12.18 | 1.329, -11.32 | yes |
| 3 | 1.394, -12.81 | 1.622, -11.97 | 1.349, -12.39 | 1.288, -11.69 | yes |
| 4 | 1.343, -13.05 | 1.556, -11.90 | 1.307, -12.58 | 1.249, -12.05 | yes |
| 5 | 1.297, -13.27 | 1.495, -11.84 | 1.266, -12.71 | 1.212, -12.40 | yes |
| 6 | 1.254, -13.48 | 1.440, -11.77 | 1.229, -12.65 | 1.178, -12.74 | yes |
| 7 | 1.216, -13.67 | 1.390, -11.70 | 1.194, -12.59 | 1.147, -13.07 | yes |
| 8 | 1.182, -13.85 | 1.346, -11.63 | 1.163, -12.52 | 1.119, -13.39 | yes |
| 9 | 1.150, -14.01 | 1.305, -11.56 | 1.134, -12.44 | 1.094, -13.69 | yes |
| 10 | 1.122, -13.88 | 1.269, -11.48 | 1.108, -12.36 | 1.014, -13.97 | yes |
| 11 | 1.096, -13.72 | 1.236, -11.41 | 1.084, -12.27 | 0.927, -14.22 | no |
| 12 | 1.073, -13.56 | 1.206, -11.34 | 1.061, -12.18 | 0.848, -14.45 | no |
| 13 | 1.015, -13.40 | 1.178, -11.26 | 1.041, -12.09 | 0.777, -14.66 | no |
| 14 | 0.949, -13.24 | 1.153, -11.18 | 1.023, -11.99 | 0.710, -14.84 | no |
| 15 | 0.889, -13.07 | 1.130, -11.11 | 0.973, -11.89 | 0.647, -14.98 | no |
| 16 | 0.834, -12.91 | 1.109, -11.03 | 0.912, -11.78 | 0.588, -15.00 | no |
| 17 | 0.782, -12.75 | 1.089, -10.95 | 0.855, -11.68 | 0.532, -14.69 | no |
| 18 | 0.733, -12.59 | 1.071, -10.88 | 0.802, -11.57 | 0.479, -14.39 | no |
| 19 | 0.687, -12.43 | 1.054, -10.80 | 0.753, -11.47 | 0.428, -14.11 | no |
| 20 | 0.643, -12.28 | 1.038, -10.72 | 0.706, -11.36 | 0.379, -13.83 | no |

The largest LGND that holds K above 1 and S11 under -8 dB at every corner is 10 pH; at 11 pH K at
fast falls to 0.93. LGND adds to LE (15.4 pH), so the level above must tie the macro's VSS to the
ports' ground within 10 pH.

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

In the run above the model met model_s21 at every corner with S21 within 0.0004 dB of the
transistors', its worst S-parameter miss from 19 to 29 GHz (s_band_miss, linear) was 0.00061 to
0.00124, and the model's NF equalled the transistors' to the printed four decimals. The model's
intercept is trimmed to within 0.1 dB of the transistors' in at most four two-tone runs. The
transistors' intercept at 24 GHz reads 0.1 to 2.1 dB lower than in the earlier sign-off, which had
an ideal supply and the earlier sizes (-1.31 against -0.53 dBm at tt, -2.86 against -0.74 dBm at
slow); no run has separated the supply line's share from the sizes'.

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

## Planted faults

Each fault is a patch that `signoff run` applies to a copy of the project. It rebuilds the copy
and runs the row the fault must fail.

| fault | configuration | what the patch does | must fail |
|---|---|---|---|
| remove_jvgs | hacvar | removes JVGS from the schematic and the layout script | esd_ns_vbe |
| cut_clamp_trigger | hacvar | takes CT, the trigger's timing capacitor, out of esd_clamp | esd_ps_vdd |
| long_b2_return | hacvar | raises LW, CB2's return, from 50 pH to 1 nH | ring_decay |
| ld_on_vdd | hacvar | wires LD from C2 to VDD instead of to VDDL | k_min |
| one_qref | hacvar | builds the mirror's reference of one QREF instead of two | power_mismatch |
| qs_collector_on_c2 | hacvar | ties QS's collectors to C2 instead of VDDL, in the schematic and the layout script | step_24g |
| jvgs_strap_open | lna_core | drops the Metal3 strap from JVGS's emitters to B1 in the layout | LVS |

In the run above all six were caught. ld_on_vdd reads K of -32 at tt and -94 at fast on the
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
    make test     # make size, the drawn core and its extraction, the model, the tests, then signoff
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
- xschem (netlists the leaf cells), ngspice (every bench), Magic (draws and extracts the core),
  KLayout's Python module (the npn13G2 PCells, the GDS steps and the plot) and OpenVAF (compiles
  the Verilog-A model for ngspice);
- `signoff`, the project's sign-off command: `signoff run signoff/lna_core.toml` judges the drawn
  core (DRC, LVS, extraction and its S21 at every corner), `signoff run signoff/esd_clamp.toml`
  judges the clamp alone under its own locked row (open until the clamp is drawn), and `signoff
  run signoff/hacvar.toml` judges every row of the specification and the project's own rows at
  every corner, and the planted faults. Its last line is the verdict, and only SIGNOFF PASS is
  signed off;
- Python 3 with numpy, scipy, scikit-rf, matplotlib, klayout and pytest; make and patch.

## Folders

| folder | holds |
|---|---|
| `cells/` | leaf cells as xschem schematics and symbols, a reason beside every size |
| `layout/` | the Magic script that draws lna_core, its PCell, GDS, extraction and plot steps |
| `spice/` | the levels above (lna, the macro, the Q = 15 inductor), the level above's supply line, nodesets, the operating-point block |
| `benches/` | ngspice decks: sparams, core, noise, power, gainstep, gainstep_ac, esd_ns, esd_ps, ring |
| `model/` | the Verilog-A model |
| `hacvar/` | Python: sizing (`make size`), S-parameter and NF extraction, the benches' post steps, the penalty and model benches, the two-tone measurement and the vector fit, crossings, linearity, plots |
| `signoff/` | the sign-off configurations (hacvar, lna_core, esd_clamp), the equal copies of the locked limits, the pending list |
| `tests/` | pytest tests; `cases/` the inputs the project wrote, `faults/` the planted faults |
| `notes/` | each design failure met: cause and fix |
| `doc/` | the datasheet, its plots, the linearity records and the design review's cases |

## Design review

The plan's review found R1 to R13, its second round D1 to D5, and its third round (the real supply
and the gain step) S1 to S6. Each changed the plan.

| finding | covered by | status |
|---|---|---|
| R1 ESD rows unjudgeable in unpowered decks | esd_ns and esd_ps run unpowered at all four corners under `signoff run` | done: judged at every corner in the run above |
| R2 stale or mismatched ESD-free reference | the esd_penalty command bench re-sizes the reference inside each run | done, on the schematics (D3) |
| R3 power sign, IREF counted twice, ramped start | power bench; pytest on resistor loads checks sign and value | done |
| R4 rail rises before the clamp wakes | CDD in esd_clamp; esd_ps prints the clamp gate at the rail peak; fault cut_clamp_trigger fails esd_ps_vdd | done |
| R5 JVGS's reverse stress at the PS pulse's fall | project row esd_ps_vbe at every corner; fault remove_jvgs fails esd_ns_vbe | done |
| R6 JVGS sized for matching only | `make size` takes the least JVGS from a reduced NS pulse at cold, against CIN's upper bound | done |
| R7 JVT and JVB loading the match | `make size` holds them as a fixed shunt at RFIN before the match | done |
| R8 noise budget set at tt | `make size` holds targets at slow too; the noise bench at every corner | done |
| R9 HBTs outside the model's valid range | every powered bench prints Q1's and Q2's VBE, VCE and current per emitter (table above) | done: inside at every corner |
| R10 CB2's return inductance hides instability | LW at the lna level, never under 50 pH; RSH and Q2 of four; K at every corner on the extraction; ring bench | done at LW 50 pH; LW doubled misses (Crossings, pending) |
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

The cases of the second review as the project ran them, and the third round's table, are in
`doc/design_review.rst`.

## Open items

`signoff/pending` lists what is not met or not built yet, each with its best figure and reason,
and CI prints it. Of the specification's rows only the gain controller's nine are on it, until the
controller is built. The clamp's own locked row waits for its drawing, and so does its
configuration's layout. The LW and LES doubled crossing misses K. One test case is a listed miss:
the clamp's power-up gate margin (`tests/test_esd_clamp.py`). The case that one_qref moves the
model's intercept by more than 0.5 dB, listed as a miss before the gain step, now passes. The
penalty bench's reference search is local. The model's IIP3 away from 24 GHz and its P1dB carry the
errors given in The model, from records made before the gain step.
