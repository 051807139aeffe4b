# Model bench: third-order products read some 10 dB off at ngspice's default accuracy

**Seen.** the two-tone bench on the transistors at -30 dBm per tone read IM3 products some
10 dB off those of a run at reltol 1e-6 (tt), so they did not fall 3 dB for each dB of input.

**Cause.** at -30 dBm the IM3 products are some 60 dB under the fundamentals, under what ngspice's
default reltol of 1e-3 resolves in a transient.

**Fix.** every transient of the model bench and of hacvar.linearity runs with
`.option reltol=1e-5`; at tt the products then agree with a run at 1e-6, and the bench fails when
the intercepts at the two powers differ by more than 1 dB (SLOPE_TOLERANCE_DB).
