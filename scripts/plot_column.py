import os
import sys

import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(root, "build", "dewcim_column.gds")
out = globals().get("out", os.path.join(root, "doc", "column_layout.png"))
if not os.path.exists(gds):
    sys.exit(f"plot_column.py: {gds} not found; run make first")
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout",
                      "tech", "sg13g2.lyp")
if not os.path.exists(layers):
    sys.exit(f"plot_column.py: {layers} not found")

# VIEW
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.max_hier()

# WHOLE COLUMN, OR A WINDOW IN UM (-rd window=x1,y1,x2,y2)
if globals().get("window"):
    box = pya.DBox(*(float(v) for v in window.split(",")))
else:
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(1, 1)
view.zoom_box(box)
width = 420
height = round(width * box.height() / box.width())
view.save_image(out, width, height)
print(f"plot_column.py: wrote {out}, {width} x {height} pixels")
