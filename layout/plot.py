# ----------------------------------------------------------------------------
# plot.py  Picture of the drawn cells with the kit's layer colours
# ----------------------------------------------------------------------------

import argparse
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

GAP_UM = 10.0


def side_by_side(paths, target):
    """One layout holding each GDS's top cell, placed left to right on one baseline."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cells")
    x = 0.0
    for path in paths:
        if not os.path.isfile(path):
            sys.exit(f"no layout {path}")
        source = db.Layout()
        source.read(path)
        tops = source.top_cells()
        if len(tops) != 1:
            sys.exit(f"{path} has {len(tops)} top cells, 1 expected")
        cell = layout.create_cell(tops[0].name)
        cell.copy_tree(tops[0])
        box = cell.dbbox()
        shift = db.DTrans(x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(cell.cell_index(), shift))
        x += box.width() + GAP_UM
    layout.write(target)
    return top.dbbox()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="+", help="one GDS a cell, drawn in this order")
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("--width", type=int, default=1400, help="width in pixels")
    args = parser.parse_args()

    colours = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(colours):
        sys.exit(f"no layer properties {colours}")

    with tempfile.TemporaryDirectory() as folder:
        combined = os.path.join(folder, "cells.gds")
        box = side_by_side(args.gds, combined)
        height = max(200, int(1.1 * args.width * box.height() / box.width()))
        view = lay.LayoutView()
        view.load_layout(combined, 0)
        view.load_layer_props(colours)
        view.max_hier()
        view.zoom_fit()
        view.save_image(args.out, args.width, height)


if __name__ == "__main__":
    main()
