# The switch's gates and drains open: vias Magic did not cut

**Seen.** The first drawing of the gain step's MOS failed LVS with "the port GLO has no label on a
shape of the layout's top cell". In the kit's extraction every gate and drain of the switch and of
GLO's input sat on a net of its own, so GLO, N1, N2, N, B2F and BSF never reached a label.

**Cause.** The script drew each single Via1, Via2 and Via3 as a 0.19 um square, the cut's own size.
Magic's GDS output cuts a via only inside the drawn area less a 0.005 um border, so none of those
vias got a cut. The via stacks elsewhere in the script are larger and were never affected.

**Fix.** Single vias are drawn 0.2 um square (the `dot`, `sdvia` and `gvia` helpers and the
Metal2 jogs), which always holds one cut. LVS then matched.
