# The penalty bench's product run probed the old hierarchy

**Seen.** After the macro got its `lna` level (commit d44bfc2), the esd_penalty bench's product
run stopped in ngspice with `Error: RHS "v(xdut.xcore.b1)" invalid` and nodeset warnings for
every node it names. We saw it in a direct run of the product deck (the core from
`hacvar.core.core` with `hacvar.size.DEFAULTS`, the clamp from `make netlist`, at tt).

**Cause.** The small-signal deck in `hacvar.evaluate` probes and nodesets B1, X, B2 and A under
`xdut.xcore`, and C2 and E1 under `xdut`. That holds for the sizing's `hacvar_eval` but not for
`hacvar`, which now holds the core under `xlna`.

**Fix.** The deck takes the instance that holds `xcore` (`level`, `xdut` by default, so the
sizing's decks are unchanged), and the penalty passes `xdut.xlna` for the product.
