# Post step: a wrong supply sign could still give a positive power

**Seen.** two decks with a sign error passed `python3 -m hacvar.post power`:
tests/cases/power_negvdd.cir (`vdd 0 vdd dc -1.5`: vdd_v = -1.5 V, idd_mean = +10 mA) printed
14.25 mW instead of 15.75 mW; tests/cases/power_light_flipped.cir (the deck averages -i(vdd) on a
0.1 mA load) printed +0.6 mW instead of 0.9 mW.

**Cause.** the only sign check was power_mw > 0. With vdd_v negative both terms flip, and on a
light load the iref term (vdd_v * iref_a) outweighs a flipped supply term.

**Fix.** post's power step now also requires vdd_v > 0 and idd_mean < 0 (vdd sources current,
which ngspice reports negative), before the power is formed; stated in hacvar/rf.py's docstring.
tests/test_rf.py::test_power_wrong_sign covers both decks.
