* noise: noise figure of hacvar at 24 GHz and from 20 to 28 GHz, 50 ohm source and load
* The source and the load are noiseless (noisy=0), so the output noise is the macro's own; the
* post step (hacvar.post noise) counts the source at 290 K whatever the corner's temperature and
* prints nf_db once. The operating point it ran on is printed first (R9, R11).
.include ../spice/hacvar.spice
* VDD through the level above's supply line, with no decoupling outside the macro
.include ../spice/supply.spice
Vdd src 0 dc {vdd}
xsupply src vdd supply_line
Iref 0 iref dc {iref_bias}
vin ein 0 dc 0 ac 1
rsrc ein rfin 50 noisy=0
rload rfout 0 50 noisy=0
* GLO held low through 1 kohm, as a core-logic driver would: the high gain, which the specification's rows judge
Vglo eglo 0 dc 0
Rglo eglo glo 1k
xdut rfin rfout vdd 0 iref glo hacvar
.include ../spice/nodesets.spice
.include ../spice/oppoint.spice
.control
set wr_singlescale
set wr_vecnames
noise v(rfout) vin lin 1 24e9 24e9
wrdata noise_24g.txt inoise_spectrum
noise v(rfout) vin lin 81 20e9 28e9
setplot previous
wrdata noise_sweep.txt inoise_spectrum
.endc
.end
