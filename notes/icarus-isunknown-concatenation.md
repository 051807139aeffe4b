# Reset test: Icarus called known outputs unknown

**Seen.** the first run of the reset test stopped at its first grid sample after rst_n fell
(21.5 ns) with unknown = 1, while the same line printed glo, ready and late as 0 0 0.

**Cause.** Icarus 13 returns 1 from `$isunknown` of an inline concatenation such as
`$isunknown({glo, ready, late})` even when every bit is known; on a single signal or a vector
variable it answers correctly. A three-line module with three known bits shows it.

**Fix.** the testbench tests the reduction XOR instead, `(^{glo, ready, late}) === 1'bx`, which
is X whenever any bit is X or Z. The glo_sync_reset fault (glo X at power-up) still gives
unknown = 1, and the product's RTL gives 0 (tests/test_reset.py).
