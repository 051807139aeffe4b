* power contract broken by the supply's sign: vdd written from 0 to node vdd with -1.5 V.
* Node vdd is at +1.5 V as in power_rload.cir (150 ohm, 10 mA), but ngspice now reports
* vdd_v = -1.5 V and idd_mean = +10 mA, and the formula gives +14.25 mW instead of
* 15.75 mW: the post step must fail (vdd_v and idd_mean have the wrong sign)
vdd 0 vdd dc -1.5
rload vdd 0 150
iref 0 ref dc 0.5m
rref ref 0 1k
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
