* ind_q15: a lumped inductor with a Q of 15 at 24 GHz, the specification's inductor model.
* Z = j w L + R with R = 2 pi 24 GHz L / 15, so that w L / R = 15 at 24 GHz.
* R is an ordinary (noisy) resistor: the inductor's loss adds thermal noise at the
* circuit's temperature, as a real spiral's would.
.subckt ind_q15 A B L=100p
L1 A M {L}
R1 M B {2*3.14159265358979*24e9*L/15}
.ends ind_q15
