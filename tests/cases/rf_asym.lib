* Asymmetric, non-reciprocal two-port (test network of the rf contract):
* series R into a shunt C, a transconductance to a resistive output, and a
* feedback capacitor, so S11 != S22 and S21 != S12 at every frequency.
.subckt asym a b
rs a m 20
cm m 0 0.15p
gm b 0 m 0 40m
ro b 0 150
cf m b 10f
.ends asym
