# Ring bench: a real oscillation gave no figure, and a damped response a false frequency

**Seen.** First cut of benches/ring.sp with hacvar.ring, on a copy of spice/hacvar.spice with
LW raised to 300 and 500 pH (the cascode oscillates at 27 and 23 GHz): the post step exited 1
("kick into b2, v(x): early swing 382.7 mV lies outside 1 to 60 mV") and printed no
ring_decay_ratio. The row read "not measured" rather than failing on the number. On the product
at tt, the same cut's ring_freq_ghz read 15 GHz: no mode of the macro rings there.

**Cause.** The small-signal bound (at most 60 mV early swing) applied to both kicks. The second
kick (into B2, at 1.53 ns) struck a macro already in its limit cycle, so its "early swing" was the
oscillation itself. The frequency was the spectral peak of the worst 100 ps window less its
quadratic fit; a well-damped response has no ring left there, and the peak was the window's own
lowest bin.

**Fix.** The 60 mV bound now holds only for the first kick, which starts from the operating
point; every kick must still swing its node by 0.1 mV. The frequency and the damping come from a
matrix-pencil fit of the early response (5 to 155 ps after the kick) of every kick that strikes
the macro at rest: the least-damped pole above 5 GHz with at least 2 % of the fit's amplitude
(ring_freq_ghz, ring_damping_per_ns; all poles in ring_poles.csv). tests/test_ring.py checks both
on a 100 GHz tank that decays and one that grows at 1.98 /ns.
