# gain_ctrl: late misses a chirp that starts just after reset's release

**Seen.** a directed run outside the benches released rst_n between two clocks with chirp_gap high,
then dropped chirp_gap before one of the following rising edges. ready stays low for the first seven
edges after the release, so each such chirp started while ready was low. late stayed 0 when the fall
was first sampled at the first, second or third edge, and rose from the fourth on.

**Cause.** gap_last, the previous sample of chirp_gap that marks a chirp's start, is cleared by the
internal reset like every other register. It holds 0 through the synchroniser's two clocks and is
first loaded at the third edge, so that edge cannot see a fall either.

**Fix.** gap_last now leaves reset high, as if the part had been in a gap. A fall of chirp_gap
during the synchroniser's two clocks, or a chirp still running when reset lets go, is then seen at
the first edge after the release, while ready is low, and sets late. The reset test's reference
model holds its copy of gap_last the same way, and its random resets land in chirps as well as gaps.
