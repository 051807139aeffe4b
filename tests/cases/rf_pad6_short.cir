* 6.02 dB pi pad, grid stopping at 30 GHz (short of the contract's 60 GHz): the post step must fail
.include rf_pad6.lib
x1 rfin rfout pad6
vp1 ep1 0 dc 0 ac 1
rp1 ep1 rfin 50
vp2 ep2 0 dc 0 ac 0
rp2 ep2 rfout 50
.control
set wr_singlescale
set wr_vecnames
ac lin 1000 1e9 30e9
wrdata sp_port1.txt v(rfin) v(rfout)
alter vp1 acmag=0
alter vp2 acmag=1
ac lin 1000 1e9 30e9
wrdata sp_port2.txt v(rfin) v(rfout)
alter vp1 acmag=1
alter vp2 acmag=0
ac dec 200 0.1e9 1e9
wrdata sp_sub_port1.txt v(rfin) v(rfout)
alter vp1 acmag=0
alter vp2 acmag=1
ac dec 200 0.1e9 1e9
wrdata sp_sub_port2.txt v(rfin) v(rfout)
.endc
.end
