# Drawing helpers for the core cells, in um on the SG13G2 layers
from dataclasses import dataclass

import pya

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
}
WIDTH = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2}

CONT = 0.16
CONT_PITCH = 0.34
PAD = 0.31


def box(cell, name, x1, y1, x2, y2):
    layout = cell.layout()
    index = layout.layer(*LAYERS[name])
    cell.shapes(index).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(cell, name, x1, y1, x2, y2, width=None):
    half = (width or WIDTH[name]) / 2
    box(cell, name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def via(cell, x, y, bottom=1, top=2):
    for level in range(bottom, top):
        box(cell, f"Via{level}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for metal in (level, level + 1):
            box(cell, f"Metal{metal}", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)

    # a landing that no wire joins is stretched to the minimum area of Metal2 and up
    for metal in range(bottom + 1, top):
        box(cell, f"Metal{metal}", x - PAD / 2, y - 0.25, x + PAD / 2, y + 0.25)


def label(cell, metal, x, y, text):
    layout = cell.layout()
    pin = layout.layer(LAYERS[f"Metal{metal}"][0], 2)
    cell.shapes(pin).insert(pya.DBox(x - 0.08, y - 0.08, x + 0.08, y + 0.08))
    cell.shapes(pin).insert(pya.DText(text, x, y))


def pcell(cell, name, params, x, y, flip=False):
    layout = cell.layout()
    device = layout.create_cell(name, "SG13_dev", params)
    if device is None:
        raise RuntimeError(f"no PCell {name} in SG13_dev")
    trans = pya.DTrans(pya.DTrans.M90, x, y) if flip else pya.DTrans(x, y)
    cell.insert(pya.DCellInstArray(device.cell_index(), trans))
    return device


@dataclass
class Mos:
    source: float
    drain: float
    gate: float
    left: float
    right: float
    bottom: float
    top: float
    length: float
    head: float = None


def mos(cell, kind, w, l, x, y, flip=False, head=None):
    """Places an HV MOS with its diffusion's lower left corner at (x, y).

    flip puts the drain on the left. head ("top" or "bottom") draws a poly
    contact row and a Metal1 pad beyond the diffusion on that side.
    """
    name = {"n": "nmosHV", "p": "pmosHV"}[kind]
    span = l + 0.68
    pcell(cell, name, {"w": f"{w}u", "l": f"{l}u", "ng": 1}, x + span if flip else x, y, flip)
    left, right = x + 0.15, x + span - 0.15
    device = Mos(
        source=right if flip else left,
        drain=left if flip else right,
        gate=x + span / 2,
        left=x,
        right=x + span,
        bottom=y,
        top=y + w,
        length=l,
    )
    if head:
        gate_head(cell, device, head)
    return device


def gate_head(cell, device, side):
    x1, x2 = device.left + 0.34, device.left + 0.34 + device.length
    count = int((device.length - 0.14 - CONT) / CONT_PITCH + 1e-9) + 1
    start = device.gate - ((count - 1) * CONT_PITCH + CONT) / 2
    if side == "top":
        base, sign = device.top, 1
    else:
        base, sign = device.bottom, -1
    box(cell, "GatPoly", x1, base, x2, base + sign * 0.43)
    for index in range(count):
        cx = start + index * CONT_PITCH
        box(cell, "Cont", cx, base + sign * 0.2, cx + CONT, base + sign * 0.36)
    box(cell, "Metal1", x1 + 0.07, base + sign * 0.15, x2 - 0.07, base + sign * 0.41)
    device.head = base + sign * 0.28


def column(cell, x, y1, y2):
    """Metal1 continuation of a source or drain contact column."""
    box(cell, "Metal1", x - 0.08, y1, x + 0.08, y2)


def diode(cell, device):
    """Ties the drain column to the gate pad of a device with a top head."""
    column(cell, device.drain, device.top - 0.1, device.head + 0.13)
    box(cell, "Metal1", device.gate, device.head - 0.13, device.drain, device.head + 0.13)


def tap(cell, kind, x1, y1, x2, y2):
    name = {"n": "ntap1", "p": "ptap1"}[kind]
    pcell(cell, name, {"w": f"{round(x2 - x1, 3)}u", "l": f"{round(y2 - y1, 3)}u"}, x1, y1)
