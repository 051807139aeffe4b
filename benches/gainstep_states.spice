* The gain step's circuit and both states' small-signal runs, shared by gainstep and gainstep_ac.
* The including deck defines the port sources vp1 and vp2, the state source vsel (1 selects the low gain)
* and GLO's driver eglo, which holds vsel's state at {vddd}.
.include ../spice/hacvar.spice
* VDD through the level above's supply line, with no decoupling outside the macro
.include ../spice/supply.spice
Vdd src 0 dc {vdd}
xsupply src vdd supply_line
Iref 0 iref dc {iref_bias}

* ports, noiseless: the post step counts the source at 290 K
rp1 ep1 rfin 50 noisy=0
rp2 ep2 rfout 50 noisy=0

* GLO from a core-logic driver at {vddd} through 1 kohm
Rglo eglo glo 1k
xdut rfin rfout vdd 0 iref glo hacvar

* The nodesets hold the high gain's switch (BS at VSS), and the low gain's operating point starts from them as well.
.include ../spice/nodesets.spice
.include ../spice/oppoint.spice

.control
set wr_singlescale
set wr_vecnames

* high gain
alter vsel dc=0
alter vp1 acmag=1
alter vp2 acmag=0
ac lin 1181 1e9 60e9
wrdata gs_high_port1.txt v(rfin) v(rfout)
alter vp1 acmag=0
alter vp2 acmag=1
ac lin 1181 1e9 60e9
wrdata gs_high_port2.txt v(rfin) v(rfout)
alter vp1 acmag=1
alter vp2 acmag=0
ac dec 200 0.1e9 1e9
wrdata gs_high_sub_port1.txt v(rfin) v(rfout)
alter vp1 acmag=0
alter vp2 acmag=1
ac dec 200 0.1e9 1e9
wrdata gs_high_sub_port2.txt v(rfin) v(rfout)
alter vp1 acmag=1
alter vp2 acmag=0
noise v(rfout) vp1 lin 1 24e9 24e9
wrdata gs_high_noise.txt inoise_spectrum

* low gain
alter vsel dc=1
op
let vddd_v = v(eglo)
let vdd_v = @vdd[dc]
let idd_mean = i(vdd)
let iref_a = @iref[dc]
let bs_b2_mv = (v(xdut.xlna.xcore.bs) - v(xdut.xlna.xcore.b2)) * 1000
print vddd_v vdd_v idd_mean iref_a bs_b2_mv > gs_low_op.txt
ac lin 1181 1e9 60e9
wrdata gs_low_port1.txt v(rfin) v(rfout)
alter vp1 acmag=0
alter vp2 acmag=1
ac lin 1181 1e9 60e9
wrdata gs_low_port2.txt v(rfin) v(rfout)
alter vp1 acmag=1
alter vp2 acmag=0
ac dec 200 0.1e9 1e9
wrdata gs_low_sub_port1.txt v(rfin) v(rfout)
alter vp1 acmag=0
alter vp2 acmag=1
ac dec 200 0.1e9 1e9
wrdata gs_low_sub_port2.txt v(rfin) v(rfout)
alter vp1 acmag=1
alter vp2 acmag=0
noise v(rfout) vp1 lin 1 24e9 24e9
wrdata gs_low_noise.txt inoise_spectrum
alter vsel dc=0
.endc
