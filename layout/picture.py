#!/usr/bin/env python3
# Sinpa core picture

import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "sinpa_core.gds")
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout",
                   "tech", "sky130A.lyp")
OUT = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "doc", "layout.png")
SIZE = int(sys.argv[2]) if len(sys.argv) > 2 else 900

# draw the routing and device layers only
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20),
         (89, 44)}

view = lay.LayoutView()
view.load_layout(GDS)
view.load_layer_props(LYP)
view.max_hier()
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    layer.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
box = view.active_cellview().layout().top_cell().dbbox()
height = int(SIZE * box.height() / box.width())
view.save_image(OUT, SIZE, height)
print(f"picture: wrote {os.path.relpath(OUT, ROOT)}, {SIZE} x {height} px")
