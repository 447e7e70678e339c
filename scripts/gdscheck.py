"""Check a row cell's GDS against the row template in tech/template.tcl.

Usage: gdscheck.py ROOT CELL.gds ...
Prints one line per problem and exits 1 if there is any, or if a file cannot
be read; prints a one-line summary and exits 0 otherwise.
"""
import re
import subprocess
import sys

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "pSD": (14, 0), "NWell": (31, 0), "nBuLay": (32, 0), "Recog": (40, 0),
    "prBoundary": (189, 4),
}


def template(root):
    names = ["site_width", "row_height", "rail_width", "nwell_y", "nwell_overhang",
             "psd_pmos_y", "psd_tap_y", "psd_overhang", "tap_height", "tap_cont_x0",
             "cont_size"]
    script = f"source {root}/tech/template.tcl\n" + "".join(
        f"puts \"{name} [set template::{name}]\"\n" for name in names)
    out = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, check=True).stdout
    values = {}
    for line in out.splitlines():
        name, *rest = line.split()
        numbers = [float(x) for x in re.findall(r"-?\d+\.?\d*", " ".join(rest))]
        values[name] = numbers if len(numbers) > 1 else numbers[0]
    return values


def region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    result = db.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


def covered(reg, box, dbu):
    """True if the region covers the whole box (in um)."""
    target = db.Region(db.DBox(*box).to_itype(dbu))
    return (target - reg).is_empty()


def check(path, t):
    problems = []
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    dbu = layout.dbu
    boundary = region(layout, top, "prBoundary")
    if boundary.is_empty():
        return [f"{path}: no prBoundary (189/4)"]
    box = boundary.bbox().to_dtype(dbu)
    width, height = box.width(), box.height()
    if abs(box.left) > 1e-6 or abs(box.bottom) > 1e-6:
        problems.append(f"prBoundary starts at ({box.left}, {box.bottom}), not at the origin")
    if abs(height - t["row_height"]) > 1e-6:
        problems.append(f"height {height} is not the row height {t['row_height']}")
    sites = width / t["site_width"]
    if abs(sites - round(sites)) > 1e-6:
        problems.append(f"width {width} is not a whole number of {t['site_width']} um sites")

    half = t["rail_width"] / 2
    metal = region(layout, top, "Metal1")
    for name, y in (("VSS", 0.0), ("VDD", t["row_height"])):
        if not covered(metal, (0, y - half, width, y + half), dbu):
            problems.append(f"{name} rail does not cover 0..{width} by {y - half:.3f}..{y + half:.3f}")
    outside = metal - db.Region(db.DBox(0, -half, width, t["row_height"] + half).to_itype(dbu))
    if not outside.is_empty():
        problems.append("Metal1 outside the cell and its rails")

    y0, y1 = t["nwell_y"]
    o = t["nwell_overhang"]
    nwell = region(layout, top, "NWell")
    if not covered(nwell, (-o, y0, width + o, y1), dbu):
        problems.append(f"NWell does not cover {-o}..{width + o} by {y0}..{y1}")
    extra = nwell - db.Region(db.DBox(-o, y0, width + o, y1).to_itype(dbu))
    if not extra.is_empty():
        problems.append("NWell reaches beyond the template band")

    psd = region(layout, top, "pSD")
    o = t["psd_overhang"]
    for name in ("psd_pmos_y", "psd_tap_y"):
        a, b = t[name]
        if not covered(psd, (-o, a, width + o, b), dbu):
            problems.append(f"pSD does not cover {-o}..{width + o} by {a}..{b}")

    activ = region(layout, top, "Activ")
    h = t["tap_height"] / 2
    for y in (0.0, t["row_height"]):
        if not covered(activ, (0, y - h, width, y + h), dbu):
            problems.append(f"tie Activ does not cover 0..{width} by {y - h:.3f}..{y + h:.3f}")

    cont = region(layout, top, "Cont")
    c = t["cont_size"] / 2
    for k in range(int(round(sites))):
        x = t["tap_cont_x0"] + k * t["site_width"]
        for y in (0.0, t["row_height"]):
            if not covered(cont, (x - c, y - c, x + c, y + c), dbu):
                problems.append(f"no tie contact at ({x:.2f}, {y:.2f})")

    for name in ("nBuLay", "Recog"):
        if not region(layout, top, name).is_empty():
            problems.append(f"{name} {LAYERS[name]} drawn")
    return [f"{path}: {p}" for p in problems]


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: gdscheck.py ROOT CELL.gds ...")
    t = template(sys.argv[1])
    problems = []
    for path in sys.argv[2:]:
        try:
            problems += check(path, t)
        except Exception as error:  # an unreadable file fails the run
            problems.append(f"{path}: cannot be read ({error})")
    for line in problems:
        print(line)
    if problems:
        sys.exit(1)
    print(f"gdscheck: {len(sys.argv) - 2} cells match the row template")


if __name__ == "__main__":
    main()
