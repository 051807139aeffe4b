* gainstep: hacvar's two gain states, then GLO switching them under a 24 GHz tone
* -40 dBm available from 50 ohm is 6.325 mV peak EMF
vp1 ep1 0 dc 0 ac 1 sin(0 6.3246m 24g)
vp2 ep2 0 dc 0 ac 0
* GLO rises at 2 ns and falls at 32 ns, 100 ps edges
vsel sel 0 dc 0 pulse(0 1 2n 100p 100p 30n 100n)
.include gainstep_states.spice
.control
alter vsel dc=0
save v(rfout) v(eglo)
tran 1.5p 62n 0 1.5p
wrdata gs_tran.txt v(rfout) v(eglo)
.endc
.end
