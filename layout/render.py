# Renders a drawn cell to doc/: klayout -zz -r layout/render.py -rd cell=cmfb
import os

import pya

HERE = os.path.dirname(os.path.abspath(__file__))
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech")

name = globals().get("cell", "cmfb")
view = pya.LayoutView()
view.load_layout(os.path.join(HERE, "..", "build", "gds", f"{name}.gds"))
view.load_layer_props(os.path.join(KIT, "sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
view.save_image(os.path.join(HERE, "..", "doc", f"{name}_layout.png"), 800, 560)
