"""Add the row template's pSD bands to a cell GDS written by Magic.

Magic derives pSD from the P+ diffusion alone, which stops short of the cell
edges, so the bands are drawn across the full width as in the kit's cells.
A double-height cell gets the bands of both rows.
Usage: psd_bands.py ROOT CELL.gds
"""
import sys

import klayout.db as db

from gdscheck import height_problem, psd_bands, row_count, template


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: psd_bands.py ROOT CELL.gds")
    root, path = sys.argv[1], sys.argv[2]
    t = template(root)
    overhang = t["psd_overhang"]
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    boundary = layout.find_layer(189, 4)
    if boundary is None or top.shapes(boundary).is_empty():
        sys.exit(f"{path}: no prBoundary (189/4)")
    box = db.Region(top.shapes(boundary)).bbox().to_dtype(layout.dbu)
    rows = row_count(t, box.height())
    if rows is None:
        sys.exit(f"{path}: {height_problem(t, box.height())}")
    psd = layout.layer(14, 0)
    for y0, y1 in psd_bands(t, rows):
        top.shapes(psd).insert(db.DBox(-overhang, y0, box.right + overhang, y1))
    region = db.Region(top.shapes(psd))
    region.merge()
    top.shapes(psd).clear()
    top.shapes(psd).insert(region)
    layout.write(path)


if __name__ == "__main__":
    main()
