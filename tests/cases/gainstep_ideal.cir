* gainstep contract on an ideal gain step whose gain settles with a 1 ns lag
.param tau_lag=1n
.include gainstep_ideal.lib
.end
