# The long_b2_return fault stopped failing its row

**Seen.** In the full `signoff run signoff/hacvar.toml` of 2026-12-23, after CB2 was fixed at
0.17 pF for the gain step, the planted fault long_b2_return (LW raised from 50 to 300 pH) was not
caught: the ring decayed at every corner (ring_decay 5.7e-6 to 8.7e-6).

**Cause.** The fault was sized on the earlier CB2 of 0.3 pF, whose resonance with 300 pH sat where
Q2's inductive base made the cascode's own mode grow. With 0.17 pF the same LW leaves the mode
damped, which is the margin the smaller CB2 was chosen for.

**Fix.** The fault now raises LW to 1 nH, a return left on a bond wire. On a copy with it,
`signoff sim signoff/hacvar.toml ring --corner tt` read a ratio of 678 (a ring at 17.4 GHz growing
at 13.9 /ns), against the row's 0.5. The design was not changed for the fault.
