* gainstep_ac: hacvar's two gain states without the transient, for the step's mismatch samples
vp1 ep1 0 dc 0 ac 1
vp2 ep2 0 dc 0 ac 0
vsel sel 0 dc 0
.include gainstep_states.spice
.end
