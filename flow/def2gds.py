import argparse
import os
import sys

import klayout.db as db

METALS = (8, 10, 30, 50, 67, 126, 134)  # Metal1 to TopMetal2
LABEL_DATATYPE = 25


def stream(def_file, top_name, lef_files, gds_files, map_file):
    missing = [file for file in [def_file, map_file, *lef_files, *gds_files] if not os.path.isfile(file)]
    if missing:
        raise SystemExit(f"missing input: {', '.join(missing)}")
    options = db.LoadLayoutOptions()
    options.lefdef_config.map_file = map_file
    options.lefdef_config.lef_files = lef_files
    options.lefdef_config.read_lef_with_def = False
    layout = db.Layout()
    try:
        layout.read(def_file, options)
    except RuntimeError as error:
        raise SystemExit(f"{def_file}: {error}")
    top = layout.cell(top_name)
    if top is None:
        raise SystemExit(f"{def_file} holds no design {top_name}")

    # LEF VIEWS OUT, GDS IN
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index() and not cell.name.startswith("VIA"):
            cell.clear()
    for file in gds_files:
        layout.read(file)

    result = db.Layout()
    result.dbu = layout.dbu
    result.create_cell(top_name).copy_tree(top)
    empty = sorted(cell.name for cell in result.each_cell() if cell.is_empty())
    if empty:
        raise SystemExit(f"no GDS for {', '.join(empty)}")
    label_ports(result, result.cell(top_name))
    return result


def label_ports(layout, top):
    """Repeat each port's name on its drawn metal. The kit's map puts DEF pin names on datatype 25 only."""
    for number in METALS:
        labels = layout.find_layer(number, LABEL_DATATYPE)
        if labels is not None:
            metal = layout.layer(number, 0)
            for shape in top.shapes(labels).each(db.Shapes.STexts):
                top.shapes(metal).insert(shape.text)


def main():
    parser = argparse.ArgumentParser(description="Stream a routed DEF to GDS with each cell's own GDS in place of its LEF view.")
    parser.add_argument("--def", dest="def_file", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--lef", nargs="+", required=True)
    parser.add_argument("--gds", nargs="+", required=True)
    parser.add_argument("--map", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    layout = stream(args.def_file, args.top, args.lef, args.gds, args.map)
    layout.write(args.out)
    print(f"{args.out}: {sum(1 for _ in layout.each_cell()) - 1} cells under {args.top}")


if __name__ == "__main__":
    sys.exit(main())
