* symmetric latch of two discontinuous behavioural inverters: plain Newton,
* gmin stepping and source stepping fail, and ngspice falls back to a
* transient operating point (which stops at the metastable middle)
b1 0 a i = v(b) > 0.75 ? 0 : 1.5m
r1 a 0 1k
c1 a 0 1p
b2 0 b i = v(a) > 0.75 ? 0 : 1.5m
r2 b 0 1k
c2 b 0 1p
.control
op
.endc
.end
