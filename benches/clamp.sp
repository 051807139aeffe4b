* clamp: esd_clamp alone, unpowered, a positive 0.5 A pulse straight into VDD with VSS grounded
* 0.2 ns rise, 1 ns flat, 0.2 ns fall, run to 5 ns. Nothing else holds the rail, so the peak is the
* clamp's own: CDD and the drain junctions until the trigger drives MCL's gate, then MCL's on-voltage.
* Prints vdd_peak and the gate's voltage at that moment; the waveforms go to clamp.txt.
.param ipulse=0.5
Ipulse 0 vdd pwl(0 0 0.2n {ipulse} 1.2n {ipulse} 1.4n 0)
Rvdd vdd 0 1e9
xdut vdd 0 esd_clamp
.option method=gear reltol=1e-4
.save v(vdd) v(xdut.g) v(xdut.rc)
.control
set wr_singlescale
set wr_vecnames
tran 1p 5n
meas tran vdd_peak max v(vdd)
meas tran t_vdd_peak max_at v(vdd)
meas tran gate_at_vdd_peak find v(xdut.g) at=$&t_vdd_peak
meas tran vdd_flat find v(vdd) at=1n
wrdata clamp.txt v(vdd) v(xdut.g) v(xdut.rc)
.endc
.end
