# Readers: a file cut inside its last number was read as good

**Seen.** a power.txt whose last line was cut from `iref_a = 5.000000000000e-04` to
`iref_a = 5.000000000000e-0` was accepted as 5 A and gave power_mw = 7515. The same holds for a
wrdata file cut inside the last number of its last row (`e-01` to `e-0`): the column count
is still right.

**Cause.** the readers checked the column count and that each word parses, and a number cut
after its exponent's first digit still parses.

**Fix.** `rf._read_lines` (used by `read_wrdata` and `read_power`) fails a file whose last line
has no newline; ngspice's wrdata and print end every line with one. tests/test_rf.py
(test_strict_readers: sp_cut_in_last_number, power_cut_in_last_number) covers it.
