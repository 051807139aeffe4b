# Test case: the transient-op latch ran for minutes

**Seen.** tests/cases/log_optran_latch.cir (first cut) took 185 s in ngspice 45 before it
printed `Transient op finished successfully`; a 60 s test time-out killed it.

**Cause.** the two discontinuous behavioural inverters were identical (c1 = c2 = 1 pF). In the
transient operating point both nodes rise together to the 0.75 V threshold and then chatter
there, so the time step collapses over the whole 10 us optran run.

**Fix.** c2 = 2 pF. Node a crosses the threshold first, the latch settles (a = 1.5 V, b = 0) in
nanoseconds, and the run takes about 20 ms; the DC failure (Newton, gmin and source stepping)
is unchanged, since capacitors do not enter the DC solution. The deck now also carries the
power contract, so its only fault is the fallback in run.log.
