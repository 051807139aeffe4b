* power contract on resistors (as power_rload.cir: 15.75 mW) beside a latch of two
* discontinuous behavioural inverters that has no DC solution reachable by Newton:
* plain Newton, gmin stepping and source stepping fail, and ngspice falls back to a
* transient operating point.  c2 is twice c1, so in that transient node a wins the
* race and the latch settles (a = 1.5 V, b = 0) within nanoseconds; with equal
* capacitors it chatters at the 0.75 V threshold and the run takes minutes.
* Every output file is valid: only run.log (stdout and stderr) shows the fallback.
vdd vdd 0 dc 1.5
rload vdd 0 150
iref 0 ref dc 0.5m
rref ref 0 1k
b1 0 a i = v(b) > 0.75 ? 0 : 1.5m
r1 a 0 1k
c1 a 0 1p
b2 0 b i = v(a) > 0.75 ? 0 : 1.5m
r2 b 0 1k
c2 b 0 2p
.control
set numdgt=12
op
tran 10p 20n
meas tran idd_mean avg i(vdd) from=10n to=20n > power_meas.log
let vdd_v = @vdd[dc]
let iref_a = @iref[dc]
print idd_mean vdd_v iref_a > power.txt
.endc
.end
