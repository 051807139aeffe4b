# The schematic did not hold the sizes that make size chose

**Seen.** `make size` (2026-12-22) chose CIN 0.594 pF, COUT 0.122 pF, LG 501.5 pH, LE 29.6 pH and
LD 219.4 pH, while lna_core held CIN 24 x 24 um (about 0.86 pF) and COUT 9.8 x 9.8 um, and the
level above LG 500 pH, LE 33 pH and LD 230 pH, each with the comment "from make size". The core
writer's description promised a test comparing the two that did not exist.

**Cause.** The schematic was filled in from an earlier run of the search, before its restart
rounds were added; the search moved and nothing compared the product with it.

**Fix.** lna_core now holds CIN 19.9 x 19.9 um and COUT 9.01 x 9.01 um, and the level above
LG 501 pH, LE 29.6 pH and LD 219 pH. tests/test_size.py compares every core device of the
schematic's netlist with what hacvar.core writes for the sizes in build/size/, and the level
above's inductors and reference current with them; `make test` runs `make size` first. With the
new sizes at tt (`signoff sim signoff/hacvar.toml sparams|noise --corner tt --samples 0`):
S21 15.98 dB, S11 -12.41 dB, K 1.51, NF 2.10 dB; before, 15.93 dB, -12.19 dB, 1.53 and 2.11 dB.
