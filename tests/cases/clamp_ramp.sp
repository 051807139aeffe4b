* clamp_ramp: normal power-up of esd_clamp, 0 -> @VDD@ V in @TRAMP@ s,
* then held to @TSTOP@ s; the clamp must not fire. iclamp is the clamp's
* drain current from the model's operating-point output.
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
save v(vdd) v(x1.g) v(x1.rc) i(vsup) @n.x1.xmcl.nsg13_hv_nmos[ids]
tran 1n @TSTOP@
let isup = -i(vsup)
let iclamp = @n.x1.xmcl.nsg13_hv_nmos[ids]
wrdata @OUT@ v(vdd) v(x1.g) v(x1.rc) isup iclamp
.endc
.end
