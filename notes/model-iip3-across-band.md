# Model: IIP3 across the band missed the transistors by 8 dB at 20 GHz

**Seen.** `make linearity` at tt with the first model, whose cubic sat on the input port voltage
(u = v1 + a3 v1^3, a3 set at 24 GHz), gave IIP3 of +6.75 dBm at 20 GHz and -3.20 dBm at 28 GHz,
where the transistors gave -1.58 dBm and +1.80 dBm. At 24 GHz both read -0.53 dBm.

**Cause.** the transistors' third-order products come from Q1's base-emitter voltage, which the
input's series resonance (LG, CIN, Q1 and JVGS) raises above the pad voltage v1 by a ratio that
changes across the band. A cubic on v1 does not see that ratio. Probing Q1's base-emitter voltage
in the transistors' two-tone runs, their intercept referred to it was nearly flat (200, 183 and
185 mV at 20, 24 and 28 GHz).

**Fix.** the cubic now acts on the forward short-circuit current i_f = Y21(s) v1, which follows
Q1's collector current and so its base-emitter voltage: I2 = i_f + c3 i_f^3 + Y22(s) v2. Four more
states carry i_f; the linear response is unchanged. At tt the model's IIP3 is -1.60, -0.59 and
+3.40 dBm at 20, 24 and 28 GHz against the transistors' -1.58, -0.53 and +1.80 dBm (runs of the
model and transistors two-tone benches at each frequency, 2026-12-23).

**Left.** at 28 GHz the model is still 1.6 dB optimistic. i_f also carries the cascode's and the
output match's current transfer from Q1 to the shorted port (386 to 313 mS per volt of Q1's
base-emitter voltage from 24 to 28 GHz, 1.8 dB), which the model's cubic takes cubed and the
transistors' product passes once. A cubic on Q1's base-emitter voltage, with that voltage's
transfer from v1 fitted from a probe in the AC bench, would remove it; it is not built.
