# A crossing's operating point went to NaN from the nodesets

**Seen.** `make crossings` on the final sizes stopped at slow with every wire load halved, on the
schematics: "DC solution failed" with every node at NaN, then "Transient op failed, timestep too
small". Every sign-off bench at the four corners, on the extraction, found its operating point.
Once the retry below was in, every slow case on the schematics took it, and none on the
extraction did.

**Cause.** The nodesets (spice/nodesets.spice) start Newton's iteration near the bias, and at
125 C with this set of wire loads that start diverged. From zero, dynamic gmin stepping reached the
same bias (8.05 mA) that the other slow cases have, and so did a gmin of 1e-10 with the nodesets.

**Fix.** hacvar.crossings runs such a case once more without the nodesets (rshunt stays), and the
table marks it "(no nodesets)". The sign-off benches keep their nodesets, which the cold and fast
corners were given for (R11).
