# Rollett K below 1 at the fast corner (open)

**Seen.** The `signoff run` in `.ci/run` on a clean clone (2026-12-22, schematic): k_min 0.760 at
fast, at 53.6 GHz, with K under 1 from 43 to 60 GHz; 1.51 at tt, 1.92 at slow and 1.30 at cold.
B1 stays above 0 at every corner. The ring bench at fast decays (ratio 3.3e-6), so with 50 ohm
ports nothing oscillates: the two-port is only conditionally stable above the band.

**Cause, as far as it is known.** fast has best-case HBTs at -40 C and 1.58 V: the most gain
(S21 17.8 dB at 24 GHz against 16.0 at tt). The sizing search holds K to its target at tt only,
so nothing in the match looks at fast. Which loop sets the 53 GHz minimum (the cascode's base
return through CB2, RDMP and LW, or the output network) has not been found by a simulation yet.

**Fix.** Not made yet; it is the next issue's corner work, and the row stands in the pending
list with its best figure.
