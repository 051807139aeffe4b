"""Add to Magic's GDS of lna_core the marker layers that Magic leaves out (traps.md).

Usage: $PYTHON_EXE layout/finish_gds.py build/layout/lna_core.gds   (rewritten in place)

- EXTBlock (111/0) over each rppd that Magic's generator drew: its GatPoly grown by 0.2 um,
  as in the kit's rppd cell.
- The ESD marker (99/30) over diodevdd_4kv and diodevss_4kv from the kit's Magic scripts: their
  Metal1 ring's outline, as in the kit's own cells, so that the kit's LVS deck finds the diodes.
"""
import sys

import klayout.db as db

GATPOLY, METAL1, EXTBLOCK, ESD_MARK = (5, 0), (8, 0), (111, 0), (99, 30)
EXTBLOCK_GROW_UM = 0.2


def main(path):
    layout = db.Layout()
    layout.read(path)
    um = round(EXTBLOCK_GROW_UM / layout.dbu)
    poly, metal1 = layout.layer(*GATPOLY), layout.layer(*METAL1)
    extblock, esd = layout.layer(*EXTBLOCK), layout.layer(*ESD_MARK)
    resistors = diodes = 0
    for cell in layout.each_cell():
        if cell.name.startswith("rppd_"):
            body = db.Region(cell.shapes(poly)).merged()
            if body.is_empty():
                raise SystemExit(f"finish_gds: {cell.name} holds no GatPoly")
            cell.shapes(extblock).insert(db.Region(body.bbox()).sized(um))
            resistors += 1
        elif cell.name in ("diodevdd_4kv", "diodevss_4kv"):
            ring = db.Region(cell.shapes(metal1)).bbox()
            if ring.empty():
                raise SystemExit(f"finish_gds: {cell.name} holds no Metal1")
            cell.shapes(esd).insert(ring)
            diodes += 1
    if resistors == 0 or diodes != 2:
        raise SystemExit(f"finish_gds: found {resistors} rppd cells and {diodes} ESD diodes in {path}")
    layout.write(path)
    return f"finish_gds: EXTBlock on {resistors} rppd cells, ESD marker on {diodes} diodes in {path}"


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    print(main(sys.argv[1]))
