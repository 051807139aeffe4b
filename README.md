# hacvar

hacvar is a 24 GHz low-noise amplifier hard macro for a short-range automotive radar receiver on
IHP SG13G2. It is an npn13G2 cascode with inductive emitter degeneration. A diode-connected
npn13G2 junction (JVGS) across the input transistor Q1 sets, with the input capacitor, the
simultaneous noise and input match at the power budget, and it carries the charged-device
discharge current when RFIN is driven below ground. The input also has dual-diode protection and
the supply an RC-triggered clamp. Pins: `RFIN`, `RFOUT` (50 ohm, DC-blocked), `VDD` (1.43 to
1.58 V), `VSS`, `IREF` (takes a 0.65 mA reference current).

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

This is a first cut, simulated on schematics. The core is not drawn yet and the Verilog-A
model is not built; see "Open items" below.

## Block diagram

```
 RF path
                                        X
 RFIN ──┬── LG ── G ──┤├── B1 ──┬── Q1 ─────── Q2 ── C2 ──┤├── RFOUT
        │   Q15       CIN       │   │ E1       │ B2   │    COUT
   JVT to VDD                 JVGS  │       RDMP      LD Q15
   JVB from VSS        cathode B1,  LE Q15   │ B2D  to VDD
                        anode E1    │        CB2
                                   VSS       │
                                            B2R ── LW ── VSS

 Bias and supply
 IREF ── RREF ── A: QREF (2 instances), diode-connected npn13G2; IREF ── RBAL rppd ── B1
 VDD ── RB2 rppd ── B2
 VDD ── esd_clamp ── VSS   CDD rail capacitor, rppd-capacitor trigger,
                           sg13_hv inverter, sg13_hv NMOS
```

Leaf cells (xschem, `cells/`): `lna_core` (Q1 as five instances of Nx=4, Q2 as three of Nx=8,
JVGS, JVT, JVB, CIN, COUT, QREF, RREF, RBAL, RB2, CB2, RDMP) and `esd_clamp`. Level above
(`spice/hacvar.spice`): the macro `hacvar RFIN RFOUT VDD VSS IREF` with the lumped Q = 15
inductors LG, LE, LD (`spice/ind_q15.spice`) and LW (50 pH, the least estimate before drawing).

## Results

All figures below come from one run: `.ci/run` on a clean clone of commit 7554112 on
2026-12-22, whose `signoff run signoff/hacvar.toml` judged the schematics (the core is not
drawn). They are that run's own figures (its `build/signoff/hacvar/spec/values.csv` and the
benches' logs), rounded here. It ended SIGNOFF OPEN: every row it judges is met except K at fast
and the model row, both on the pending list; the three planted faults were caught. The whole CI
run took 4.6 minutes on this machine's 8 cores.

| Row | Limit | tt | slow | cold | fast |
|---|---|---|---|---|---|
| S21 at 24 GHz | at least 12 dB | 15.98 dB | 13.25 dB | 16.17 dB | 17.84 dB |
| NF at 24 GHz (source at 290 K) | at most 4.5 dB | 2.10 dB | 3.27 dB | 1.85 dB | 1.41 dB |
| S11, worst of 23 to 25 GHz | at most -8 dB | -12.41 dB | -9.09 dB | -10.29 dB | -12.56 dB |
| Rollett K, least of 1 to 60 GHz | above 1 | 1.51 | 1.92 | 1.30 | **0.76** (at 53.6 GHz) |
| B1, least of 1 to 60 GHz | above 0 | 0.00052 | 0.00063 | 0.00063 | 0.00043 |
| NS pulse: Q1 base-emitter reverse voltage | below 1.5 V | 0.95 V | 0.90 V | 1.04 V | 0.98 V |
| PS pulse: VDD rail peak | below 3.0 V | 2.24 V | 2.47 V | 2.28 V | 2.08 V |
| PS pulse: Q1 base-emitter reverse voltage (project row) | below 1.5 V | 1.02 V | 0.99 V | 1.10 V | 0.98 V |
| Ring after a kick into X or B2, late over early (project row) | at most 0.5 | 4.7e-6 | 5.9e-6 | 4.6e-6 | 3.3e-6 |
| NF penalty of the ESD network | at most 1.0 dB | 0.47 dB | | | |
| Supply power | at most 19 mW | 10.27 mW | | | |
| S21, 30 mismatch samples at tt | at least 12 dB | 15.47 to 16.52 dB | | | |
| NF, 30 mismatch samples at tt | at most 4.5 dB | 2.09 to 2.12 dB | | | |
| Power, 30 mismatch samples at tt | at most 19 mW | 9.43 to 11.67 mW | | | |
| S21, model minus transistors | within 1 dB | not measured: no model yet | | | |
| Stretch: S11 at most -10 dB | | -12.41 dB | **-9.09 dB** | -10.29 dB | -12.56 dB |
| Stretch: IIP3 on the model | at least -12 dBm | not measured: no model yet | | | |

The architecture's typical targets were S21 16 dB, NF 2.6 dB and 12 mW; the same run gives
15.98 dB (0.02 dB short), 2.10 dB and 10.27 mW. In the NF penalty row the ESD-free reference,
re-matched inside the run, gave 2.10 dB against 1.62 dB, with its own S11 -12.0 dB and S21
13.3 dB (958 runs, converged). The clamp's gate stood at 1.53, 1.30, 1.77 and 1.50 V (tt, slow,
cold, fast) at the PS rail's peak. The ring bench's least-damped ring was at 23 to 26 GHz,
decaying at 45 to 49 /ns at every corner. `make size` in the same run estimated NF 2.10 dB at
tt and 3.27 dB at slow.

Plots (`make plots`, from `signoff sim signoff/hacvar.toml BENCH --corner tt` runs of these
schematics at commit 7554112 on 2026-12-22): S-parameters with K and B1 (`doc/sparams_tt.png`),
NF against frequency (`doc/nf_tt.png`), and the NS and PS pulse waveforms
(`doc/esd_pulses_tt.png`).

The npn13G2 model is valid for VBE 0.65 to 0.96 V, VCE 0.4 to 2 V and at most 3 mA per emitter,
and has no Kirk effect. The operating points that the same run's sparams bench printed stay
inside at every corner:

| corner | Q1 VBE | Q1 VCE | Q1 mA/emitter | Q2 VBE | Q2 VCE | Q2 mA/emitter | supply mA |
|---|---|---|---|---|---|---|---|
| tt | 0.827 | 0.671 | 0.310 | 0.820 | 0.814 | 0.258 | 6.20 |
| slow | 0.749 | 0.662 | 0.308 | 0.740 | 0.753 | 0.256 | 6.17 |
| cold | 0.892 | 0.535 | 0.308 | 0.885 | 0.880 | 0.256 | 6.15 |
| fast | 0.875 | 0.706 | 0.304 | 0.870 | 0.858 | 0.254 | 6.09 |

## Running it

With `PDK_ROOT` pointing at the folder that holds `ihp-sg13g2`:

    make          # netlists, make size, every bench at tt, then the table of results
    make test     # the project's tests (pytest), then signoff run signoff/hacvar.toml

One bench at one corner while designing: `make sparams CORNER=slow` (also `noise`, `power`,
`esd-pulse`, `ring`; `penalty` runs at tt), or `signoff sim signoff/hacvar.toml BENCH --corner tt`.
`make plots` redraws the plots from those runs. `.ci/run` installs what the project uses and
runs `make test` from a clean clone.

## Tools it needs

- the IHP SG13G2 kit (`ihp-sg13g2` under `$PDK_ROOT`), with its xschem setup;
- xschem (netlists the leaf cells) and ngspice (every bench);
- `signoff`, the project's sign-off command: `signoff run signoff/hacvar.toml` judges every row of
  the specification and the project's own rows at every corner, and the planted faults. Its last
  line is the verdict; only SIGNOFF PASS is signed off. SIGNOFF OPEN means all that failed is on
  the pending list;
- Python 3 with numpy, scipy, scikit-rf, matplotlib and pytest; make and patch.

## Folders

| folder | holds |
|---|---|
| `cells/` | leaf cells as xschem schematics and symbols, a reason beside every size |
| `spice/` | the levels above (the macro, the Q = 15 inductor), nodesets, the operating-point block |
| `benches/` | ngspice decks: sparams, noise, power, esd_ns, esd_ps, ring |
| `hacvar/` | Python: sizing (`make size`), S-parameter and NF extraction, the benches' post steps, the penalty bench, plots |
| `signoff/` | the sign-off configuration, the equal copy of the locked limits, the pending list |
| `tests/` | pytest tests; `cases/` the inputs the project wrote, `faults/` the planted faults |
| `notes/` | each design failure met: cause and fix |
| `doc/` | plots and the design review's cases |

## Design review

The plan's review found R1 to R13; each changed the plan. The cases of a second review are in
`doc/design_review.rst`.

| finding | covered by | status |
|---|---|---|
| R1 ESD rows unjudgeable in unpowered decks | esd_ns and esd_ps run unpowered at all four corners under `signoff run` (the rows carry the locked reason) | done: judged at all four corners in the run above |
| R2 stale or mismatched ESD-free reference | the esd_penalty command bench re-sizes the reference inside each run at the product's netlist level; on a copy with another reference current the bench re-sized another reference (below) | done on schematics; drawing the reference waits for the drawn core (pending) |
| R3 power sign, IREF counted twice, ramped start | power bench (sources on from the start, positive power_mw from -i(Vdd) plus IREF's own source); pytest on resistor loads checks sign and value | done |
| R4 rail rises before the clamp wakes | CDD in esd_clamp; esd_ps prints the clamp gate at the rail peak (1.53 V at tt); planted fault cut_clamp_trigger fails esd_ps_vdd | done |
| R5 JVGS's reverse stress at the PS pulse's fall | esd_ps prints vbe_rev_max; project row esd_ps_vbe at every corner; planted fault remove_jvgs fails esd_ns_vbe | done |
| R6 JVGS sized for matching only | `make size` takes the least JVGS from a reduced NS pulse at cold (2 x Nx=2: 1.01 V, 1.97 mA per emitter); esd_ns at cold gives 1.04 V | done |
| R7 JVT and JVB loading the match | `make size` holds them as a fixed shunt at RFIN (107 fF, 0.44 mS at tt) before the match | done on schematics |
| R8 noise budget set at tt | `make size` evaluates NF at slow too (3.27 dB estimate); the noise bench at slow gives 3.27 dB | done on schematics |
| R9 HBTs outside the model's valid range at cold | every powered bench prints Q1's and Q2's VBE, VCE and current per emitter; worst per corner in the table above | done: all inside at every corner |
| R10 CB2's return inductance hides instability | B2R brought out, LW 50 pH at the level above, RDMP damps the arm; sparams at fast with LW; `doc/sparams_tt.png` plots K; the ring bench (second review) | open: K 0.76 at fast (pending) |
| R11 silent transient operating point | nodesets in every powered deck; the post step rejects a log with the fallback message (pytest) | done |
| R12 mirror mismatch | QREF two instances, Q1 five, reference a tenth of the branch; the three mismatch rows, 30 samples | done on schematics |
| R13 figures printed more than once | each bench prints each figure once; sweeps go to files | done |

R2's second check: on a copy with the reference current at 0.8 mA instead of 0.65 mA, `signoff
sim signoff/hacvar.toml esd_penalty --corner tt` (2026-12-22, commit 7554112's sources) re-sized
another reference: NF 1.63 dB, S21 14.54 dB, S11 -12.0 dB (1915 runs, converged), against
1.62 dB, 13.34 dB and -12.0 dB at 0.65 mA; the penalty read 0.46 dB.

## Open items

`signoff/pending` lists what is not met or not built yet, each with its best figure and reason;
CI prints it. Not built yet: the drawn and extracted core (`make layout extract`) and the
Verilog-A model with its check (`make model-check`). The clamp's power-up test has a listed miss
(`tests/test_esd_clamp.py`).
