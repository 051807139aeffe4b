* power: supply power of hacvar, VDD plus the reference current, both ports terminated in 50 ohm
* From its operating point (every source at its value, no ramp), a 2 ns transient with 1 ps
* steps; the supply current is averaged from 1 to 2 ns. The post step (hacvar.post power)
* prints power_mw = VDD * (Idd + Iref) once. The operating point is printed first (R9, R11).
.include ../spice/hacvar.spice
* VDD through the level above's supply line, with no decoupling outside the macro
.include ../spice/supply.spice
Vdd src 0 dc {vdd}
xsupply src vdd supply_line
Iref 0 iref dc {iref_bias}
rp1 rfin 0 50
rp2 rfout 0 50
* GLO held low through 1 kohm, as a core-logic driver would: the high gain, which the specification's rows judge
Vglo eglo 0 dc 0
Rglo eglo glo 1k
xdut rfin rfout vdd 0 iref glo hacvar
.include ../spice/nodesets.spice
.include ../spice/oppoint.spice
.control
set numdgt=12
tran 1p 2n 0 1p
meas tran idd_mean avg i(vdd) from=1n to=2n > power_meas.log
let vdd_v = @vdd[dc]
let iref_a = @iref[dc]
print idd_mean vdd_v iref_a > power.txt
.endc
.end
