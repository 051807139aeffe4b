* gainstep_ac: hacvar's two gain states without the transient, for the step's mismatch samples
vp1 ep1 0 dc 0 ac 1
vp2 ep2 0 dc 0 ac 0
vsel sel 0 dc 0
* GLO's driver is a VCVS of gain {vddd} on vsel, because a control block can alter a source's value but
* cannot read a parameter
eglo eglo 0 sel 0 {vddd}
.include gainstep_states.spice
.end
