* hacvar: the 24 GHz LNA macro on IHP SG13G2, the level above the leaf cells.
* Pins: RFIN, RFOUT (50 ohm, DC-free), VDD (1.43 to 1.58 V), VSS (ground), IREF (sinks the
* reference current into the mirror: 0.65 mA for 6.5 mA in the cascode).
* lna_core and esd_clamp are the xschem leaf cells (build/netlist/, or signoff's netlists);
* the inductors are the specification's lumped Q = 15 models, outside the drawn core.
.include ind_q15.spice

* The reference current that every powered bench sinks into IREF: a tenth of Q1's 6.5 mA
* through the 1:10 mirror (make size; R12).
.param iref_bias=0.65m

.subckt hacvar RFIN RFOUT VDD VSS IREF
xcore RFIN G E1 C2 RFOUT IREF B2R VDD VSS lna_core
xclamp VDD VSS esd_clamp
* LG 501 pH: with CIN, Q1's and JVGS's capacitance and the diodes' shunt, tunes the input to 24 GHz (make size)
xlg RFIN G ind_q15 L=501p
* LE 29.6 pH: Q1's emitter degeneration; sets the real part of the input for S11 with the noise match (make size)
xle E1 VSS ind_q15 L=29.6p
* LD 219 pH: resonates C2's capacitance with COUT's arm at 24 GHz; shunt arm of the output match (make size)
xld VDD C2 ind_q15 L=219p
* LW 50 pH, ideal: CB2's return, which a capacitance-only extraction leaves out; the architecture's
* least estimate until the drawing gives one (R10)
LW B2R VSS 50p
.ends hacvar
