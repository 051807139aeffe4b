* hacvar: the 24 GHz LNA macro on IHP SG13G2, the core with its inductors and the supply clamp
.include lna.spice

.subckt hacvar RFIN RFOUT VDD VSS IREF GLO
xlna RFIN RFOUT VDD VSS IREF GLO lna
* RCL 0.1 ohm, ideal: the clamp's bars from its rails across MCL's rows, which a capacitance-only
* extraction leaves out. Metal3 and Metal4 bars 29 um (VDD) and 32 um (VSS) wide over 126 um read
* 0.19 and 0.17 ohm end to end, CT's Metal5 plate brings VSS's to 0.12 ohm, and the rows tap the bars
* evenly: about 0.1 ohm in series with MCL, 0.2 V at 2 A (the drawing script's estimate beside its rails)
RCL VDD VDDC 0.1
xclamp VDDC VSS esd_clamp
.ends hacvar
