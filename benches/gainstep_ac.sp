* gainstep_ac: the gain step's small-signal part alone, for the step's mismatch samples
* S-parameters from 0.1 to 60 GHz and noise at 24 GHz in the high gain (GLO held at 0) and the
* low gain (GLO at vddd), each through 1 kohm. The post step (hacvar.gainstep --ac) prints the
* step and the low gain's figures.
vp1 ep1 0 dc 0 ac 1
vp2 ep2 0 dc 0 ac 0
vsel sel 0 dc 0
.include gainstep_states.spice
.end
