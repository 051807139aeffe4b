# The README's first command failed on a clean clone

**Seen.** On a fresh clone, `make` stopped in its benches with "there is no file
build/extracted/lna_core_project.spice", and so did `make sparams CORNER=slow`,
`make noise CORNER=fast` and `make esd-pulse`.

**Cause.** Once lna_core was drawn, `signoff/hacvar.toml` simulated it from its extraction, but
the bench targets still depended on `netlist` alone. Every CI run had built the extraction
first (`make test` asks for it), so nothing showed the gap.

**Fix.** Every target that runs a macro bench depends on `extract` too, and `make size` on
`netlist` (its macro holds the clamp's schematic). tests/test_make.py copies the tracked files
to a folder with no build/ and checks that `make -n` of each of those commands runs xschem,
Magic, the project's extraction and `signoff extract` before its first bench, and that a
Makefile with the sparams target's extraction removed fails that check.
