#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# layout_png.py: picture of a drawn cell for the docs
# ------------------------------------------------------------------------------
# Usage: $PYTHON_EXE scripts/layout_png.py CELL [OUT.png]
# Reads build/layout/CELL.gds, which make layout writes.

import os
import sys

import klayout.lay as lay

WIDTH = 900
HEIGHT = 300


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: layout_png.py CELL [OUT.png]")
    cell = sys.argv[1]
    gds = os.path.join("build", "layout", cell + ".gds")
    out = sys.argv[2] if len(sys.argv) == 3 else os.path.join("doc", cell + ".png")
    if not os.path.isfile(gds):
        sys.exit(f"{gds} is missing: run make layout")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("PDK_ROOT is not set")
    colours = os.path.join(pdk, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(colours)
    view.max_hier()

    # Cell frames and text only clutter a small picture
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    view.save_image(out, WIDTH, HEIGHT)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
