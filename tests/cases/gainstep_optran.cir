* gainstep contract on the ideal gain step beside log_optran_latch.cir's latch, which has no DC
* solution that Newton reaches: every file is valid, and only run.log shows the transient op
.param tau_lag=1n
.include gainstep_ideal.lib
b1 0 a i = v(b) > 0.75 ? 0 : 1.5m
r1 a 0 1k
c1 a 0 1p
b2 0 b i = v(a) > 0.75 ? 0 : 1.5m
r2 b 0 1k
c2 b 0 2p
.end
