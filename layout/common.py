# Small drawing helpers shared by the core cells
import pya

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
}
PIN_PURPOSE = 2


def box(cell, layer, x1, y1, x2, y2):
    index = cell.layout().layer(*LAYERS[layer])
    cell.shapes(index).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(cell, layer, x1, y1, x2, y2, width):
    half = width / 2
    box(cell, layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def place(cell, pcell, x, y, mirror=False, **params):
    device = cell.layout().create_cell(pcell, "SG13_dev", params)
    rotation = pya.DTrans.M90 if mirror else pya.DTrans.R0
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(rotation, pya.DVector(x, y))))
    return device


def via(cell, x, y, bottom="Metal1", top="Metal2"):
    params = {"b_layer": bottom, "t_layer": top, "vn_columns": 1, "vn_rows": 1,
              "vt1_columns": 1, "vt1_rows": 1}
    stack = cell.layout().create_cell("via_stack", "SG13_dev", params)
    cell.insert(pya.DCellInstArray(stack.cell_index(), pya.DTrans(pya.DVector(x, y))))


def label(cell, layer, text, x, y, size=0.2):
    layer_number, _ = LAYERS[layer]
    index = cell.layout().layer(layer_number, PIN_PURPOSE)
    half = size / 2
    cell.shapes(index).insert(pya.DBox(x - half, y - half, x + half, y + half))
    cell.shapes(index).insert(pya.DText(text, x, y))
