# Draws a PNG of a drawn cell for the datasheet; run after make layout with
# klayout -zz -r layout/plot.py -rd gds=GDS -rd image=PNG -rd width=W -rd height=H

import os

import pya

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# Activ, GatPoly, PolyRes, Metal1 to Metal3 filled; the top-metal plates as outlines over them
FILLED = {(1, 0), (5, 0), (128, 0), (8, 0), (10, 0), (30, 0)}
OUTLINED = {(126, 0), (134, 0)}

if not os.path.exists(gds):  # noqa: F821 (given with -rd)
    raise SystemExit(f"{gds} is missing: run make layout first")  # noqa: F821
view = pya.LayoutView()
view.load_layout(gds, "sg13g2")  # noqa: F821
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
view.save_image(image, int(width), int(height))  # noqa: F821
print(f"{image}: {os.path.getsize(image)} bytes")  # noqa: F821
