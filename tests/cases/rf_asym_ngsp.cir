* asymmetric two-port, port 1 at its input: ngspice's own S-parameter analysis
.include rf_asym.lib
x1 rfin rfout asym
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50
.control
set wr_singlescale
set wr_vecnames
sp lin 1000 1e9 60e9
wrdata sp_ngspice.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
