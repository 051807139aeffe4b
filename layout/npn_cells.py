"""The npn13G2 cells that layout/lna_core.tcl places, one flat cell per Nx from the kit's PCells."""
import atexit
import os
import shutil
import sys
import tempfile

# The kit's PCell library preprocesses its modules into fixed file names in the temporary folder and
# deletes them after use, so two layout builds at once (the planted faults' copies) removed each
# other's files. Each run gets a temporary folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="npn_cells_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

KLAYOUT_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KLAYOUT_PYTHON, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library


def write_npn(folder, nx):
    """One npn13G2 with nx emitters, flattened into a cell of its own name."""
    layout = db.Layout()
    layout.dbu = 0.001
    lib = db.Library.library_by_name("SG13_dev")
    variant = layout.create_cell("npn13G2", lib.name(), {"Nx": nx})
    if variant is None:
        raise SystemExit(f"npn_cells: the SG13_dev library gave no npn13G2 for Nx={nx}")
    top = layout.create_cell(f"npn13G2_nx{nx}")
    top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
    top.flatten(True)
    for cell in [cell for cell in layout.each_cell() if cell.cell_index() != top.cell_index()]:
        layout.delete_cell(cell.cell_index())
    path = os.path.join(folder, f"npn13G2_nx{nx}.gds")
    layout.write(path)
    return path, layout, top


def boxes(cell, layer):
    """The merged shapes of one layer, as boxes in um, lowest first."""
    region = db.Region(cell.begin_shapes_rec(cell.layout().layer(*layer))).merged()
    return sorted((polygon.bbox().to_dtype(cell.layout().dbu) for polygon in region.each()), key=lambda box: box.bottom)


def geometry(nx, cell):
    """Tcl lines: the outline and the three terminal strips of one cell."""
    metal1, metal2 = boxes(cell, (8, 0)), boxes(cell, (10, 0))
    if len(metal2) != 1 or len(metal1) < 3:
        raise SystemExit(f"npn_cells: npn13G2 Nx={nx} is not drawn as expected ({len(metal1)} Metal1, {len(metal2)} Metal2 shapes)")
    parts = {"box": boxes(cell, (14, 0))[0], "b": metal1[0], "c": metal1[-1], "e": metal2[0]}
    return [f"set npn({nx},{key}) {{{box.left:g} {box.bottom:g} {box.right:g} {box.top:g}}}" for key, box in parts.items()]


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__)
    folder = argv[1]
    os.makedirs(folder, exist_ok=True)
    lines = ["# written by layout/npn_cells.py: npn13G2 geometry in each cell's own um"]
    for nx in sorted({int(word) for word in argv[2:]}):
        path, _layout, top = write_npn(folder, nx)
        lines += geometry(nx, top)
        print(f"wrote {path}: {top.dbbox().width():.3f} x {top.dbbox().height():.3f} um")
    with open(os.path.join(folder, "npn_cells.tcl"), "w") as out:
        out.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv)
