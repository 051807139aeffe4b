* 6.02 dB pi pad at 290 K (16.85 C): noise by the noise contract; NF equals the loss, 20 log10 2
.include rf_pad6.lib
x1 rfin rfout pad6
vin ein 0 dc 0 ac 1
rsrc ein rfin 50 noisy=0
rload rfout 0 50 noisy=0
.temp 16.85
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
