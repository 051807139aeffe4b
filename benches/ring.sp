* ring: does ringing inside the cascode decay? Kicks into X and B2, 50 ohm ports, transient
* K and B1 see only the ports, and only up to 60 GHz; AC and noise linearise an unstable bias
* without complaint (design review, case "an oscillation inside the cascode passes every row").
* The powered macro at its operating point, both ports in 50 ohm (DC-free: the macro's CIN and
* COUT block), prints that point, then runs a transient with steps of at most 0.25 ps in which
* two short current kicks strike X at 20 ps and B2 at 1.53 ns (0.3 mA, 1 ps rise, 1 ps flat,
* 1 ps fall: 0.6 fC, 6 mV peak at X and 7.5 mV at B2 at tt). It writes ring.txt; the post step
* (hacvar.post ring) takes the peak-to-peak of v(x) and v(b2), each less a quadratic fit, 5 to 105 ps
* after each kick (early) and 1.40 to 1.50 ns after it (late), and prints ring_decay_ratio (the
* worst late over early of the four), the least-damped ring's ring_freq_ghz and
* ring_damping_per_ns (matrix-pencil fit of the early response), and ring_kick_pp_mv.
.include ../spice/hacvar.spice
* VDD through the level above's supply line, with no decoupling outside the macro
.include ../spice/supply.spice
Vdd src 0 dc {vdd}
xsupply src vdd supply_line
Iref 0 iref dc {iref_bias}
* the ports: 50 ohm to ground through zero-volt sources, as in the S-parameter bench
Vs1 s1 0 dc 0
Rs1 s1 rfin 50
Vs2 s2 0 dc 0
Rs2 s2 rfout 50
* the kicks: from ground into the node; each passes a zero-volt ammeter so that the post step
* finds its moment in the record. 0.3 mA keeps the swing far inside VT (the figures agree
* within 3 % at 0.15 and 0.6 mA); 3 ps in all: its spectrum is within 20 % of flat to 150 GHz,
* and half at 280 GHz
Ikx 0 kx dc 0 pulse(0 0.3m 20p 1p 1p 1p)
Vkx kx xdut.xlna.xcore.x dc 0
Ikb 0 kb dc 0 pulse(0 0.3m 1530p 1p 1p 1p)
Vkb kb xdut.xlna.xcore.b2 dc 0
* GLO held low through 1 kohm, as a core-logic driver would: the high gain, which the specification's rows judge
Vglo eglo 0 dc 0
Rglo eglo glo 1k
xdut rfin rfout vdd 0 iref glo hacvar
.include ../spice/nodesets.spice
* trapezoidal integration: it neither damps nor excites a mode (its map keeps |z| < 1 exactly
* when Re(s) < 0), so the record decays or grows as the circuit does; Gear 2 would damp a
* 130 GHz ring by some 1.7 /ns at these steps and could hide a weakly growing one
.option method=trap
.control
set num_threads=1
.endc
* the operating point the kicks start from, printed (supply current, Q1's and Q2's VBE, VCE, IC)
.include ../spice/oppoint.spice
.control
set wr_singlescale
set wr_vecnames
* 3.04 ns: each kick is followed by 1.5 ns or more; steps of at most 0.25 ps (30 a period at
* 130 GHz, 20 at the 200 GHz cascode mode; at 0.125 ps the figures agree within 3 %)
tran 0.25p 3.04n 0 0.25p
wrdata ring.txt v(xdut.xlna.xcore.x) v(xdut.xlna.xcore.b2) i(vkx) i(vkb)
.endc
.end
