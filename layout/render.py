# Renders drawn cells for the docs: klayout -zz -r layout/render.py -rd cell=charge_amp (or cell=core)
import os

import pya

HERE = os.path.dirname(os.path.abspath(__file__))
GDS = os.path.join(HERE, "..", "build", "gds")
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech")
CELLS = ["charge_amp", "cmfb", "chopper"]

name = globals().get("cell", "charge_amp")
width = int(globals().get("width", "800"))


def side_by_side(path):
    """The three cells in one layout, bottoms aligned, 20 um apart."""
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    x = 0.0
    for cell in CELLS:
        source = pya.Layout()
        source.read(os.path.join(GDS, f"{cell}.gds"))
        copy = layout.create_cell(cell)
        copy.copy_tree(source.top_cell())
        box = copy.dbbox()
        top.insert(pya.DCellInstArray(copy.cell_index(), pya.DTrans(pya.DVector(x - box.left, -box.bottom))))
        x += box.width() + 20.0
    layout.write(path)


path = os.path.join(GDS, f"{name}.gds")
if name == "core":
    side_by_side(path)

view = pya.LayoutView()
view.load_layout(path, True)
view.load_layer_props(os.path.join(KIT, "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# the kit's text and marker layers only clutter a picture
for layer in view.each_layer():
    if layer.source_layer in (51, 63):
        layer.visible = False

box = view.active_cellview().cell.dbbox().enlarged(2, 2)
view.zoom_box(box)
view.save_image(os.path.join(HERE, "..", "doc", f"{name}_layout.png"), width, round(width * box.height() / box.width()))
