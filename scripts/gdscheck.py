"""Check a row cell's GDS against the row template in tech/template.tcl.

Usage: gdscheck.py ROOT CELL.gds ...
Prints one line per problem and exits 1 if there is any, or if a file cannot
be read; prints a one-line summary and exits 0 otherwise.
"""
import subprocess
import sys

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0), "NWell": (31, 0),
    "nBuLay": (32, 0), "Recog": (40, 0), "prBoundary": (189, 4),
}

TEMPLATE_NAMES = [
    "site_width", "row_height", "double_height", "rail_width", "nwell_y", "nwell_overhang",
    "psd_pmos_y", "psd_tap_y", "psd_overhang", "double_nwell_y", "tie_gap_half",
    "crossing_offset", "crossing_width", "tap_height", "tap_cont_x0", "cont_size",
]


def template(root):
    path = f"{root}/tech/template.tcl"
    # tclsh reading stdin carries on after an error, so the source is caught
    # and turned into an exit code.
    script = (f"if {{[catch {{source {{{path}}}}} message]}} {{puts stderr $message; exit 1}}\n"
              + "".join(f"puts \"{name} [set template::{name}]\"\n" for name in TEMPLATE_NAMES))
    try:
        run = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, check=True)
    except subprocess.CalledProcessError as error:
        sys.exit(f"cannot read the row template {path}: {error.stderr.strip()}")
    except OSError as error:
        sys.exit(f"cannot run tclsh for the row template {path}: {error}")

    values = {}
    for line in run.stdout.splitlines():
        name, *rest = line.split()
        try:
            numbers = [float(x) for x in rest]
        except ValueError:
            sys.exit(f"row template {path}: {name} is not a number or number list: {line}")
        if not numbers:
            sys.exit(f"row template {path}: {name} is empty")
        values[name] = numbers if len(numbers) > 1 else numbers[0]
    missing = [name for name in TEMPLATE_NAMES if name not in values]
    if missing:
        sys.exit(f"row template {path} gives no value for {', '.join(missing)}")
    return values


# ROWS
# A double-height cell is its lower row mirrored about y = row_height, with
# VSS, VDD and VSS rails at 0, row_height and double_height.
def row_count(t, height):
    for rows, name in ((1, "row_height"), (2, "double_height")):
        if abs(height - t[name]) < 1e-6:
            return rows
    return None


def height_problem(t, height):
    return (f"height {height:g} is neither one row ({t['row_height']:g}) "
            f"nor two rows ({t['double_height']:g})")


def rail_lines(t, rows):
    return [0.0, t["row_height"], t["double_height"]][:rows + 1]


def mirrored(t, band):
    return (t["double_height"] - band[1], t["double_height"] - band[0])


def psd_bands(t, rows):
    bands = [tuple(t["psd_pmos_y"]), tuple(t["psd_tap_y"])]
    if rows == 2:
        bands += [mirrored(t, band) for band in bands]
    return bands


def region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    result = db.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


def drawn(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    return index is not None and not cell.begin_shapes_rec(index).at_end()


def area(box, dbu):
    return db.Region(db.DBox(*box).to_itype(dbu))


def covered(reg, box, dbu):
    """True if the region covers the whole box (in um)."""
    return (area(box, dbu) - reg).is_empty()


# MIDDLE TIE
# A left-out contact with Activ cut away around it is a gap. Every cut must
# be exactly the gap cut of the left-out contacts it touches.
def middle_tie(t, width, y, activ, present, positions, dbu):
    problems = []
    h = t["tap_height"] / 2
    c = t["cont_size"] / 2
    half = t["tie_gap_half"]
    strip = area((0, y - h, width, y + h), dbu)
    holes = strip - activ
    gaps = []
    expected = db.Region()
    for k, x in enumerate(positions):
        if present[k]:
            continue
        cut = strip & area((x - half, y - h, x + half, y + h), dbu)
        if (holes & cut).is_empty():
            problems.append(f"no tie contact at ({x:.2f}, {y:.2f}) and no Activ cut around it")
            continue
        gaps.append(x)
        expected += cut
        if k in (0, len(positions) - 1):
            which = "first" if k == 0 else "last"
            problems.append(f"gap at the {which} tie contact position ({x:.2f}, {y:.2f})")
    expected.merge()

    for hole in holes.each():
        cut = db.Region(hole)
        if not (cut ^ expected.interacting(cut)).is_empty():
            b = hole.bbox().to_dtype(dbu)
            problems.append(f"middle tie Activ cut {b.left:.3f}..{b.right:.3f} by {b.bottom:.3f}..{b.top:.3f} "
                            f"is not exactly xc-{half}..xc+{half} around a left-out contact xc")

    for piece in (strip & activ).each():
        kept = db.Region(piece)
        if not any(present[k] and covered(kept, (x - c, y - c, x + c, y + c), dbu)
                   for k, x in enumerate(positions)):
            b = piece.bbox().to_dtype(dbu)
            problems.append(f"middle tie piece {b.left:.3f}..{b.right:.3f} has no tie contact")
    return problems, gaps


# GATPOLY CROSSINGS
# GatPoly on a tie strip must be a crossing line centred xc -/+ crossing_offset
# in a gap at xc. The outer strips have no gaps.
def crossings(t, poly, y, gaps, left, right, dbu):
    problems = []
    h = t["tap_height"] / 2
    half = t["tie_gap_half"]
    offset = t["crossing_offset"]
    w = t["crossing_width"]
    allowed = [area((x + side * offset - w / 2, y - h, x + side * offset + w / 2, y + h), dbu).bbox()
               for x in gaps for side in (-1, 1)]
    for piece in (poly & area((left, y - h, right, y + h), dbu)).each():
        if piece.is_box() and piece.bbox() in allowed:
            continue
        b = piece.bbox().to_dtype(dbu)
        centre = (b.left + b.right) / 2
        if (not piece.is_box() or abs(b.width() - w) > 1e-6
                or abs(b.bottom - (y - h)) > 1e-6 or abs(b.top - (y + h)) > 1e-6):
            problems.append(f"GatPoly {b.left:.3f}..{b.right:.3f} by {b.bottom:.3f}..{b.top:.3f} "
                            f"is not a {w} um line across the tie strip at y = {y:.2f}")
        elif not any(b.left >= x - half - 1e-6 and b.right <= x + half + 1e-6 for x in gaps):
            problems.append(f"GatPoly crossing at x = {centre:.3f}, y = {y:.2f} is outside a gap")
        else:
            problems.append(f"GatPoly crossing at x = {centre:.3f}, y = {y:.2f} is off the gap centres "
                            f"xc-{offset} and xc+{offset}")
    return problems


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
    rows = row_count(t, height)
    if rows is None:
        problems.append(height_problem(t, height))
    sites = width / t["site_width"]
    if abs(sites - round(sites)) > 1e-6:
        problems.append(f"width {width} is not a whole number of {t['site_width']} um sites")
    if rows is None:
        return [f"{path}: {p}" for p in problems]
    lines = rail_lines(t, rows)

    # RAILS
    half = t["rail_width"] / 2
    metal = region(layout, top, "Metal1")
    for name, y in zip(("VSS", "VDD", "VSS"), lines):
        if not covered(metal, (0, y - half, width, y + half), dbu):
            problems.append(f"{name} rail does not cover 0..{width} by {y - half:.3f}..{y + half:.3f}")
    outside = metal - area((0, -half, width, lines[-1] + half), dbu)
    if not outside.is_empty():
        problems.append("Metal1 outside the cell and its rails")

    # NWELL
    y0, y1 = t["nwell_y"] if rows == 1 else t["double_nwell_y"]
    o = t["nwell_overhang"]
    nwell = region(layout, top, "NWell")
    if not covered(nwell, (-o, y0, width + o, y1), dbu):
        problems.append(f"NWell does not cover {-o:g}..{width + o:g} by {y0:g}..{y1:g}")
    extra = nwell - area((-o, y0, width + o, y1), dbu)
    if not extra.is_empty():
        problems.append("NWell reaches beyond the template band")

    # PSD
    psd = region(layout, top, "pSD")
    o = t["psd_overhang"]
    for a, b in psd_bands(t, rows):
        if not covered(psd, (-o, a, width + o, b), dbu):
            problems.append(f"pSD does not cover {-o:g}..{width + o:g} by {a:.2f}..{b:.2f}")

    # TIE STRIPS AND CROSSINGS
    activ = region(layout, top, "Activ")
    cont = region(layout, top, "Cont")
    poly = region(layout, top, "GatPoly")
    h = t["tap_height"] / 2
    c = t["cont_size"] / 2
    positions = [t["tap_cont_x0"] + k * t["site_width"] for k in range(int(round(sites)))]
    extent = top.dbbox()
    for index, y in enumerate(lines):
        present = [covered(cont, (x - c, y - c, x + c, y + c), dbu) for x in positions]
        if 0 < index < len(lines) - 1:
            found, gaps = middle_tie(t, width, y, activ, present, positions, dbu)
            problems += found
        else:
            gaps = []
            if not covered(activ, (0, y - h, width, y + h), dbu):
                problems.append(f"tie Activ does not cover 0..{width} by {y - h:.3f}..{y + h:.3f}")
            problems += [f"no tie contact at ({x:.2f}, {y:.2f})"
                         for x, here in zip(positions, present) if not here]
        problems += crossings(t, poly, y, gaps, extent.left, extent.right, dbu)

    # LAYERS NOT DRAWN
    for name in ("nBuLay", "Recog"):
        if drawn(layout, top, name):
            problems.append(f"{name} {LAYERS[name]} drawn")
    for name in ("Metal2", "Via1"):
        if drawn(layout, top, name):
            problems.append(f"{name} {LAYERS[name]} drawn: cells carry no Metal2")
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
