* 6.02 dB pi pad at 400 K (126.85 C): its own noise follows its temperature, the source stays at 290 K
* Expected: F = 1 + (L^2 - 1) T / T0 = 1 + 3 * 400 / 290 = 5.1379, NF = 7.1079 dB (at 290 K it would be L^2, 6.0206 dB)
.include rf_pad6.lib
x1 rfin rfout pad6
vin ein 0 dc 0 ac 1
rsrc ein rfin 50 noisy=0
rload rfout 0 50 noisy=0
.temp 126.85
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
