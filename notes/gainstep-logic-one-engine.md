# gainstep with the logic: one Icarus engine for a whole deck

**Seen.** with gain_ctrl's d_cosim placed in benches/gainstep.sp, the run printed "This VVP
simulation has already run and can not be reused" and "Warning: mismatched XSPICE/co-simulator
input counts: 4/0" before every analysis after the first (the operating point), and signoff voided
it. The transient then ran with the controller dead.

**Cause.** ngspice sets up every code model again for each analysis, and d_cosim then starts a new
Icarus run. Icarus's engine (libvvp) is global to the process and runs once, so only the deck's
first analysis gets the logic.

**Fix.** the logic sits in an `.if (logic == 1)` block, with `.param logic=0` and a 0 V source on
its output node otherwise. The small-signal runs see no d_cosim; the deck's last control block
runs `alterparam logic=1` and `reset`, which re-reads the circuit with the logic in it, and the
transient is the one analysis that starts Icarus. No `op` may come between the reset and the
transient. The reset also restores vsel, so the transient starts in the high gain.
