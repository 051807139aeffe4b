* clamp_ps: PS event on esd_clamp, macro unpowered.
* +0.5 A (0.2 ns rise, 1 ns flat, 0.2 ns fall) forced into the RF pad, which
* reaches VDD through the kit's diodevdd_4kv; VDD is not driven (1 Gohm to VSS).
* Placeholders @...@ are filled by tests/test_esd_clamp.py.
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
IPS 0 PAD PWL(0 0 0.2n 0.5 1.2n 0.5 1.4n 0)
.control
tran 1p 5n
wrdata @OUT@ v(vdd) v(x1.g) v(x1.rc) v(pad)
.endc
.end
