# make size took half of CI's time

**Seen.** A clean-clone `.ci/run` took 30.3 minutes, over the 30 that CI may take, and 15.7 of
them were `make size`: 10.7 minutes in the first match, then 3.5 minutes in a second match,
because the supply filter chose RFIL 20 ohm where the search had started at 15 ohm.

**Cause.** The match is a serial Nelder-Mead search over six sizes, three corners a trial. It
started from the sizes of an early cut (LG 501 pH, LE 29.6 pH, LD 219 pH, RSH 800 ohm), so each
run spent its first round walking to the same point, and the filter's other RFIL forced the
second match.

**Fix.** The search now starts from the previous full search's result, with RFIL at 20 ohm. The
run then ends after the two rounds that convergence asks for, the second finding no point better
by 0.01 dB, and the filter keeps its pair. The sizes came out within 0.1% of the committed ones
and `make size` took 2.7 minutes (2026-12-23, with the clamp sized for 2 A).
