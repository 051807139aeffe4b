"""Add the marker layers that Magic leaves out of a drawn cell's GDS: EXTBlock on rppd, the ESD marker on the diodes.

Usage: finish_gds.py GDS [DIODES], DIODES being the count of kit ESD diodes expected (2 for lna_core, the default).
"""
import sys

import klayout.db as db

GATPOLY, METAL1, EXTBLOCK, ESD_MARK = (5, 0), (8, 0), (111, 0), (99, 30)
EXTBLOCK_GROW_UM = 0.2


def main(path, expected_diodes=2):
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
    if resistors == 0 or diodes != expected_diodes:
        raise SystemExit(f"finish_gds: found {resistors} rppd cells and {diodes} ESD diodes in {path}")
    layout.write(path)
    return f"finish_gds: EXTBlock on {resistors} rppd cells, ESD marker on {diodes} diodes in {path}"


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        raise SystemExit(__doc__)
    print(main(sys.argv[1], *(int(word) for word in sys.argv[2:])))
