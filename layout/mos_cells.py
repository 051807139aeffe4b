"""Metal1 geometry of the MOS cells that Magic's generator drew for the layout scripts, as Tcl lines."""
import os
import sys

import klayout.db as db

ACTIV, METAL1, NWELL = (1, 0), (8, 0), (31, 0)


def merged(cell, layer):
    index = cell.layout().find_layer(*layer)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    return [polygon.bbox().to_dtype(cell.layout().dbu) for polygon in region.each()]


def geometry(name, path):
    """The cell's outline, its diffusion, its source and drain strips (left to right) and its gate strap."""
    layout = db.Layout()
    layout.read(path)
    cell = layout.top_cell()
    activ = merged(cell, ACTIV)
    if len(activ) != 1:
        raise SystemExit(f"mos_cells: {name} has {len(activ)} diffusions; draw it without a guard ring")
    diffusion = activ[0]
    strips, gates = [], []
    for box in merged(cell, METAL1):
        (strips if diffusion.contains(box.center()) else gates).append(box)
    if len(gates) != 1 or len(strips) < 2:
        raise SystemExit(f"mos_cells: {name} is not drawn as expected ({len(strips)} strips, {len(gates)} gate straps)")
    strips.sort(key=lambda box: box.left)
    def tcl(box):
        return f"{box.left:g} {box.bottom:g} {box.right:g} {box.top:g}"
    return [f"set mos({name},box) {{{tcl(cell.dbbox())}}}",
            f"set mos({name},diff) {{{tcl(diffusion)}}}",
            f"set mos({name},g) {{{tcl(gates[0])}}}",
            f"set mos({name},sd) {{{' '.join('{' + tcl(box) + '}' for box in strips)}}}"]


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__)
    lines = ["# written by layout/mos_cells.py: MOS geometry in each cell's own um"]
    for word in argv[2:]:
        name, path = word.split("=", 1)
        lines += geometry(name, path)
    with open(os.path.join(argv[1], "mos_cells.tcl"), "w") as out:
        out.write("\n".join(lines) + "\n")
    print(f"mos_cells: {len(argv) - 2} cells")


if __name__ == "__main__":
    main(sys.argv)
