# gain_ctrl: late misses a chirp that starts just after reset's release

**Seen.** a directed run outside the benches released rst_n between two clocks with chirp_gap high,
then dropped chirp_gap before one of the following rising edges. ready stays low for the first seven
edges after the release, so each such chirp started while ready was low. late stayed 0 when the fall
was first sampled at the first, second or third edge, and rose from the fourth on.

**Cause.** gap_last, the previous sample of chirp_gap that marks a chirp's start, is cleared by the
internal reset like every other register. It holds 0 through the synchroniser's two clocks and is
first loaded at the third edge, so that edge cannot see a fall either.

**Fix (not made here, for the RTL).** letting gap_last follow chirp_gap on every clock, with no
reset, brings the third edge back (tried on a scratch copy: late rises, and the reset test still
passes). The two synchroniser clocks stay blind unless gap_last is also held at 1 whenever chirp_gap
was high while the logic was in reset. A chirp that runs through a reset keeps chirp_gap low, so it
still sets no late. The reset test's reference model follows the RTL as it stands, so the test cannot
show the case; a directed case belongs in it once the RTL changes.
