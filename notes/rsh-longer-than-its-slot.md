# RSH grew longer than the slot it was drawn in

**Seen.** After `make size` on the new wire loads, RSH went from 21.3 to 26.3 um (6.9 kohm). The
drawn core then failed DRC (TopMetal1 notch, TM1.b, at the top edge) and LVS (RSH's upper end
open, "only in the layout: R$18 (c2 #$88)"). Earlier, while the helper drew CFIL, RSH's lower
TopMetal1 stub sat 1.27 um above COUT's top plate, which the deck also reported as a TM1.b notch.

**Cause.** RSH stands over COUT between C2's pin strap and VDDL's, and the cell's height was set by
the ESD diodes alone. A longer RSH pushed its top pad and its TopMetal1 tab past the VDD rail and
the top edge. The first stub was placed 2.0 um above COUT, too close for TopMetal1's spacing.

**Fix.** layout/lna_core.tcl sets the cell's height to the larger of the diodes' and what RSH
needs: its top pad, its tab to VDDL and 2.5 um more, so that its Metal3 stays clear of the VDD rail
(a first margin of 1.7 um left a 0.06 um Metal3 notch). The cell grew from 68.3 to 73.5 um. The
stub sits 2.5 um above COUT. DRC 0 and an LVS match followed.

**Again, with the gain step.** With CB2 fixed at 0.17 pF the search took RSH to 13.8 kohm (52.9 um),
which ran past the top edge, opened its upper end (LVS: "only in the layout: R$43 (vddl #$109)") and
grew the LVS view to 42784 um2. At that value RSH hardly loads the output: on the sizing deck RSH of
5 kohm read the same S21 at slow (13.51 dB) and K within 0.03 at every corner and LWS from 25 to
100 pH. The search's upper bound for RSH is now 5 kohm, about 19 um, which the slot holds (DRC 0,
LVS match).
