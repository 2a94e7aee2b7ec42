#!/usr/bin/env python3
import argparse
import os
import sys

import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description="PNG of a GDS cell with the PDK's layer colours.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="adfbamp_core")
    parser.add_argument("--width", type=int, default=900, help="pixels")
    args = parser.parse_args(argv)

    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout",
                          "tech", "sky130A.lyp")
    for path in (args.gds, layers):
        if not os.path.isfile(path):
            print(f"layout_png.py: {path} does not exist", file=sys.stderr)
            return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, 0)
    layout = view.cellview(0).layout()
    cell = layout.cell(args.cell)
    if cell is None:
        print(f"layout_png.py: no cell {args.cell} in {args.gds}", file=sys.stderr)
        return 1
    view.cellview(0).cell = cell
    view.load_layer_props(layers)
    view.max_hier()

    view.zoom_fit()
    box = cell.dbbox()
    height = max(1, int(args.width * box.height() / max(box.width(), 1e-9)))
    view.save_image(args.png, args.width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
