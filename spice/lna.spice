* lna: hacvar's core with its lumped inductors, no clamp (ports as the macro's)
.include ind_q15.spice

* the reference current that every powered bench sinks into IREF: a tenth of Q1's current
* through the 1:10 mirror (make size; R12)
.param iref_bias=0.65m

.subckt lna RFIN RFOUT VDD VSS IREF
xcore RFIN G E1 C2 RFOUT IREF B2R VDD VSS lna_core
* LG 501 pH: with CIN, Q1's and JVGS's capacitance and the diodes' shunt, tunes the input to 24 GHz (make size)
xlg RFIN G ind_q15 L=501p
* LES 10 pH, ideal: Q1's emitter strap inside the core, which a capacitance-only extraction leaves out
LES E1 E1S 10p
* LE 29.6 pH: Q1's emitter degeneration; sets the real part of the input for S11 with the noise match (make size)
xle E1S VSS ind_q15 L=29.6p
* LD 219 pH: resonates C2's capacitance with COUT's arm at 24 GHz; shunt arm of the output match (make size)
xld VDD C2 ind_q15 L=219p
* LW 50 pH, ideal: CB2's return, which a capacitance-only extraction leaves out; the least estimate (R10)
LW B2R VSS 50p
.ends lna
