* gainstep contract on an ideal gain step whose 15 ns lag cannot settle between GLO's edges
.param tau_lag=15n
.include gainstep_ideal.lib
.end
