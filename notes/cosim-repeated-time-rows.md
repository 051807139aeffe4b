# gain_ctrl bench: wrdata repeated a time

**Seen.** the first full run of the gain_ctrl bench stopped with "gain_ctrl.txt: time does not rise
strictly". 352 of its 827231 rows repeated the time of the row before, every one at an input's
PWL corner (969.95 ns, 1019.95 ns, ...), and the log held 49 lines "XSPICE time is behind vtime"
from d_cosim at the same times.

**Cause.** after a breakpoint ngspice takes steps of some 1e-17 s, far under the ten digits that
wrdata prints, so two rows print the same time. Their values differ by what such a step moves
(2.7e-7 V on an input's 100 ps edge). d_cosim's message is the same step seen from Icarus: the
step does not advance its time.

**Fix.** the bench's reader (`hacvar.gainctrl.read_record`) drops a row that repeats the time
before it and still fails on time that falls back, a step over the limit, a cut or garbled row.
tests/test_gainctrl.py (test_repeated_time_is_dropped, test_garbled_record_fails) covers it.
