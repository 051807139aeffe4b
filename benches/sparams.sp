* sparams: S-parameters of hacvar from 1 to 60 GHz, each port driven in turn from 50 ohm
* Two AC sweeps of 1181 linear points (50 MHz apart); the post step (hacvar.post sparams)
* builds the two-port, writes hacvar.s2p, and prints s21_db, s11_max_db, k_min, b1_min,
* s22_db and s12_db, each once. The operating point it ran on is printed first (R9, R11).
.include ../spice/hacvar.spice
Vdd vdd 0 dc {vdd}
Iref 0 iref dc {iref_bias}
Vs1 s1 0 dc 0 ac 1
Rs1 s1 rfin 50
Vs2 s2 0 dc 0 ac 0
Rs2 s2 rfout 50
xdut rfin rfout vdd 0 iref hacvar
.include ../spice/nodesets.spice
.control
set wr_singlescale
set wr_vecnames
op
* the operating point it ran on: supply current, Q1's and Q2's VBE, VCE and current per emitter
let idd_op_ma = -i(vdd) * 1000
let q1_vbe = v(xdut.xcore.b1) - v(xdut.e1)
let q1_vce = v(xdut.xcore.x) - v(xdut.e1)
let q1_ic_per_emitter_ma = @q.xdut.xcore.xq11.qnpn13g2[ic] * 1000 / 4
let q2_vbe = v(xdut.xcore.b2) - v(xdut.xcore.x)
let q2_vce = v(xdut.c2) - v(xdut.xcore.x)
let q2_ic_per_emitter_ma = @q.xdut.xcore.xq21.qnpn13g2[ic] * 1000 / 8
print idd_op_ma q1_vbe q1_vce q1_ic_per_emitter_ma q2_vbe q2_vce q2_ic_per_emitter_ma
ac lin 1181 1e9 60e9
wrdata sp_port1.txt v(rfin) v(rfout)
alter vs1 acmag=0
alter vs2 acmag=1
ac lin 1181 1e9 60e9
wrdata sp_port2.txt v(rfin) v(rfout)
.endc
.end
