"""Render a GDS to a PNG with the PDK's KLayout layer colours: layout_png.py GDS PNG."""
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if not os.path.isfile(gds):
    sys.exit(f"no layout: {gds}")
if not os.path.isfile(layers):
    sys.exit(f"no layer properties: {layers}")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# 1000 pixels along the longer side, the other side to the cell's shape
box = view.active_cellview().cell.dbbox()
scale = 1000 / max(box.width(), box.height())
view.save_image(png, max(200, round(box.width() * scale)), max(200, round(box.height() * scale)))
