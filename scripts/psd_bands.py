"""Add the row template's pSD bands to a cell GDS written by Magic.

Magic derives pSD from the P+ diffusion alone, which stops short of the cell
edges, so the bands are drawn across the full width as in the kit's cells.
Usage: psd_bands.py ROOT CELL.gds
"""
import sys

import klayout.db as db

from gdscheck import template


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: psd_bands.py ROOT CELL.gds")
    root, path = sys.argv[1], sys.argv[2]
    t = template(root)
    pmos, tap, overhang = t["psd_pmos_y"], t["psd_tap_y"], t["psd_overhang"]
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    boundary = layout.find_layer(189, 4)
    if boundary is None or top.shapes(boundary).is_empty():
        sys.exit(f"{path}: no prBoundary (189/4)")
    width = db.Region(top.shapes(boundary)).bbox().to_dtype(layout.dbu).right
    psd = layout.layer(14, 0)
    for y0, y1 in (pmos, tap):
        top.shapes(psd).insert(db.DBox(-overhang, y0, width + overhang, y1))
    region = db.Region(top.shapes(psd))
    region.merge()
    top.shapes(psd).clear()
    top.shapes(psd).insert(region)
    layout.write(path)


if __name__ == "__main__":
    main()
