* hacvar: the 24 GHz LNA macro on IHP SG13G2, the core with its inductors and the supply clamp
.include lna.spice

.subckt hacvar RFIN RFOUT VDD VSS IREF GLO
xlna RFIN RFOUT VDD VSS IREF GLO lna
xclamp VDD VSS esd_clamp
.ends hacvar
