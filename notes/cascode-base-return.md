# The cascode's base return made the LNA potentially unstable

**Seen.** With LW (the at least 50 pH return of CB2 to VSS, design review R10) in Q2's base
return, Rollett K fell far below 1 and B1 below 0 at tt. Runs of the sparams bench at tt on the
schematic (`signoff sim signoff/hacvar.toml sparams --corner tt --samples 0`, on a copy of
lna_core's netlist edited by hand, 2026-12-22):

| CB2 | in series with CB2 | k_min | b1_min | S21 at 24 GHz |
|---|---|---|---|---|
| 2.4 pF (40 x 40 um) | nothing (1 mohm) | -3.61 | -3.03 | 16.8 dB |
| 0.3 pF (14.1 x 14.1 um) | nothing (1 mohm) | -3.60 | -0.87 | 15.3 dB |
| 0.3 pF (14.1 x 14.1 um) | RDMP, rppd 20 x 0.5 um | 1.53 | 0.00077 | 15.9 dB |

The last row is the product (the same bench at tt, 30 mismatch samples: k_min 1.41 to 1.57).

**Cause.** CB2 and LW form a series-resonant return for Q2's base. Below the resonance the
return is capacitive, above it inductive; an inductive base return makes the common-base
stage's emitter impedance (seen from X) negative-real, which the port terminations can't damp.
A lossless return has nothing to absorb the energy.

**Fix.** CB2 cut to about 0.3 pF, so the series resonance with 50 pH lies above 40 GHz, and
RDMP, a low-value rppd (20 um wide, 0.5 um long) in series with CB2, which puts a real part
into the return at and around that resonance. K is then at least 1.5 from 1 to 60 GHz at tt.
A base return above 60 GHz is outside the S-parameter sweep; the ring bench (design review,
second review's case 1) looks at it in the time domain.
