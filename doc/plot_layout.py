"""Writes doc/core_layout.png, the drawn preamplifier and comparator side by side.

Generated from build/layout/*.gds (make gds) with KLayout's layer colours of the kit.
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout"
OUT = sys.argv[1] if len(sys.argv) > 1 else "doc/core_layout.png"
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

layout = db.Layout()
top = layout.create_cell("core")
x = 0.0
for name in ("silvar_preamp", "silvar_comp"):
    part = db.Layout()
    part.read(os.path.join(GDS, name + ".gds"))
    cell = layout.create_cell(name)
    cell.copy_tree(part.top_cell())
    box = cell.dbbox()
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    x += box.width() + 4.0

path = OUT + ".gds"
layout.write(path)
view = lay.LayoutView()
view.load_layout(path, 0)
view.max_hier()
view.load_layer_props(LYP)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(OUT, 640, 960)
os.remove(path)
