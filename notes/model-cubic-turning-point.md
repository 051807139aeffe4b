# Model: ngspice's time step collapsed over the cubic's turning point

**Seen.** `make linearity` drove the compiled model with one tone, bisecting for 1 dB of gain
compression between 20 dB under IIP3 and 3 dB under it. At 3 dB under IIP3, and from about 6 dB
under it, the transient stopped with "timestep too small".

**Cause.** the model's nonlinearity is a memoryless cubic (then u = v1 + a3 v1^3, now Q1's excess
current k3 x^3), and a compressive cubic y = x + a3 x^3 has a slope 1 + 3 a3 x^2 that turns to zero
at x^2 = 1/(3 |a3|). A cubic's intercept lies at x^2 = 4/(3 |a3|) (peak), so the turning point is
6 dB under it. Past it the model's output falls as its input rises, which no amplifier does, and
the Newton steps around the fold do not converge.

**Fix.** the bisection's upper bound starts 7 dB under the model's intercept (where a cubic is
already 1.9 dB compressed), steps up 1 dB at a time while there is less than 1 dB of compression,
and never passes 6 dB under the better side's intercept; hacvar.linearity refuses a bracket that
does not hold 1 dB of compression. The datasheet states that the model holds only up to some
6 dB under its IIP3.
