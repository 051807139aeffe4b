* power contract broken by the current's sign: the deck averages -i(vdd) on a light load
* (1.5 V into 15 kohm, 0.1 mA), so idd_mean = +0.1 mA and the formula gives
* -0.15 + 0.75 = +0.6 mW, positive although the sign is wrong (the right figure is
* 0.15 + 0.75 = 0.9 mW): the post step must fail on idd_mean's sign
vdd vdd 0 dc 1.5
rload vdd 0 15k
iref 0 ref dc 0.5m
rref ref 0 1k
.control
set numdgt=12
op
tran 10p 20n
let idd_flipped = -i(vdd)
meas tran idd_mean avg idd_flipped from=10n to=20n > power_meas.log
let vdd_v = @vdd[dc]
let iref_a = @iref[dc]
print idd_mean vdd_v iref_a > power.txt
.endc
.end
