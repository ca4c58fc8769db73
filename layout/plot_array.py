# Draws doc/array.png from build/gds/katydid_array.gds; run after make layout with
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plot_array.py

import os

import pya

GDS = "build/gds/katydid_array.gds"
IMAGE = "doc/array.png"
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# Activ, GatPoly, PolyRes, Metal1 and Metal2 filled; the top-metal plates as outlines over them
FILLED = {(1, 0), (5, 0), (128, 0), (8, 0), (10, 0)}
OUTLINED = {(126, 0), (134, 0)}

if not os.path.exists(GDS):
    raise SystemExit(f"{GDS} is missing: run make layout first")
view = pya.LayoutView()
view.load_layout(GDS, "sg13g2")
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()

layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    key = (node.source_layer, node.source_datatype)
    node.visible = key in FILLED or key in OUTLINED
    node.dither_pattern = 1 if key in OUTLINED else 0
    node.width = 2 if key in OUTLINED else 1
    node.transparent = True
    layers.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(IMAGE, 520, 760)
print(f"{IMAGE}: {os.path.getsize(IMAGE)} bytes")
