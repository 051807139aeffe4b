* gainstep: hacvar's two gain states and the switching between them
* S-parameters from 0.1 to 60 GHz and noise at 24 GHz in the high gain (GLO held at 0) and the
* low gain (GLO at vddd), each through 1 kohm, then a transient: a -40 dBm tone at 24 GHz from
* 50 ohm while GLO rises at 2 ns and falls at 32 ns (100 ps edges), to 62 ns. The post step
* (hacvar.gainstep) prints the step, the low gain's figures and both edges' settle times.
* -40 dBm available from 50 ohm: 6.325 mV peak EMF
vp1 ep1 0 dc 0 ac 1 sin(0 6.3246m 24g)
vp2 ep2 0 dc 0 ac 0
vsel sel 0 dc 0 pulse(0 1 2n 100p 100p 30n 100n)
.include gainstep_states.spice
.control
alter vsel dc=0
save v(rfout) v(eglo)
tran 1.5p 62n 0 1.5p
wrdata gs_tran.txt v(rfout) v(eglo)
.endc
.end
