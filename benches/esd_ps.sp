* esd_ps: positive charged-device pulse (PS) into RFIN, VSS grounded, the part unpowered
* An ideal current source forces 0 to +ipulse (0.5 A unless a row's at sets it) into RFIN: 0.2 ns rise, 1 ns flat, 0.2 ns fall,
* run to 5 ns. VDD, IREF and RFOUT float (1 Gohm to VSS): the corner's vdd feeds nothing (R1).
* The pulse reaches the rail through JVT; the clamp with CDD holds it. Prints vdd_peak, the
* clamp gate's voltage at that moment (R4), and vbe_rev_max: at the pulse's fall CIN, charged
* during the pulse, drives B1 below E1 (R5). The waveforms go to esd_ps.txt (for plots).
.include ../spice/hacvar.spice
.param ipulse=0.5
Ipulse 0 rfin pwl(0 0 0.2n {ipulse} 1.2n {ipulse} 1.4n 0)
Rvdd vdd 0 1e9
Riref iref 0 1e9
Rout rfout 0 1e9
* GLO held low through 1 kohm, as a core-logic driver would: the high gain, which the specification's rows judge
Vglo eglo 0 dc 0
Rglo eglo glo 1k
xdut rfin rfout vdd 0 iref glo hacvar
.option method=gear reltol=1e-4
.save v(rfin) v(vdd) v(xdut.xlna.e1) v(xdut.xlna.xcore.b1) v(xdut.xclamp.g)
.control
set wr_singlescale
set wr_vecnames
tran 1p 5n
meas tran vdd_peak max v(vdd)
meas tran t_vdd_peak max_at v(vdd)
meas tran gate_at_vdd_peak find v(xdut.xclamp.g) at=$&t_vdd_peak
let vbe_rev = v(xdut.xlna.e1) - v(xdut.xlna.xcore.b1)
meas tran vbe_rev_max max vbe_rev
meas tran rfin_peak max v(rfin)
wrdata esd_ps.txt v(rfin) v(vdd) vbe_rev v(xdut.xclamp.g)
.endc
.end
