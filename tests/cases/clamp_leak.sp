* clamp_leak: esd_clamp at a steady @VDD@ V supply, operating point.
.lib cornerMOShv.lib @MOS@
.lib cornerRES.lib @RES@
.lib cornerCAP.lib @CAP@
.lib cornerDIO.lib @DIO@
.temp @TEMP@
.include @CELL@
X1 VDD VSS esd_clamp
VSUP VDD 0 @VDD@
VGND VSS 0 0
.control
op
let isup = -i(vsup)
let iclamp = @n.x1.xmcl.nsg13_hv_nmos[ids]
let ipmos = @n.x1.xmp.nsg13_hv_pmos[ids]
print isup iclamp ipmos v(x1.g) v(x1.rc)
.endc
.end
