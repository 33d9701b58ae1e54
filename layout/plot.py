#!/usr/bin/env python3
"""Critical row picture"""

import argparse
import os
import pathlib

import klayout.lay as lay

TECH = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"

# layers shown, with the kit's own colours
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (14, 0), (19, 0), (29, 0), (30, 0), (31, 0), (49, 0), (50, 0)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/layout/tcam_row.gds")
    parser.add_argument("--out", default="doc/row_layout.png")
    parser.add_argument("--width", type=int, default=1600)
    args = parser.parse_args()

    # load the row with the kit's layer properties
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    view.load_layer_props(str(TECH / "sg13g2.lyp"))
    view.max_hier()

    # hide everything but the drawn layers
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.zoom_fit()

    # keep the row's aspect ratio
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(args.width * box.height() / box.width()))
    view.save_image(args.out, args.width, height)
    print(f"wrote {args.out} ({args.width} x {height})")


if __name__ == "__main__":
    main()
