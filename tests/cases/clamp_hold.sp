* clamp_hold: how long the trigger holds the clamp on. The PS jig with the
* 0.5 A flat stretched to @TFLAT@ s (macro unpowered, VDD 1 Gohm to VSS).
.lib cornerMOShv.lib @MOS@
.lib cornerRES.lib @RES@
.lib cornerCAP.lib @CAP@
.lib cornerDIO.lib @DIO@
.temp @TEMP@
.include @CELL@
.option method=gear reltol=1e-4
XD VDD PAD VSS diodevdd_4kv m=1
X1 VDD VSS esd_clamp
RUNPOW VDD VSS 1G
VGND VSS 0 0
IPS 0 PAD PWL(0 0 0.2n 0.5 @TFLAT@ 0.5)
.control
tran 10p @TSTOP@
wrdata @OUT@ v(vdd) v(x1.g) v(x1.rc)
.endc
.end
