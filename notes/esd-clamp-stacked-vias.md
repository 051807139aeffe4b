# The clamp's first drawing: Via3 cut wrong where it stood on Via2

**Seen.** The first drawing of esd_clamp passed LVS but failed the kit's DRC with 28,860 V3.a
errors ("Min. and max. Via3 width: 0.19 um") over both transistor arrays. Every Via3 cut in a
bar was 0.19 x 0.25 um.

**Cause.** Each Metal3 and Metal4 bar carried one Via3 area along its whole length, and the Via2
areas onto the source and drain bands lay inside it. Where Magic stacks a Via3 on a Via2 of a
different outline, its GDS output cuts the Via3 holes out of the overlap and leaves them 0.06 um too
tall. The rails' stacks, whose Via2, Via3 and Via4 areas are the same box, were not affected.

**Fix.** Via2 and Via4 go in the left half of each bar and Via3 in its right half, so no Via3 stands
on a Via2. The next run then gave 221 V3.b errors (Via3 space) where the bars' Via3 met the VDD
rail's own Via3 area, whose cut grids do not line up. Each bar's Via3 now stops 0.3 um short of both
rails. DRC then read 0 and LVS matched.
