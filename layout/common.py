# Small drawing helpers shared by the core cells, in um
import pya

LIBRARY = "SG13_dev"

LAYERS = {
    "Activ": 1,
    "GatPoly": 5,
    "Cont": 6,
    "Metal1": 8,
    "Metal2": 10,
    "pSD": 14,
    "Metal3": 30,
    "NWell": 31,
    "ThickGateOx": 44,
}

TEXT = 25
PIN = 2


def layer(layout, name, purpose=0):
    return layout.layer(LAYERS[name], purpose)


def place(top, device, x, y, flip=False, **params):
    """Place a kit PCell with its origin at (x, y); flip mirrors it about its own left edge."""
    cell = top.layout().create_cell(device, LIBRARY, {key: str(value) for key, value in params.items()})
    if flip:
        width = cell.dbbox().right + cell.dbbox().left
        trans = pya.DCplxTrans(1, 180, True, x + width, y)
    else:
        trans = pya.DCplxTrans(x, y)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell


def rect(top, name, x1, y1, x2, y2, purpose=0):
    top.shapes(layer(top.layout(), name, purpose)).insert(
        pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(top, name, x1, y1, x2, y2, width):
    """A straight horizontal or vertical wire between two centre points."""
    half = width / 2
    if y1 == y2:
        rect(top, name, min(x1, x2), y1 - half, max(x1, x2), y1 + half)
    else:
        rect(top, name, x1 - half, min(y1, y2), x1 + half, max(y1, y2))


def via(top, bottom, upper, x, y, columns=1, rows=1):
    params = {"b_layer": bottom, "t_layer": upper, "vn_columns": columns, "vn_rows": rows}
    cell = top.layout().create_cell("via_stack", LIBRARY, params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(x, y)))


def label(top, name, text, x, y):
    top.shapes(layer(top.layout(), name, TEXT)).insert(pya.DText(text, x, y))
