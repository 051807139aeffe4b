* An ideal gain step on the gainstep contract: 50 ohm across the input, a VCVS of gain 4 (high gain)
* or 1 (low gain) behind 50 ohm at the output, and 5 kohm of noiseless feedback so that S12 is not
* zero. GLO's share of vddd, through a first-order lag of tau_lag, sets the gain: 4 - 3 v(ctl).
* The including deck sets tau_lag. Files as gainstep.sp writes them.
.param vddd=1.2 vdd=1.5
Vdd vdd 0 dc {vdd}
rdd vdd 0 150
Iref 0 iref dc 0.833333m
riref iref 0 1k
vp1 ep1 0 dc 0 ac 1 sin(0 6.3246m 24g)
rp1 ep1 rfin 50 noisy=0
vp2 ep2 0 dc 0 ac 0
rp2 ep2 rfout 50 noisy=0
vsel sel 0 dc 0 pulse(0 1 2n 100p 100p 30n 100n)
eglo eglo 0 sel 0 {vddd}
rglo eglo glo 1k
bctl cd 0 v = v(glo) / {vddd}
rlag cd ctl 1k noisy=0
clag ctl 0 {tau_lag * 1e-3}
rin rfin 0 50
bamp eo 0 v = v(rfin) * (4 - 3 * v(ctl))
rout eo rfout 50
rfb rfin rfout 5k noisy=0
vbs bs 0 dc 0.7
vb2 b2 0 dc 0.7005
.control
set wr_singlescale
set wr_vecnames
alter vsel dc=0
ac lin 1181 1e9 60e9
wrdata gs_high_port1.txt v(rfin) v(rfout)
alter vp1 acmag=0
alter vp2 acmag=1
ac lin 1181 1e9 60e9
wrdata gs_high_port2.txt v(rfin) v(rfout)
alter vp1 acmag=1
alter vp2 acmag=0
ac dec 200 0.1e9 1e9
wrdata gs_high_sub_port1.txt v(rfin) v(rfout)
alter vp1 acmag=0
alter vp2 acmag=1
ac dec 200 0.1e9 1e9
wrdata gs_high_sub_port2.txt v(rfin) v(rfout)
alter vp1 acmag=1
alter vp2 acmag=0
noise v(rfout) vp1 lin 1 24e9 24e9
wrdata gs_high_noise.txt inoise_spectrum
alter vsel dc=1
op
let vddd_v = v(eglo)
let vdd_v = @vdd[dc]
let idd_mean = i(vdd)
let iref_a = @iref[dc]
let bs_b2_mv = (v(bs) - v(b2)) * 1000
print vddd_v vdd_v idd_mean iref_a bs_b2_mv > gs_low_op.txt
ac lin 1181 1e9 60e9
wrdata gs_low_port1.txt v(rfin) v(rfout)
alter vp1 acmag=0
alter vp2 acmag=1
ac lin 1181 1e9 60e9
wrdata gs_low_port2.txt v(rfin) v(rfout)
alter vp1 acmag=1
alter vp2 acmag=0
ac dec 200 0.1e9 1e9
wrdata gs_low_sub_port1.txt v(rfin) v(rfout)
alter vp1 acmag=0
alter vp2 acmag=1
ac dec 200 0.1e9 1e9
wrdata gs_low_sub_port2.txt v(rfin) v(rfout)
alter vp1 acmag=1
alter vp2 acmag=0
noise v(rfout) vp1 lin 1 24e9 24e9
wrdata gs_low_noise.txt inoise_spectrum
alter vsel dc=0
save v(rfout) v(eglo)
tran 1.5p 62n 0 1.5p
wrdata gs_tran.txt v(rfout) v(eglo)
.endc
