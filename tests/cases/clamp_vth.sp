* clamp_vth: threshold of one esd_clamp clamp unit (sg13_hv_nmos 100/0.45 um,
* ng=10) at Vds = 0.1 V, from the model's own operating-point output.
.lib cornerMOShv.lib @MOS@
.temp @TEMP@
VD D 0 0.1
VG G 0 0.7
XM D G 0 0 sg13_hv_nmos w=100u l=0.45u ng=10 m=1
.control
op
print @n.xm.nsg13_hv_nmos[vth]
.endc
.end
