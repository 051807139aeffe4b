# Model: ngspice dropped the first parameter of a bracketed OSDI model card

**Seen.** the model bench wrote the fitted parameters as one card,
`.model hacvar_fit hacvar(f0=2.4e10 p1_re=... ...)`. The compiled model ran, but the first
parameter of the card kept its default.

**Cause.** in ngspice 45 an OSDI model card with the parameter list inside parentheses lost
its first entry; the same values on `+` lines were all read. Why was not traced in ngspice's source.

**Fix.** `hacvar.model.model_card` writes `.model hacvar_fit hacvar` and then one `+ key=value`
line per parameter. The model bench prints every parameter (par_*) from the fit, and its S21
comes from simulating the card, so a parameter that is lost again moves s21_diff_db.
