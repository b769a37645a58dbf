# Drawing helpers for the core cells, on the kit's SG13_dev PCells
from dataclasses import dataclass

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Metal3": (30, 0), "NWell": (31, 0), "ThickGateOx": (44, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0),
}
PIN = 2
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

# Width of tracks and trunks unless a net has its own, and the space between tracks
WIRE = 0.8
SPACE = 0.6

# Thinnest wire on each of the lower metals
THIN = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2}

CONT = 0.16
CONT_PITCH = 0.34


class Sheet:
    """One top cell, drawn in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.top = layout.create_cell(name)
        self.cache = {}

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"the kit has no PCell {name}")
            self.cache[key] = cell
        return self.cache[key]

    def place(self, cell, x, y, mirror=False):
        rotation = pya.DTrans.M90 if mirror else pya.DTrans.R0
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, pya.DVector(x, y))))

    def rect(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.top.shapes(index).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def wire(self, layer, x1, y1, x2, y2, width=None):
        half = (width or THIN[layer]) / 2
        self.rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def via(self, x, y, bottom="Metal1", top="Metal2", columns=1, rows=1):
        cell = self.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)
        self.place(cell, x, y)

        # The PCell leaves a lone cut's landing on a metal between bottom and top under the
        # minimum area (M2.d, M3.d), so we stretch it.
        if columns * rows == 1:
            for metal in METALS[METALS.index(bottom) + 1:METALS.index(top)]:
                self.rect(metal, x - 0.155, y - 0.25, x + 0.155, y + 0.25)

    def label(self, text, layer, x, y):
        index = self.layout.layer(LAYERS[layer][0], PIN)
        self.top.shapes(index).insert(pya.DBox(x - 0.08, y - 0.08, x + 0.08, y + 0.08))
        self.top.shapes(index).insert(pya.DText(text, x, y))


def snap(value):
    return round(value * 200) / 200


def tap(sheet, kind, x1, y1, x2, y2):
    """A substrate ("p") or well ("n") tie over the box; returns the middle height of its Metal1."""
    width, length = snap(x2 - x1), snap(y2 - y1)
    sheet.place(sheet.pcell(kind + "tap1", w=f"{width:g}u", l=f"{length:g}u"), x1, y1)
    return (y1 + y2) / 2


# multi-finger devices with bars

def mos(sheet, kind, x, y, w, l, ng, top):
    """An HV transistor with its lower left Activ corner at (x, y).

    Sources join in a Metal1 bar under the device and drains in one at `top` above it, and the
    gate fingers run down past the source bar into a contacted poly bar. Returns the width and
    the heights of the three bars.
    """
    sheet.place(sheet.pcell(kind + "HV", w=f"{w:g}u", l=f"{l:g}u", ng=str(ng)), x, y)
    finger, pitch = w / ng, l + 0.38
    width = snap(ng * pitch + 0.3)

    # source and drain columns
    for k in range(ng + 1):
        column = x + 0.15 + k * pitch
        if k % 2 == 0:
            sheet.rect("Metal1", column - 0.08, y - 0.8, column + 0.08, y + 0.1)
        else:
            sheet.rect("Metal1", column - 0.08, y + finger - 0.1, column + 0.08, y + top + 0.8)
    sheet.rect("Metal1", x + 0.07, y - 0.8, x + width - 0.07, y - 0.3)
    sheet.rect("Metal1", x + 0.07, y + top + 0.3, x + width - 0.07, y + top + 0.8)

    # gate fingers and their bar
    for i in range(ng):
        left = x + 0.34 + i * pitch
        sheet.rect("GatPoly", left, y - 1.6, left + l, y)
        middle = left + l / 2
        sheet.rect("Cont", middle - 0.08, y - 1.43, middle + 0.08, y - 1.27)
    sheet.rect("GatPoly", x + 0.34, y - 1.6, x + 0.34 + (ng - 1) * pitch + l, y - 1.1)
    sheet.rect("Metal1", x + 0.07, y - 1.6, x + width - 0.07, y - 1.1)
    return width, {"S": y - 0.55, "G": y - 1.35, "D": y + top + 0.55}


# single-finger devices with a gate head

@dataclass
class Finger:
    source: float
    drain: float
    gate: float
    left: float
    right: float
    bottom: float
    top: float
    length: float
    head: float = None


def finger(sheet, kind, w, l, x, y, flip=False, head=None):
    """A one-finger HV transistor with its diffusion's lower left corner at (x, y).

    flip puts the drain on the left. head ("top" or "bottom") draws a contacted poly row and a
    Metal1 pad beyond the diffusion on that side.
    """
    span = l + 0.68
    cell = sheet.pcell(kind + "mosHV", w=f"{w:g}u", l=f"{l:g}u", ng="1")
    sheet.place(cell, x + span if flip else x, y, flip)
    left, right = x + 0.15, x + span - 0.15
    device = Finger(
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
        gate_head(sheet, device, head)
    return device


def gate_head(sheet, device, side):
    x1, x2 = device.left + 0.34, device.left + 0.34 + device.length
    count = int((device.length - 0.14 - CONT) / CONT_PITCH + 1e-9) + 1
    start = device.gate - ((count - 1) * CONT_PITCH + CONT) / 2
    base, sign = (device.top, 1) if side == "top" else (device.bottom, -1)
    sheet.rect("GatPoly", x1, base, x2, base + sign * 0.43)
    for index in range(count):
        cx = start + index * CONT_PITCH
        sheet.rect("Cont", cx, base + sign * 0.2, cx + CONT, base + sign * 0.36)
    sheet.rect("Metal1", x1 + 0.07, base + sign * 0.15, x2 - 0.07, base + sign * 0.41)
    device.head = base + sign * 0.28


def column(sheet, x, y1, y2):
    """Metal1 continuation of a source or drain contact column."""
    sheet.rect("Metal1", x - 0.08, y1, x + 0.08, y2)


def diode(sheet, device):
    """Ties the drain column to the gate pad of a device with a top head."""
    column(sheet, device.drain, device.top - 0.1, device.head + 0.13)
    sheet.rect("Metal1", device.gate, device.head - 0.13, device.drain, device.head + 0.13)


# capacitors

def cap(sheet, x, y, width, height, toward, top_tab, bottom_tab):
    """A cmim with its MIM's lower left corner at (x, y) and two tabs that leave it `toward` +1 (up)
    or -1 (down). The top plate's tab ends on TopMetal1 and the bottom plate's on Metal5, both
    with a via stack down to Metal4 at the returned height."""
    sheet.place(sheet.pcell("cmim", w=f"{width:g}u", l=f"{height:g}u"), x, y)
    edge = y + height if toward > 0 else y
    landing = edge + toward * 4.0
    sheet.rect("TopMetal1", top_tab - 0.9, edge - toward * 3.0, top_tab + 0.9, landing + toward * 0.82)
    sheet.via(top_tab, landing, "Metal4", "TopMetal1", 2, 2)
    sheet.rect("Metal5", bottom_tab - 0.5, edge, bottom_tab + 0.5, landing + toward * 0.5)
    sheet.via(bottom_tab, landing, "Metal4", "Metal5", 2, 2)
    return landing


class Wiring:
    """Horizontal Metal3 tracks in channels between rows and vertical Metal4 trunks that join
    the tracks of one net. A terminal reaches its track by a Metal2 stub."""

    def __init__(self, sheet, widths=None):
        self.sheet = sheet
        self.widths = widths or {}
        self.spans = {}    # (net, y): [x...]
        self.trunks = {}   # net: {x: [y...]}

    def stub(self, net, x, y, track):
        sheet, x = self.sheet, snap(x)
        sheet.via(x, y, "Metal1", "Metal2")
        sheet.rect("Metal2", x - 0.15, y, x + 0.15, track)
        sheet.via(x, track, "Metal2", "Metal3")
        self.spans.setdefault((net, track), []).append(x)

    def trunk(self, net, x, y=None):
        x = snap(x)
        self.trunks.setdefault(net, {}).setdefault(x, [])
        if y is not None:
            self.trunks[net][x].append(y)

    def width(self, net):
        return self.widths.get(net, WIRE)

    def stack(self, nets, edge, direction):
        """Tracks for nets from edge outward, up for direction +1: ({net: y}, the far edge)."""
        tracks = {}
        for net in nets:
            tracks[net] = edge + direction * self.width(net) / 2
            edge += direction * (self.width(net) + SPACE)
        return tracks, edge - direction * SPACE

    def finish(self):
        sheet = self.sheet
        for (net, track), xs in self.spans.items():
            xs, half = xs + list(self.trunks.get(net, {})), self.width(net) / 2
            sheet.rect("Metal3", min(xs) - 0.5, track - half, max(xs) + 0.5, track + half)
        for net, trunks in self.trunks.items():
            tracks, half = self.tracks(net), self.width(net) / 2
            cuts = 2 if half >= 1 else 1
            for x, ends in trunks.items():
                ys = tracks + ends
                sheet.rect("Metal4", x - half, min(ys) - half, x + half, max(ys) + half)
                for track in tracks:
                    sheet.via(x, track, "Metal3", "Metal4", cuts, cuts)

    def tracks(self, net):
        return sorted(track for (name, track) in self.spans if name == net)
