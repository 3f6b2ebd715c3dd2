"""PNG of a drawn cell with the kit's layer colours, for the documents.

Run by `make layout-png` through `klayout -zz -r layout/png.py -rd gds=... -rd png=...`.
"""

import os

import pya

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH = 900

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(LAYER_PROPERTIES)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
box = view.box()
height = max(1, int(WIDTH * box.height() / box.width()))
view.save_image(png, WIDTH, height)
