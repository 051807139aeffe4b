* ring: does ringing inside the cascode decay? Kicks into X and B2, 50 ohm ports, transient
* K and B1 see only the ports, and only up to 60 GHz; AC and noise linearise an unstable bias
* without complaint. This deck holds the powered macro at its operating point with both ports
* terminated in 50 ohm (DC-free: the macro's CIN and COUT block), prints that point, then runs
* a transient with steps of at most 0.25 ps in which two short current kicks (0.3 mA, 1 ps
* rise, 1 ps flat, 1 ps fall: 0.6 fC, some 15 mV at X) strike X at 20 ps and B2 at 1.53 ns.
* It writes ring.txt; the post step (hacvar.ring) takes the peak-to-peak of v(x) and v(b2),
* each less a quadratic fit, 5 to 105 ps after each kick (early) and 1.40 to 1.50 ns after it
* (late), and prints ring_decay_ratio, the worst late over early of the four, with the
* dominant ringing frequency ring_freq_ghz and the largest early swing ring_kick_pp_mv.
.include ../spice/hacvar.spice
Vdd vdd 0 dc {vdd}
Iref 0 iref dc {iref_bias}
* the ports: 50 ohm to ground through zero-volt sources, as in the S-parameter bench
Vs1 s1 0 dc 0
Rs1 s1 rfin 50
Vs2 s2 0 dc 0
Rs2 s2 rfout 50
* the kicks: from ground into the node; each passes a zero-volt ammeter so that the post step
* finds its moment in the record. 0.3 mA keeps the swing within the linear range (the ratio
* is the same at 0.15 mA); 3 ps in all keeps the kick's spectrum flat past 150 GHz
Ikx 0 kx dc 0 pulse(0 0.3m 20p 1p 1p 1p)
Vkx kx xdut.xcore.x dc 0
Ikb 0 kb dc 0 pulse(0 0.3m 1530p 1p 1p 1p)
Vkb kb xdut.xcore.b2 dc 0
xdut rfin rfout vdd 0 iref hacvar
.include ../spice/nodesets.spice
* trapezoidal integration: it neither damps nor excites a mode (its map keeps |z| < 1 exactly
* when Re(s) < 0), so the record decays or grows as the circuit does; Gear would damp a
* 130 GHz ring at these steps and could hide a weakly growing one
.option method=trap
.save v(xdut.xcore.x) v(xdut.xcore.b2) i(vkx) i(vkb) v(xdut.xcore.b1) v(xdut.e1) v(xdut.c2) i(vdd)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
* the operating point the kicks start from: Q1's and Q2's VBE and VCE
let idd_op_ma = -i(vdd) * 1000
let q1_vbe = v(xdut.xcore.b1) - v(xdut.e1)
let q1_vce = v(xdut.xcore.x) - v(xdut.e1)
let q2_vbe = v(xdut.xcore.b2) - v(xdut.xcore.x)
let q2_vce = v(xdut.c2) - v(xdut.xcore.x)
print idd_op_ma q1_vbe q1_vce q2_vbe q2_vce
* 3.04 ns: each kick is followed by 1.5 ns or more; steps of at most 0.25 ps (30 a period at 130 GHz)
tran 0.25p 3.04n 0 0.25p
wrdata ring.txt v(xdut.xcore.x) v(xdut.xcore.b2) i(vkx) i(vkb)
.endc
.end
