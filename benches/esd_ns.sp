* esd_ns: negative charged-device pulse (NS) into RFIN, VSS grounded, the part unpowered
* An ideal current source draws 0 to -ipulse (0.5 A unless a row's at sets it) out of RFIN: 0.2 ns rise, 1 ns flat, 0.2 ns fall,
* run to 5 ns. VDD, IREF and RFOUT float (1 Gohm to VSS): the corner's vdd feeds nothing (R1).
* Prints vbe_rev_max, the most that Q1's emitter rises above its base (E1 - B1), once, and the
* RF pad's most negative voltage. The waveforms go to esd_ns.txt in the run folder (for plots).
.include ../spice/hacvar.spice
.param ipulse=0.5
Ipulse 0 rfin pwl(0 0 0.2n {-ipulse} 1.2n {-ipulse} 1.4n 0)
Rvdd vdd 0 1e9
Riref iref 0 1e9
Rout rfout 0 1e9
* GLO held low through 1 kohm, as a core-logic driver would: the high gain, which the specification's rows judge
Vglo eglo 0 dc 0
Rglo eglo glo 1k
xdut rfin rfout vdd 0 iref glo hacvar
.option method=gear reltol=1e-4
.save v(rfin) v(vdd) v(xdut.xlna.e1) v(xdut.xlna.xcore.b1)
.control
set wr_singlescale
set wr_vecnames
tran 1p 5n
let vbe_rev = v(xdut.xlna.e1) - v(xdut.xlna.xcore.b1)
meas tran vbe_rev_max max vbe_rev
meas tran rfin_min min v(rfin)
wrdata esd_ns.txt v(rfin) v(vdd) vbe_rev
.endc
.end
