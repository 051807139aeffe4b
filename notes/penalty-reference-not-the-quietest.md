# The NF penalty's reference is not the quietest one

**Seen.** The documents said that the esd_penalty bench re-sizes the ESD-free reference for the
least NF within the specification's limits, and gave its printed penalty as the network's cost.
A reading of the bench against the sizing's search shows that it does not minimise NF under those
limits, and a measurement reported with the fault (not one of the project's runs, not re-run
here) found an ESD-free reference within the sizing's own freedoms that is quieter than the one
the bench stops at. The printed penalty is only a lower bound.

**Cause.** The bench calls the sizing's match search, whose cost is NF plus the sizing's tt
targets: 2 per dB of S11 above -12 dB, 1 per dB of S21 under 16 dB and 10 per unit of K under 1.5
(`hacvar/size.py`, `cost`). The bench's floor only adds a steep cost outside S21 and S11 held
0.5 dB inside the specification's limits. Without the ESD devices the quietest match sits near
the S11 limit, so the search trades NF for S11, S21 and K that the specification does not ask
for. Nothing in the bench holds the reference to the specification's limits alone.

**Fix (documents only).** The README's results, the datasheet's noise-cost paragraph and
electrical characteristics, and the design review now describe the search's real cost and call
the printed figure a lower bound; the pending item esd_penalty_search_local says the same. The
bench is unchanged: a search for the least NF under the specification's limits alone is not
built, and no project run has measured the quietest reference's NF.
