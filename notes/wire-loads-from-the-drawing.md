# Wire loads of the floorplan sketch were a third of the drawing's

**Seen.** The first wire loads were sized from a floorplan sketch's wire lengths: 2 to 12 fF a
net, from the metal of the straps between devices. The first drawing of lna_core extracted 15 to
35 fF a net to ground, and 14 to 23 fF between the base, emitter and collector nets of Q1 and Q2.

**Cause.** The sketch counted straps only. Most of the drawing's capacitance sits in the
transistors' own contact metal and the via stacks that take each npn13G2's emitter, base and
collector strips up to the straps: those couple B1 to E1, E1 to X and B2 to X across each
device. The kit's npn13G2 model does not hold that metal.

**Fix.** The wire loads now are the first drawing's extraction per net pair, rounded up by about
a tenth, and the corners were closed again on them. The redrawn core (after the new sizes)
extracts under every wire load; the README's table compares them.
