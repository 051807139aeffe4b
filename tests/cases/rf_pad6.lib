* 6.02 dB matched resistive pi pad for 50 ohm (test network of the rf contract)
* Voltage loss L = 2 (20 log10 2 = 6.0206 dB): shunt arms 50 (L+1)/(L-1) = 150 ohm,
* series arm 50 (L^2-1)/(2L) = 37.5 ohm, so either port sees exactly 50 ohm when the
* other is terminated in 50 ohm: S11 = S22 = 0, S21 = S12 = 1/L = 0.5.
.subckt pad6 a b
rsh1 a 0 150
rser a b 37.5
rsh2 b 0 150
.ends pad6
