# ----------------------------------------------------------------------------
# plot.py  Picture of a GDS layout with the kit's layer colours
# ----------------------------------------------------------------------------

import argparse
import os
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, default=900, help="width and height in pixels")
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"no layout {args.gds}")
    colours = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(colours):
        sys.exit(f"no layer properties {colours}")

    view = lay.LayoutView()
    view.load_layout(args.gds, 0)
    view.load_layer_props(colours)
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.size, args.size)


if __name__ == "__main__":
    main()
