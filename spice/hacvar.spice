* hacvar: the 24 GHz LNA macro on IHP SG13G2, the core with its inductors and the supply clamp
.include lna.spice

* the reference current that every powered bench sinks into IREF: a tenth of Q1's current
* through the 1:10 mirror (make size; R12)
.param iref_bias=0.65m

.subckt hacvar RFIN RFOUT VDD VSS IREF
xlna RFIN RFOUT VDD VSS IREF lna
xclamp VDD VSS esd_clamp
.ends hacvar
