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

# Width of tracks and trunks unless a net has its own, and the space between tracks in a channel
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


# wiring tables

class TableError(Exception):
    """The wiring tables and the device tables of a cell disagree."""


# Space kept between shapes of two nets on one metal, a little over the kit's minimums
SPACING = {"Metal1": 0.2, "Metal2": 0.25, "Metal3": 0.25, "Metal4": 0.25, "Metal5": 0.25, "TopMetal1": 1.7}

# Half sizes of a via stack's landing on its end metals and on the metals between them
LANDING = {1: (0.145, 0.105), 2: (0.35, 0.31)}
INNER_LANDING = {1: (0.155, 0.25), 2: (0.35, 0.31)}
TOP_LANDING = (0.82, 0.82)


@dataclass(frozen=True)
class Wire:
    net: str
    layer: str
    x1: float
    y1: float
    x2: float
    y2: float
    width: float = 0.0

    def box(self):
        half = (self.width or THIN.get(self.layer, 0.2)) / 2
        return (min(self.x1, self.x2) - half, min(self.y1, self.y2) - half,
                max(self.x1, self.x2) + half, max(self.y1, self.y2) + half)


@dataclass(frozen=True)
class Via:
    net: str
    x: float
    y: float
    bottom: str = "Metal1"
    top: str = "Metal2"
    cuts: int = 1

    def landings(self):
        """(layer, box) for each metal the stack lands on."""
        first, last = METALS.index(self.bottom), METALS.index(self.top)
        for index in range(first, last + 1):
            metal = METALS[index]
            if metal == "TopMetal1":
                half = TOP_LANDING
            elif index in (first, last):
                half = LANDING[self.cuts]
            else:
                half = INNER_LANDING[self.cuts]
            yield metal, (self.x - half[0], self.y - half[1], self.x + half[0], self.y + half[1])


def mirror(items, swap, centre=0.0):
    """The M side of a P side table: every wire and via reflected about x = centre, nets swapped."""
    out = []
    for item in items:
        net = swap.get(item.net, item.net)
        if isinstance(item, Wire):
            out.append(Wire(net, item.layer, snap(2 * centre - item.x2), item.y1, snap(2 * centre - item.x1),
                            item.y2, item.width))
        else:
            out.append(Via(net, snap(2 * centre - item.x), item.y, item.bottom, item.top, item.cuts))
    return out


def crossing(upper, lower, ys, ends, centre, step, layers, width):
    """Two nets that trade tracks at the centre line: `upper` leaves the upper track on the P side,
    steps down through the middle one and lands on the lower track of the M side, while `lower`
    climbs straight across at the centre. ys are the upper, middle and lower track heights, ends
    the inner ends of the P side's upper and lower tracks, and layers the track metal and the
    metal between tracks. Returns the wires, the leads from the tracks' ends included, and vias."""
    high, middle, low = ys
    upper_end, lower_end = ends
    track, riser = layers
    left, right = snap(centre - step), snap(centre + step)
    wires = [
        Wire(upper, riser, left, middle, left, high, width),
        Wire(upper, track, left, middle, right, middle, width),
        Wire(upper, riser, right, low, right, middle, width),
        Wire(lower, riser, centre, low, centre, high, width),
    ]
    leads = [(upper, high, upper_end, left), (lower, high, centre, snap(2 * centre - upper_end)),
             (lower, low, lower_end, centre), (upper, low, right, snap(2 * centre - lower_end))]
    wires += [Wire(net, track, start, y, end, y, width) for net, y, start, end in leads if start < end]
    vias = [Via(upper, left, high, track, riser), Via(upper, left, middle, track, riser),
            Via(upper, right, middle, track, riser), Via(upper, right, low, track, riser),
            Via(lower, centre, low, track, riser), Via(lower, centre, high, track, riser)]
    return wires, vias


def overlaps(a, b, space=0.0):
    return a[0] < b[2] + space and b[0] < a[2] + space and a[1] < b[3] + space and b[1] < a[3] + space


class Plan:
    """The wiring of one cell. `side` holds the P side as written, which is mirrored with the net
    swap into the M side; `middle` holds wires of shared nets that are not mirrored, `crossings`
    the pieces where a pair trades tracks at the centre, and `devices` the stubs and vias that
    join the devices to their tracks."""

    def __init__(self, name, swap, centre=0.0):
        self.name = name
        self.swap = swap
        self.centre = centre
        self.side, self.middle, self.crossings, self.devices = [], [], [], []

    def shapes(self):
        return self.side + mirror(self.side, self.swap, self.centre) + self.middle + self.crossings + self.devices

    def fail(self, message):
        raise TableError(f"{self.name}: {message}")

    def check(self, device_nets):
        self.check_sides()
        items = self.shapes()
        boxes = []
        for item in items:
            if item.net not in device_nets:
                self.fail(f"{describe(item)} is on net {item.net}, which no device uses")
            if isinstance(item, Wire):
                boxes.append((item.layer, item.box(), item))
            else:
                boxes.extend((layer, box, item) for layer, box in item.landings())
        self.check_spacing(boxes)
        self.check_joins(items, boxes)
        self.check_pieces(boxes)

    def check_sides(self):
        for item in self.side:
            right = max(item.x1, item.x2) if isinstance(item, Wire) else item.x
            differential = self.swap.get(item.net, item.net) != item.net
            if right > self.centre + 1e-6:
                self.fail(f"the P side table holds {describe(item)}, beyond the centre line")
            if differential and isinstance(item, Wire) and item.box()[2] + SPACING[item.layer] / 2 > self.centre:
                self.fail(f"{describe(item)} runs into its own mirror image on {self.swap[item.net]}")
        for item in self.middle:
            if self.swap.get(item.net, item.net) != item.net:
                self.fail(f"{describe(item)} is a differential net outside the mirrored table")
        for item in self.crossings:
            if self.swap.get(item.net, item.net) == item.net:
                self.fail(f"{describe(item)} is in a crossing but has no partner")

    def check_spacing(self, boxes):
        by_layer = {}
        for layer, box, item in boxes:
            by_layer.setdefault(layer, []).append((box, item))
        for layer, entries in by_layer.items():
            space = SPACING[layer]
            entries.sort(key=lambda entry: entry[0][0])
            for index, (box, item) in enumerate(entries):
                for other_box, other in entries[index + 1:]:
                    if other_box[0] >= box[2] + space:
                        break
                    if other.net != item.net and overlaps(box, other_box, space - 1e-6):
                        self.fail(f"{describe(item)} and {describe(other)} cross or come too close on {layer}")

    def check_joins(self, items, boxes):
        """Every via must land on a wire of its net at both ends (a device's Metal1 and a cap's
        plate aside), and every wire must meet a via or wire of its own net."""
        wires = [(item.layer, item.box(), item) for item in items if isinstance(item, Wire)]
        for item in items:
            if isinstance(item, Via):
                for layer, box in item.landings():
                    if layer not in (item.bottom, item.top) or layer == "Metal1":
                        continue
                    if not any(wl == layer and other.net == item.net and overlaps(box, wb) for wl, wb, other in wires):
                        self.fail(f"{describe(item)} has no {item.net} wire on {layer}")
        for layer, box, item in wires:
            if not any(ol == layer and other is not item and other.net == item.net and overlaps(box, ob)
                       for ol, ob, other in boxes):
                self.fail(f"{describe(item)} joins nothing")

    def check_pieces(self, boxes):
        """Each net's wiring must be one piece."""
        index = {id(item): number for number, item in enumerate({id(item): item for _, _, item in boxes}.values())}
        parent = list(range(len(index)))

        def root(node):
            while parent[node] != node:
                parent[node] = parent[parent[node]]
                node = parent[node]
            return node

        by_layer = {}
        for layer, box, item in boxes:
            by_layer.setdefault(layer, []).append((box, item))
        for entries in by_layer.values():
            entries.sort(key=lambda entry: entry[0][0])
            for number, (box, item) in enumerate(entries):
                for other_box, other in entries[number + 1:]:
                    if other_box[0] > box[2]:
                        break
                    if other.net == item.net and overlaps(box, other_box):
                        parent[root(index[id(item)])] = root(index[id(other)])
        pieces = {}
        for _, _, item in boxes:
            pieces.setdefault(item.net, {}).setdefault(root(index[id(item)]), item)
        for net, roots in sorted(pieces.items()):
            if len(roots) > 1:
                apart = ", ".join(describe(item) for item in list(roots.values())[:3])
                self.fail(f"{net} is drawn in {len(roots)} pieces, among them {apart}")

    def draw(self, sheet):
        for item in self.shapes():
            if isinstance(item, Wire):
                sheet.rect(item.layer, *item.box())
            else:
                sheet.via(item.x, item.y, item.bottom, item.top, item.cuts, item.cuts)


def describe(item):
    if isinstance(item, Wire):
        return f"the {item.layer} wire of {item.net} from ({item.x1:g}, {item.y1:g}) to ({item.x2:g}, {item.y2:g})"
    return f"the via of {item.net} at ({item.x:g}, {item.y:g})"


# matched groups

def check_centroids(name, units, groups, tolerance=0.01):
    """units: (device, x, y, weight) for each drawn piece. Each group's devices must share one
    centroid within tolerance."""
    sums = {}
    for device, x, y, weight in units:
        total = sums.setdefault(device, [0.0, 0.0, 0.0])
        total[0] += weight * x
        total[1] += weight * y
        total[2] += weight
    for group in groups:
        missing = [device for device in group if device not in sums]
        if missing:
            raise TableError(f"{name}: matched group {' '.join(group)} has no drawn {' '.join(missing)}")
        points = {device: (sums[device][0] / sums[device][2], sums[device][1] / sums[device][2]) for device in group}
        first = points[group[0]]
        for device in group[1:]:
            point = points[device]
            if abs(point[0] - first[0]) > tolerance or abs(point[1] - first[1]) > tolerance:
                raise TableError(f"{name}: the centroid of {device} ({point[0]:.3f}, {point[1]:.3f}) is not that of "
                                 f"{group[0]} ({first[0]:.3f}, {first[1]:.3f})")


# Latch-up rule LU.b of the kit: every part of N+ Activ outside NWell lies within 20 um of a
# substrate tie (P+ Activ outside NWell). The kit's deck passes a whole diffusion when any part of
# it is that near; this takes each part, against a circle drawn inside the true one.
LATCHUP_REACH = 20.0


def far_from_ties(cell, reach=LATCHUP_REACH):
    """The pieces of N+ Activ outside NWell in `cell` that lie farther than `reach` um from every
    substrate tie, as boxes (x1, y1, x2, y2) in um."""
    layout = cell.layout()

    def region(name):
        return pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))

    activ, psd, nwell = region("Activ"), region("pSD"), region("NWell")
    if activ.is_empty():
        raise TableError(f"{cell.name}: no Activ to check for substrate ties")
    outside = pya.Region(cell.bbox()) - nwell
    ties = (activ & psd) & outside
    nplus = (activ - psd) & outside
    radius = round(reach / layout.dbu)
    covered = ties.minkowski_sum(pya.Polygon.ellipse(pya.Box(-radius, -radius, radius, radius), 128))
    boxes = [piece.bbox().to_dtype(layout.dbu) for piece in (nplus - covered).each_merged()]
    return [(box.left, box.bottom, box.right, box.top) for box in boxes]


def check_ties(cell, reach=LATCHUP_REACH):
    far = far_from_ties(cell, reach)
    if far:
        where = ", ".join(f"({x1:.2f}, {y1:.2f}; {x2:.2f}, {y2:.2f})" for x1, y1, x2, y2 in far)
        raise TableError(f"{cell.name}: N+ Activ farther than {reach:g} um from a substrate tie (LU.b) at {where}")
