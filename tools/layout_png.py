#!/usr/bin/env python3
"""Layout snapshot"""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def default_layers():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(pdk_root, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")


def main():
    parser = argparse.ArgumentParser(description="Write a PNG of the top cell of a GDS file.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800, help="image width in pixels")
    parser.add_argument("--layers", default=default_layers(), help="KLayout layer properties file")
    args = parser.parse_args()

    # Check the inputs
    if not os.path.isfile(args.gds):
        sys.exit(f"layout_png: no such file {args.gds}")
    if not os.path.isfile(args.layers):
        sys.exit(f"layout_png: no such layer properties file {args.layers}")

    # Load the layout with the kit's colours
    print(f"layout_png: reading {args.gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds)
    view.load_layer_props(args.layers)
    view.max_hier()
    view.zoom_fit()

    # Keep the aspect ratio of the cell
    layout = view.active_cellview().layout()
    top = layout.top_cell()
    if top is None:
        sys.exit(f"layout_png: {args.gds} has no top cell")
    box = top.dbbox()
    if box.empty() or box.width() <= 0:
        sys.exit(f"layout_png: {args.gds} is empty")
    box = box.enlarged(0.03 * box.width(), 0.03 * box.width())
    height = max(1, round(args.width * box.height() / box.width()))

    # Render and write
    view.save_image_with_options(args.png, args.width, height, 0, 1, 0, box, False)
    size = os.path.getsize(args.png)
    print(f"layout_png: wrote {args.png} ({args.width} x {height} px, {size // 1024} kB) of {top.name}")


if __name__ == "__main__":
    main()
