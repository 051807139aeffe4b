* gainstep: hacvar's two gain states, then gain_ctrl switching them under a 24 GHz tone
* -40 dBm available from 50 ohm is 6.325 mV peak EMF
vp1 ep1 0 dc 0 ac 1 sin(0 6.3246m 24g)
vp2 ep2 0 dc 0 ac 0
vsel sel 0 dc 0
* GLO's driver: vsel at {vddd} for the two states (a control block can alter a source's value but cannot
* read a parameter), plus gain_ctrl's glo for the transient, where vsel stays at 0
eglo eglo 0 poly(2) sel 0 glo_logic 0 0 {vddd} 1
.include gainstep_states.spice

* gain_ctrl joins the circuit for the transient alone (logic=1 and reset), because Icarus's engine runs
* once in an ngspice process and every analysis would start it anew.
.param logic=0
.if (logic == 1)
* gain_ctrl at its own parameters (build/logic, make logic-rtl) on the sequencer's 5 ns clock, rising at 2 ns.
* One request and one gap: after a reset from 0.3 to 0.8 ns, the request raised in the chirp is taken at the
* gap's first edge (22 ns), and its return 30 ns later, still inside the take window. rst_n starts high
* because Icarus sees no edge on an input that d_cosim holds low from time 0.
vclk clk 0 pulse(0 {vddd} 1.95n 100p 100p 2.4n 5n)
vrst rst_n 0 pwl(0 {vddd} 0.25n {vddd} 0.35n 0 0.75n 0 0.85n {vddd})
vreq gain_req 0 pwl(0 {vddd} 39.45n {vddd} 39.55n 0)
vgap chirp_gap 0 pwl(0 0 19.45n 0 19.55n {vddd})

* every bridge and d_cosim delay is set, since XSPICE defaults them to 1 ns
aline [clk rst_n gain_req chirp_gap] [clk_d rst_n_d gain_req_d chirp_gap_d] logic_in
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
actrl [clk_d rst_n_d gain_req_d chirp_gap_d] [glo_d ready_d late_d] gain_ctrl
.model gain_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/gain_ctrl.vvp"] delay=100p
aglo [glo_d] [glo_logic] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1e-15
+ t_rise=100p t_fall=100p
.else
vlogic glo_logic 0 0
.endif

.control
alterparam logic=1
reset
save v(rfout) v(eglo)
tran 1.5p 82n 0 1.5p
wrdata gs_tran.txt v(rfout) v(eglo)
.endc
.end
