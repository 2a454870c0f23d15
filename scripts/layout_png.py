# ------------------------------------------------------------------------------
# layout_png.py: renders a cell's GDS to a PNG for the docs
# ------------------------------------------------------------------------------
import os
import sys

import klayout.db as db
import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: layout_png.py CELL.gds OUT.png")
gds, png = sys.argv[1], sys.argv[2]
if not os.path.isfile(gds):
    sys.exit(f"{gds}: no such layout")

layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# Height from the cell's aspect, 1600 pixels across
box = view.active_cellview().cell.dbbox()
width = 1600
height = max(200, int(width*box.height()/box.width()) + 20)
view.save_image(png, width, height)
