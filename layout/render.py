# Renders a drawn cell for the docs: klayout -zz -r layout/render.py -rd cell=charge_amp
import os

import pya

HERE = os.path.dirname(os.path.abspath(__file__))
name = globals().get("cell", "charge_amp")
width = int(globals().get("width", "800"))

view = pya.LayoutView()
view.load_layout(os.path.join(HERE, "..", "build", "gds", f"{name}.gds"), True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
box = view.active_cellview().cell.dbbox().enlarged(2, 2)
view.zoom_box(box)
view.save_image(os.path.join(HERE, "..", "doc", f"{name}_layout.png"), width, round(width * box.height() / box.width()))
