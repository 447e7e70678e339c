"""Stream a routed DEF to GDS with the cells' own GDS in place of their LEF views."""

import argparse
import sys

import klayout.db as db

METALS = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5", 126: "TopMetal1", 134: "TopMetal2"}
PIN_DATATYPE = 2
LABEL_DATATYPE = 25


def stream(def_file, top_name, lef_files, gds_files, map_file):
    options = db.LoadLayoutOptions()
    options.lefdef_config.map_file = map_file
    options.lefdef_config.lef_files = lef_files
    options.lefdef_config.read_lef_with_def = False
    layout = db.Layout()
    layout.read(def_file, options)
    top = layout.cell(top_name)
    if top is None:
        raise SystemExit(f"{def_file} holds no cell {top_name}")

    # LEF views out, GDS in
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
    """Copy each port's pin shapes and name onto drawing metal, where the decks look."""
    for number in METALS:
        pins, labels = layout.find_layer(number, PIN_DATATYPE), layout.find_layer(number, LABEL_DATATYPE)
        if pins is None and labels is None:
            continue
        metal = layout.layer(number, 0)
        if pins is not None:
            top.shapes(metal).insert(top.shapes(pins))
        if labels is not None:
            for shape in top.shapes(labels).each(db.Shapes.STexts):
                top.shapes(metal).insert(shape.text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--def", dest="def_file", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--lef", nargs="+", required=True)
    parser.add_argument("--gds", nargs="+", required=True)
    parser.add_argument("--map", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    layout = stream(args.def_file, args.top, args.lef, args.gds, args.map)
    layout.write(args.out)
    print(f"{args.out}: {sum(1 for _ in layout.each_cell())} cells")


if __name__ == "__main__":
    sys.exit(main())
