# The drawn core's first cut: what the kit's decks refused, and why

`layout/lna_core.tcl` (make layout) draws lna_core; `signoff run signoff/lna_core.toml --only
drc,lvs,pex` passed on it (2026-12-22) after the fixes below.

**ESD diodes not seen by the kit's LVS deck.** The kit's Magic scripts `diodevdd_4kv.tcl` and
`diodevss_4kv.tcl` draw the diodes without the ESD marker (99/30) that the kit's own cells in
`sg13g2_pr.gds` carry over their Metal1 ring; the KLayout deck (which signoff uses for a cell with
ESD diodes) needs that marker to find them. Fix: `layout/finish_gds.py` adds 99/30 over each
diode's Metal1 ring outline, as in the kit's cells, with the EXTBlock (111/0) that Magic leaves
off rppd.

**M2.d (Metal2 area) on every 0.5 um rppd.** Magic's rppd generator defaults to `vias 1`, which
puts a Via1 and a 0.36 x 0.37 um Metal2 pad (0.133 um2, under the 0.144 minimum) on each end.
Fix: `vias 0`; the script makes its own stacks.

**TM1.b (TopMetal1 notch) where a link meets a cap's top plate.** A TopMetal1 link 1 um inside
the Metal5 plate's edge met the top plate (0.8 um inside) and left a 0.2 um step. Fix: a link
that enters a plate from its side runs the plate's full width (`tm1_inset`).

**signoff extract cannot write Magic's netlist of this cell.** With ESD diodes in the schematic
it asks for the project's `extracted` netlist before it extracts anything, so the project's
step (`layout/extracted.py`) runs Magic itself on the flattened GDS and `make extract` runs it
before `signoff extract`, which then checks the result (match and capacitance).

**Magic's bounding box of a generated cell** leaves out the implants that its GDS output grows
(pSD and SalBlock 0.18 to 0.2 um past an rppd's poly): clearances in the script count from
the poly, with at least 1 um of margin.
