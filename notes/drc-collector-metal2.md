# M2.f between Q1's collector block and the cell's emitter plate

**Seen.** The core redrawn with Q1 as four npn13G2 of Nx=6 failed DRC: four M2.f markers, one a
Q1 instance (Metal2 wider than 5 um with a parallel run over 10 um needs 0.6 um of space).

**Cause.** The script joined each Q1 collector to the X band with one solid Metal2 block, which
counts as a wide line. It sat 0.27 um above the npn13G2 cell's own Metal2 emitter plate. With
Nx=4 the parallel run was 7.4 um, under the rule's 10 um. With Nx=6 it is 11 um.

**Fix.** The collector now gets a Metal2 strip on its contacts and 1 um fingers every 3 um up
to the X band. No wide line faces the emitter plate. DRC and LVS are clean.
