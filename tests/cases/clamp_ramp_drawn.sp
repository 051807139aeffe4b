* clamp_ramp_drawn: power-up ramp of the drawn clamp's extraction, VDD from 0 to @VDD@ V in @TRAMP@.
* The extraction renames MCL's fingers, so the supply current stands in for MCL's drain current.
* Placeholders @...@ are filled by tests/test_esd_clamp.py.
.lib cornerMOShv.lib @MOS@
.lib cornerRES.lib @RES@
.lib cornerCAP.lib @CAP@
.lib cornerDIO.lib @DIO@
.temp @TEMP@
.include @CELL@
.option method=gear reltol=1e-4
X1 VDD VSS esd_clamp
VSUP VDD 0 PWL(0 0 @TRAMP@ @VDD@)
VGND VSS 0 0
.control
save v(vdd) v(x1.g) v(x1.rc) i(vsup)
tran 1n @TSTOP@
let isup = -i(vsup)
wrdata @OUT@ v(vdd) v(x1.g) v(x1.rc) isup
.endc
.end
