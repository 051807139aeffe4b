# Model: ngspice's time step collapsed over the cubic's turning point

**Seen.** `make linearity` drove the compiled model with one tone, bisecting for 1 dB of gain
compression between 20 dB under IIP3 and 3 dB under it. At 3 dB under IIP3, and from about 6 dB
under it, the transient stopped with "timestep too small".

**Cause.** the model's cubic was then u = v1 + a3 v1^3 with a3 < 0 (it is now the same cubic on the
forward current, c3 i_f^3), whose slope 1 + 3 a3 v1^2 turns to zero at v1^2 = 1/(3 |a3|). A cubic's
intercept lies at v1^2 = 4/(3 |a3|) (peak), so the turning point is 6 dB under it. Past that point the memoryless model's output falls as the input rises,
which no amplifier does, and the Newton steps around the fold do not converge.

**Fix.** the bisection's upper bound starts 7 dB under the model's intercept (where a cubic is
already 1.9 dB compressed) and never passes 6 dB under the better side's intercept;
hacvar.linearity refuses a bracket that does not hold 1 dB of compression. The datasheet states that the model holds only up to some 6 dB under its IIP3.
