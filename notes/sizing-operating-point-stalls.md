# The operating point stalled at slow and in one mismatch sample

**Seen.** After RSH, ROUT and the fourth Q2 went in, `make size` stopped on "Transient op failed,
timestep too small" at slow (and once at tt) on some of the search's sizes, although the DC
circuit barely changes between sizes.

**Cause.** Two things. The deck's nodesets held C2 and E1, which an inductor ties to a rail, and
IREF, whose level follows RBAL's drop; with those, Newton, gmin and source stepping all failed.
Without nodesets, plain Newton still failed on some sizes and gmin stepping either completed or
failed depending on RSH's length by a few um, which points at a badly conditioned matrix (floating
inner nodes of the capacitors and rppd's thermal nodes) rather than at the circuit.

**Fix.** The sizing deck gives no nodesets and sets `.option rshunt=1e10` (10 Gohm from every node
to ground, far below anything at 24 GHz or in .noise). The sizing's log check now accepts gmin
stepping that completes, as the benches' post step always has, and still rejects a transient
operating point. The benches' shared nodesets dropped C2 and E1.

The same stall met the benches once: in the clean-clone CI run of 2026-12-22 the sparams deck of
mismatch sample 26 at tt found no operating point with the shared nodesets. With rshunt in
`spice/nodesets.spice` (kept with the nodesets, which R11 asks for) it converged, and NF at tt
read the same to 0.001 dB.

**Again with QS in place.** The first `make size --quick` with the drawing's wire loads for QS stopped
at tt on the same message, on a trial whose DC circuit differed from the others only in the
inductors' series resistances (2026-12-23). That deck had nodesets for the new switch (BS at VSS,
N high); without them the same deck converged. The sizing deck now starts Newton from zero and, only
when that fails, runs again with the high gain's nodesets.

**The quick search was not the full one.** A `make size --quick` gave sizes that the clean clone's
full `make size` did not reproduce (RSH 4730 against 4848 ohm, LG 355.6 against 355.0 pH), so the
size test failed in CI (2026-12-23). The quick path started from DEFAULTS' IREF, 10e-3 / 12, and the
full one from step 1's 10e-3 x 2 / 24, which differ in the last bit, and Nelder-Mead's path follows
them. DEFAULTS now writes IREF as step 1 computes it; the product holds the full search's sizes.
