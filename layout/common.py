# Drawing helpers for the core cells, on the kit's SG13_dev PCells
import pya

LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0),
}
LABEL = 25

# Width of tracks and trunks unless a net has its own, and the space between tracks
WIRE = 0.8
SPACE = 0.6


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

    def place(self, cell, x, y):
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))

    def rect(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.top.shapes(index).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(self, x, y, bottom, top, columns=1, rows=1):
        cell = self.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)
        self.place(cell, x, y)

    def label(self, text, layer, x, y):
        number, _ = LAYERS[layer]
        self.top.shapes(self.layout.layer(number, LABEL)).insert(pya.DText(text, x, y))


def snap(value):
    return round(value * 200) / 200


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


def tap(sheet, kind, x1, x2, y):
    """A tie strip 1 um tall from x1 to x2, bottom at y; returns the middle of its Metal1."""
    length = snap(x2 - x1)
    sheet.place(sheet.pcell(kind + "tap1", w=f"{length:g}u", l="1u"), x1, y)
    return y + 0.5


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
