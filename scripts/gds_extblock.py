"""Add EXTBlock (111/0) over rppd resistors, which Magic does not write.

    python3 scripts/gds_extblock.py build/gds/bor_reference.gds

The block covers the resistor's poly, body and contact heads, widened by Rppd.b (0.18 um).
A file without rppd is left as it is.
"""
import sys

import klayout.db as db

RPPD_B = 0.18


def main(path):
    ly = db.Layout()
    ly.read(path)
    poly, ext = ly.layer(5, 0), ly.layer(111, 0)
    d = int(round(RPPD_B / ly.dbu))
    changed = False
    for cell in ly.each_cell():
        if cell.name.startswith("rppd") and not cell.shapes(poly).is_empty():
            cell.shapes(ext).insert(cell.bbox_per_layer(poly).enlarged(d, d))
            changed = True
    if changed:
        ly.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
