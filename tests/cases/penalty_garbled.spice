* lna_core with a line that is no device
.subckt lna_core RFIN G E1 C2 RFOUT IREF B2R VDD VSS
XCIN G B1 cap_cmim w=19.9e-6 l=19.9e-6 m=1
=== merge left here ===
XCOUT C2 RFOUT cap_cmim w=9.01e-6 l=9.01e-6 m=1
.ends lna_core
.end
