* power contract on resistors: 1.5 V into 150 ohm (15 mW) and 0.5 mA of iref (0.75 mW)
vdd vdd 0 dc 1.5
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
