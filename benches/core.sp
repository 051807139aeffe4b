* core: S-parameters of lna (the drawn core with its lumped inductors, no clamp), 0.1 to 60 GHz
.include ../spice/lna.spice
* VDD through the level above's supply line, with no decoupling outside the macro
.include ../spice/supply.spice
Vdd src 0 dc {vdd}
xsupply src vdd supply_line
Iref 0 iref dc {iref_bias}
vp1 ep1 0 dc 0 ac 1
rp1 ep1 rfin 50
vp2 ep2 0 dc 0 ac 0
rp2 ep2 rfout 50
* the same probe paths as the macro's benches, so the nodesets and the operating-point block serve here too
.subckt lna_bench RFIN RFOUT VDD VSS IREF GLO
xlna RFIN RFOUT VDD VSS IREF GLO lna
.ends lna_bench
* GLO held low through 1 kohm, as a core-logic driver would: the high gain, which the specification's rows judge
Vglo eglo 0 dc 0
Rglo eglo glo 1k
xdut rfin rfout vdd 0 iref glo lna_bench
.include ../spice/nodesets.spice
.include ../spice/oppoint.spice
.control
set wr_singlescale
set wr_vecnames
ac lin 1181 1e9 60e9
wrdata sp_port1.txt v(rfin) v(rfout)
alter vp1 acmag=0
alter vp2 acmag=1
ac lin 1181 1e9 60e9
wrdata sp_port2.txt v(rfin) v(rfout)
* below the band, where the supply line resonates with the macro's own capacitors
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
