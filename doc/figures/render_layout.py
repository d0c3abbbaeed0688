import sys
import os

import klayout.db as db
import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: render_layout.py CELL.gds OUT.png")
gds, png = sys.argv[1:]
if not os.path.isfile(gds):
    sys.exit(f"render_layout: no layout {gds}")
pdk = os.environ.get("PDK_ROOT")
if not pdk:
    sys.exit("render_layout: PDK_ROOT is not set")
layers = os.path.join(pdk, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
if not os.path.isfile(layers):
    sys.exit(f"render_layout: no layer properties {layers}")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
index = view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
width = int(os.environ.get("RENDER_WIDTH", "1200"))
box = view.cellview(index).layout().top_cell().dbbox()
height = max(200, int(width * box.height() / box.width()))
view.save_image(png, width, height)
