* 6.02 dB pi pad, sub-GHz grid from 0.2 GHz (short of the contract's 0.1 GHz): the post step must fail
.include rf_pad6.lib
x1 rfin rfout pad6
vp1 ep1 0 dc 0 ac 1
rp1 ep1 rfin 50
vp2 ep2 0 dc 0 ac 0
rp2 ep2 rfout 50
.control
set wr_singlescale
set wr_vecnames
ac lin 1000 1e9 60e9
wrdata sp_port1.txt v(rfin) v(rfout)
alter vp1 acmag=0
alter vp2 acmag=1
ac lin 1000 1e9 60e9
wrdata sp_port2.txt v(rfin) v(rfout)
* below 1 GHz the pad is made a 12.04 dB pad (L = 4: shunt arms 83.333 ohm, series 93.75 ohm), so that the
* sub-GHz figure can only come from the sub-GHz files: K = (L^2 + L^-2) / 2 = 8.03125 there, 2.125 above
alter r.x1.rsh1 = 83.3333333333
alter r.x1.rser = 93.75
alter r.x1.rsh2 = 83.3333333333
alter vp1 acmag=1
alter vp2 acmag=0
ac dec 200 0.2e9 1e9
wrdata sp_sub_port1.txt v(rfin) v(rfout)
alter vp1 acmag=0
alter vp2 acmag=1
ac dec 200 0.2e9 1e9
wrdata sp_sub_port2.txt v(rfin) v(rfout)
.endc
.end
