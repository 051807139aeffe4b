* 6 dB matched resistive pi pad for 50 ohm (test network of the rf contract)
* Voltage loss L = 10^(6/20); shunt arms 50 (L+1)/(L-1), series arm 50 (L^2-1)/(2L),
* so both ports see exactly 50 ohm when the other is terminated in 50 ohm.
.param lpad = 1.99526231496888
.subckt pad6 a b
rsh1 a 0 {50*(lpad+1)/(lpad-1)}
rser a b {50*(lpad*lpad-1)/(2*lpad)}
rsh2 b 0 {50*(lpad+1)/(lpad-1)}
.ends pad6
