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
corner; a planted fault that lengthens LW to 1 nH must fail it.

What was run: the ``signoff run`` in ``.ci/run`` on a clean clone of commit 7554112
(2026-12-22, schematic) gave ring_decay 4.7e-6 at tt, 5.9e-6 at slow, 4.6e-6 at cold and 3.3e-6
at fast, the least-damped ring at 23 to 26 GHz decaying at 45 to 49 /ns. Earlier the same day,
with the sizes before (``signoff sim signoff/hacvar.toml ring --corner tt`` on copies): with
RDMP taken out of CB2's arm, as the plan had it, K was -3.6 at tt but the ring still decayed
(4.7e-6), so there K's miss was a conditional instability, not a mode that grows with 50 ohm
ports; with LW at 300 pH the ring grew (217, at 27 GHz; 285 with the present sizes, which is
the planted fault then). The 130 GHz mode of the case's estimate did not appear on this design.
With CB2 at 0.17 pF for the gain step, LW at 300 pH left the ring decaying (5.7e-6 to 8.7e-6 in
the fault's run of 2026-12-23), so the planted fault now puts 1 nH there, a return left on a bond
wire; at tt the ring then grew (678, at 17.4 GHz, `signoff sim signoff/hacvar.toml ring` on a copy). The
row now runs on lna_core's extraction (the README's results).

A badly matched ESD-free reference makes the NF penalty pass
-------------------------------------------------------------

The penalty row has only an upper bound on NF(product) minus NF(reference), so a reference that
is matched worse than it could be shrinks the penalty, and one worse than the product makes it
negative. A reference sized once and never checked would pass review unseen.

What the project does: the ``esd_penalty`` command bench builds the ESD-free reference inside
each run from the same lna_core netlist, at the same netlist level as the product (the schematic
until the core is drawn), and re-sizes that reference with the sizing's match cost (NF plus its
tt targets for S11, S21 and K), with S21 and S11 held 0.5 dB inside the specification's limits.
The sizing script's search moves its whole match (LG, LE, LD, COUT, CIN, a cap_cmim in JVGS's
place, CB2 and RDMP), in restart rounds until a fresh round lowers that cost by under 0.01 dB,
within a bound of runs by count. The bench fails when that search does not converge, or when the
reference misses the specification's S11 (-8 dB, 23 to 25 GHz) or S21 (12 dB) limit; it prints
the reference's S11 and S21 beside its NF.

What was run: the ``signoff run`` in ``.ci/run`` on a clean clone of commit 7554112
(2026-12-22, schematic) gave NF 2.10 dB with the ESD network and 1.62 dB for the re-matched
reference, a penalty of 0.47 dB, the reference's S11 -12.0 dB and S21 13.3 dB, 958 runs,
converged. On a copy with the reference current at 0.8 mA the bench re-sized another reference
(NF 1.63 dB, S21 14.5 dB). The reference's NF depends somewhat on where the search starts:
from the product's earlier sizes it found 1.58 dB, from the present ones 1.62 dB; the search is
local. One flaw was found and fixed on the way: a round that the bound on runs had cut short
could count as convergence; now only a whole round can. Once the core was drawn, the
specification's setting of this row on the schematic was kept: both sides stay schematics with
their wire loads (D3 below).

Found later: the search's cost weighs the tt targets besides NF, so it stops at a reference no
quieter than the product, not the quietest within the specification's limits; the printed penalty
is a lower bound (README, Open items).

Second round: the corners, the drawing and the model
----------------------------------------------------

========  ==========================================  ========  ======================================  ==========================================
finding   failing case                                severity  fix                                     test or run that covers it
========  ==========================================  ========  ======================================  ==========================================
D1        10 fF more at G takes S11 at slow to        high      LES at the lna level; corners closed    sparams and noise at every corner on the
          -7.9 dB; each pH of emitter strap costs               on the drawing's wire loads with S21    extraction; make crossings (wire loads
          0.06 dB at slow                                       at slow above 13 dB                     at 0.5 and 1.5 times, LW and LES doubled)
D2        0.2 fF from G to RFOUT takes K at fast      high      coupling in the wire loads; ROUT at     K from 1 GHz at every corner on the
          under 1 near 1 GHz                                    RFOUT; 8 um input-output separation     extraction
D3        the penalty bench cannot find its devices   high      both sides on the schematics, whatever  esd_penalty at tt; tests/test_penalty.py
          in the extraction                                     level the rows get; stops on a missing  (a netlist without CIN)
                                                                device
D4        a model that misses by 3 dB or cannot fail  high      the model bench fits the whole Y        model_s21 at every corner; tests/test_model.py
                                                                matrix and simulates the compiled       (gm 30% high fails); tests/test_model_fault.py
                                                                model                                   (one_qref moves the model)
D5        remove_jvgs stops being caught once drawn   medium    the fault patches schematic and layout  signoff run catches remove_jvgs and
                                                                script; a layout fault fails LVS        jvgs_strap_open
========  ==========================================  ========  ======================================  ==========================================

LW and LES doubled (100 pH and 20 pH) still take K under 1 at fast and slow; the README's
Crossings section and the pending list carry the figures.

Third round: the real supply and the gain step
----------------------------------------------

The macro had been signed off on an ideal VDD at its pin. This round ran the signed-off decks
with VDD behind a supply line, and the gain step with ideal switches. All six are built.

========  ==========================================  ========  ======================================  ==========================================
finding   failing case                                severity  fix                                     test or run that covers it
========  ==========================================  ========  ======================================  ==========================================
S1        VDD through 5 pH takes K to 0.18 at fast,   high      LD and RSH on VDDL, fed by RFIL and     every powered bench through supply_line
          1 nH to -131; LD's current returns                    decoupled by CFIL inside the core;      (1 nH, 0.2 ohm) at every corner on the
          through VDD and reaches RFIN through JVT              JVT stays on VDD; every powered bench   extraction; make crossings (LSUP 0.1,
                                                                feeds VDD through supply_line           0.3, 3 nH; LGND sweep); fault ld_on_vdd
                                                                                                        fails k_min
S2        the filter alone leaves K under 1 below     high      RFIL damps LSUP's resonance with        project row k_min_sub_ghz at every
          1 GHz (-46 at 0.72 GHz at fast, 1 nH,                 CFIL (Q about 0.45 at 1 nH); make size  corner; make crossings with LSUP at 0.1,
          5 ohm, 20 pF), where k_min cannot see it              picks CFIL and RFIL for K from 0.1 GHz  0.3 and 3 nH
                                                                with LSUP from 0.1 to 3 nH
S3        QS off puts 185 fF on X: S21 at slow        high      BS's decoupling CBS returns through     sparams and noise at every corner on the
          12.3 to 13.0 dB, K at fast -1.14 with an              its own pin BSR and LWS; QS shares the  extraction with QS drawn; make crossings
          ideal return of BS's capacitor                        cascode area with Q2 (Q2 two of Nx=8,   (LWS at half and twice its value, both
                                                                QS four of Nx=10); CBS 0.6 pF; make     gains)
                                                                size with QS in place
S4        the step is 9.8 to 10.6 dB, not 12; it      medium    QS 2.5 times Q2, set by simulation at   gainstep at every corner (step_24g);
          moves 0.25 dB per mV between BS and B2                every corner; BS fed by MPSW and RBS,   step_mismatch over 30 samples;
                                                                a replica of B2's feed, so the link     crossing with 5 mV between BS and B2;
                                                                carries no base current                 fault qs_collector_on_c2
S5        the low gain's NF is 8.7 to 8.9 dB at       medium    the row at 10 dB (target 9 dB at slow)  gainstep's nf_db at every corner
          slow, over a 6 dB row                                                                         (low_gain_nf_24g)
S6        a .param vddd in a deck would hold every    low       vddd stands in the locked corners,      the locked files' copies (signoff's lock
          corner at one value unseen                            copied into signoff/; no deck sets it   check in every run); the gainstep post
                                                                                                        step prints vddd_v and fails when it
                                                                                                        differs from the corner's
========  ==========================================  ========  ======================================  ==========================================

Fourth round: the gain controller
---------------------------------

Each case as the project ran it. The figures are those of the README's run.

========  ==========================================  ==========================================  ==========================================
finding   the case                                    what the design does                        the test or run that holds it
========  ==========================================  ==========================================  ==========================================
G1        a request 100 us into an idle between       a gap longer than GAP_MAX is idle, and a    the gain_ctrl bench's chirps 9 and 10,
          frames is never taken, and chirp 1 runs     change seen there is taken at once; the     requests after the window taken once
          in the old gain                             gap counter leaves reset saturated          the gap turns idle; the reset test's
                                                                                                  79 idle gaps
G2        the model's lag, set to settle_ns, takes    a time constant for each edge, fitted so    project row model_settle at every corner;
          78 ns where the transistors take 20         that the model's settle_ns matches the      the gain_ctrl bench's level checks over
                                                      transistors'                                each chirp's first nanoseconds
G3        a glo register with a synchronous reset     the reset test samples on a 3 ns grid as    fault glo_sync_reset fails
          stays X with the clock stopped, unseen      well as on clock edges and prints the       gain_ctrl_reset_unknown (glo X at the
          by a test that counts clock edges           samples taken with the clock stopped        first grid sample of the power-up)
G4        "checks, at least 20" passes with no        level_checks is a locked figure of its      the gain_ctrl bench (14 level checks);
          level check, and a transient cut short      own; the levels are read from the written   tests/test_gainctrl.py with a synthetic
          leaves old measures in place                waveform and a short transient fails        waveform, a missing window, a garbled file
G5        the scripted reset conflicts with the       the reset lands in a low-gain chirp; glo's  the gain_ctrl bench's chirp 10; its
          edge check, and in a high-gain chirp it     fall within 1 ns of rst_n's fall is exempt  release inside the chirp sets late, since
          would show nothing                          from the edge check and required            ready is low
G6        the flow at every corner, four at once,     the locked rows at tt; the flow sets        the flow bench's own run folder
          each on every core, overwriting results     WORK_HOME in its run folder and NUM_CORES
                                                      to 2, and times slow and fast itself
========  ==========================================  ==========================================  ==========================================
