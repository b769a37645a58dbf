# Renders a drawn core cell to PNG: klayout -zz -r layout/render.py -rd cell=chopper
import os

import pya

HERE = os.path.dirname(os.path.abspath(__file__))
name = globals().get("cell", "chopper")
kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech")

view = pya.LayoutView()
view.load_layout(os.path.join(HERE, "..", "build", "gds", f"{name}.gds"))
view.load_layer_props(os.path.join(kit, "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# hide the kit's text and marker layers, which only clutter a picture
for layer in view.each_layer():
    if layer.source_layer in (51, 63):
        layer.visible = False

view.save_image(os.path.join(HERE, "..", "doc", f"{name}_layout.png"), 800, 420)
