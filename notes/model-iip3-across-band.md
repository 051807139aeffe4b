# Model: IIP3 across the band missed the transistors by up to 8 dB

**Seen.** `make linearity` at tt with the first model, whose cubic sat on the input port voltage
(u = v1 + a3 v1^3, a3 set at 24 GHz), gave IIP3 of +6.75 dBm at 20 GHz and -3.20 dBm at 28 GHz,
where the transistors gave -1.58 dBm and +1.80 dBm. At 24 GHz both read -0.53 dBm.

**Cause.** the transistors' third-order products come from Q1, whose base-emitter voltage the
input's series resonance raises above v1 by a ratio that changes across the band. A probe of that
voltage in the transistors' AC bench also showed that the output's share of it (through the
reverse path) is as large as the input's near 20 GHz.

**Attempts.** IIP3 error of the model against the transistors (dB, model minus transistors) at
20 and 28 GHz, each from a model bench run and two-tone runs of the model at those frequencies on
2026-12-23:

| cubic on | tt 20 / 28 | slow 20 / 28 | fast 20 / 28 |
|---|---|---|---|
| v1, the input port voltage | +8.3 / -5.0 | not run | not run |
| the forward short-circuit current Y21 v1 | 0.0 / +1.6 | -0.6 / +2.2 | -5.4 / +0.5 |
| Q1's base-emitter voltage, the product leaving through Q1's own transfers and returning into x | -2.2 / +0.7 | -1.8 / +0.2 | -2.4 / +1.3 |
| the same without the return into x, Q1's transfers without a term in s (the model now) | -1.7 / +0.5 | -1.5 / 0.0 | -1.9 / +0.9 |

The forward current carries the output match's resonance with the output shorted (a pole pair
near 19 GHz at fast), which the cubic then takes cubed. The last two forms add a third AC run to
the model bench, a current beside Q1's collector current, and fit Q1's base-emitter voltage per
volt at each port and the port currents per ampere of that current (one vector fit with the Y
matrix, three pole pairs). With the products' return into x (H3, the emitter degeneration's),
the fitted H3's constant term made x = ... + H3 k3 x^3 fold at some 70 mV, and `make linearity`
stopped at 20 GHz (timestep too small). Without it, terms in s in H2 and T2 fed x and RFOUT each
other's derivatives through the cubic, and the model's own two-tone run stopped at tt and fast;
fitted without them, the eight transfers still miss by under 0.04%.

**Left.** the model is 1.5 to 1.9 dB pessimistic at 20 GHz and up to 0.9 dB optimistic at 28 GHz
at the corners run (the last row above), which is what Q1's charge nonlinearity would do (its
products grow with frequency).
A fourth attempt added a charge term, q = k3 x^3 + kq d(x^3)/dt, set from the magnitude and phase
of the transistors' product: the transient stopped (timestep too small) at RFIN and at x, because
the term puts nonlinear capacitances of either sign on those nodes; rolling the derivative off at
240 GHz did not help. The datasheet gives the model's IIP3 across the band with this error.
