#!/usr/bin/env python3
# ============================================================================
# layout_png.py -- picture of a built layout for the documents
# ============================================================================
"""Render a GDS top cell to a PNG with the kit's layer colours.

The PNG is generated from the built GDS and committed only as a picture:
    $PYTHON_EXE tools/layout_png.py build/layout/mixer_core.gds doc/mixer_core_layout.png
"""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900, help="pixels")
    parser.add_argument("--hide", default="81/4,235/4",
                        help="layers left out, as layer/datatype pairs")
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        print(f"layout_png: {args.gds} does not exist", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(args.gds)
    layer_file = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(layer_file):
        view.load_layer_props(layer_file)
    view.max_hier()

    # labels and markers clutter a whole-cell picture
    hidden = {tuple(int(part) for part in pair.split("/"))
              for pair in args.hide.split(",") if pair}
    layout = view.cellview(0).layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        if info is not None and (info.layer, info.datatype) in hidden:
            node.visible = False
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.set_config("grid-show-ruler", "false")
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()

    top = layout.top_cell().dbbox()
    height = max(1, round(args.width * top.height() / top.width()))
    view.save_image(args.png, args.width, height)
    print(f"layout_png: wrote {args.png} ({args.width} x {height})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
