# ------------------------------------------------------------------------------
# plot_layout.py : PNG of the drawn core
# ------------------------------------------------------------------------------
import os

import pya

SOURCE = "build/gds/core.gds"
TARGET = "doc/core_layout.png"
LAYERS = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(SOURCE, 0)
view.load_layer_props(LAYERS)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(TARGET, 640, 640)
