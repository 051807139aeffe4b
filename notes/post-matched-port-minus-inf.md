# Post step: a perfectly matched port failed the sparams run

**Seen.** `python3 -m hacvar.post sparams` on the 6.02 dB pad (tests/cases/rf_pad6_sparams.cir)
exited 1 with `s11_max_db is -inf`.

**Cause.** the pad is matched exactly, so V(rfin) prints as 0.5 and S11 = 2 V / E - 1 = 0;
`rf.db20` returned 20 log10 0 = -inf, and post rejects any figure that is not finite.

**Fix.** `rf.db20` floors at `rf.DB_FLOOR` = -300 dB (|S| below 1e-15); the floor is stated in
hacvar/rf.py's docstring. tests/test_rf.py::test_pad_sparams covers it (s11_max_db and s22_db
now read -300).
