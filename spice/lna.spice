* lna: hacvar's core with its lumped inductors, no clamp (ports as the macro's)
.include ind_q15.spice

* the reference current that every powered bench sinks into IREF: a twelfth of Q1's current
* through the 1:12 mirror (QREF's 2 emitters against Q1's 24; make size, R12)
.param iref_bias=0.833333m

.subckt lna RFIN RFOUT VDD VSS IREF GLO
xcore RFIN G E1 C2 RFOUT IREF B2R VDDL BSR GLO VDD VSS lna_core
* LG 355 pH: with CIN, Q1's and JVGS's capacitance and the diodes' shunt, tunes the input to 24 GHz (make size)
xlg RFIN G ind_q15 L=355p
* LES 10 pH, ideal: Q1's emitter strap inside the core, which a capacitance-only extraction leaves out.
* The drawing's strap is a TopMetal1 plate from the emitters' line to the E1 pin, 16.83 um long, 82.2 um
* wide, 2 um thick, fed by four via stacks: its partial inductance, as a sheet of parallel filaments with
* M(l, d) = mu0 l / (2 pi) [ln(l/d + sqrt(1 + (l/d)^2)) - sqrt(1 + (d/l)^2) + d/l] averaged over the width,
* is 1.9 pH, and the stacks add about 0.3 pH. The value stays at its floor of 10 pH.
LES E1 E1S 10p
* LE 15 pH: Q1's emitter degeneration, at the sizing's floor that keeps Q1 third-order; with the noise match it sets the
* real part of the input for S11 (make size)
xle E1S VSS ind_q15 L=15p
* LD 338 pH: resonates C2's capacitance with COUT's arm at 24 GHz; shunt arm of the output match (make size).
* Its supply end is VDDL, the core's filtered node: its RF current returns through CFIL, not through VDD
xld VDDL C2 ind_q15 L=338.2p
* LW 50 pH, ideal: CB2's return, which a capacitance-only extraction leaves out (R10). The drawing's return
* is CB2's Metal5 bottom plate and strap, 17.8 um from the plate's centre to the B2R pin, 11.85 um wide,
* 0.49 um thick: L = mu0 l / (2 pi) [ln(2 l / (w + t)) + 0.5 + 0.2235 (w + t) / l] = 6.1 pH. The ground
* beyond the pin is the level above's, unknown here, so LW stays at its floor of 50 pH.
LW B2R VSS 50p
* LWS 50 pH, ideal: BS's decoupling return through its own pin BSR. Shared with B2R, K at fast fell to 0.23 with QS
* off; through its own return it holds (the design review, S3). The drawing's return is CBS's Metal5 bottom
* plate and strap to the BSR pin at the top edge, 13.1 um from the plate's centre, 21.2 um wide: 2.8 pH by
* LW's formula. Like LW, it stays at its floor of 50 pH.
LWS BSR VSS 50p
.ends lna
