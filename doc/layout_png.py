# Draws doc/rectifier_layout.png from the built GDS: make layout-png
import os

import pya

view = pya.LayoutView()
view.load_layout(os.environ.get("RECTIFIER_GDS", "build/gds/rectifier.gds"), True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image(os.environ.get("PNG", "doc/rectifier_layout.png"), 1200, 560)
