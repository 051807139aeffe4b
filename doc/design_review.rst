Design review: cases held against the plan
==========================================

The cases of the second review of the plan, as far as each held, in the project's words. The
first review's findings (R1 to R13) and what covers each are in the README's review table.

Ringing inside the cascode that K and B1 cannot see
---------------------------------------------------

Rollett K and B1 judge the two-port at its 50 ohm ports from 1 to 60 GHz only. A mode that grows
inside the cascode (Q2's base return LW turning its emitter negative at X, above the sweep) can
hide behind both, and the AC and noise analyses linearise an unstable operating point without
complaint. The power bench's transient starts at rest with no disturbance, so it cannot show one
either.

What the project does: the ``ring`` bench holds the powered macro at its operating point with
both ports in 50 ohm and, in a trapezoidal transient with steps of at most 0.25 ps, kicks X and
then B2 with a 0.6 fC current pulse. Its post step prints the worst ratio of the late swing
(1.4 to 1.5 ns after a kick) to the early one, and the least-damped ring's frequency and
damping from a matrix-pencil fit. The project's row ``ring_decay`` (at most 0.5) holds at every
corner; a planted fault that lengthens LW to 300 pH must fail it.

What was run (``signoff sim signoff/hacvar.toml ring``, schematic, 2026-12-22): tt 4.2e-6 at
23.5 GHz and fast 3.0e-6 at 24.6 GHz, both well damped (about 50 /ns). On a copy with RDMP
taken out of CB2's arm, as the plan had it, K was -3.6 at tt but the ring still decayed
(4.7e-6): there K's miss is a conditional instability, not a mode that grows with 50 ohm ports.
On a copy with LW at 300 pH the ring grew (217 at tt, 27 GHz). The 130 GHz mode of the case's
estimate did not appear on this design. The row runs on the schematic until the core is drawn
and extracted (on the pending list).

A badly matched ESD-free reference makes the NF penalty pass
-------------------------------------------------------------

The penalty row has only an upper bound on NF(product) minus NF(reference), so a reference that
is matched worse than it could be shrinks the penalty, and one worse than the product makes it
negative. A reference sized once and never checked would pass review unseen.

What the project does: the ``esd_penalty`` command bench builds the ESD-free reference inside
each run from the same lna_core netlist, at the same netlist level as the product (the
schematic until the core is drawn), and re-solves its whole match (LG, LE, LD, COUT, CIN, a
cap_cmim in JVGS's place, CB2 and RDMP) for the least NF with the sizing script's search, in
restart rounds until a fresh round gains under 0.01 dB, within a bound of runs by count. The
bench fails when that search does not converge, or when the reference misses the
specification's S11 (-8 dB, 23 to 25 GHz) or S21 (12 dB) limit; it prints the reference's S11
and S21 beside its NF.

What was run (``signoff sim signoff/hacvar.toml esd_penalty --corner tt``, schematic,
2026-12-22): NF 2.11 dB with the ESD network, 1.58 dB for the re-matched reference, penalty
0.53 dB; the reference's S11 -12.0 dB and S21 14.4 dB; 1277 runs, converged. Drawing and
extracting the reference inside the run waits for the drawn core (on the pending list).
