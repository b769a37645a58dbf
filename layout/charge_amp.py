# Folded-cascode charge amplifier, drawn as a mirror image about x = 0 with the CIP/VON half on the left
from common import SPACE, WIRE, Plan, Sheet, TableError, Via, Wire, check_centroids, crossing, mos, snap, tap

SWAP = {"CIP": "CIM", "VON": "VOP", "F1": "F2", "T1": "T2", "BX1": "BX2"}
SWAP |= {right: left for left, right in SWAP.items()}

# Supply and tail tracks carry up to 1.2 mA and are drawn 2 um wide.
WIDTHS = {"VDD": 2.0, "VSS": 2.0, "TAIL": 2.0}
STUB = 0.3

UNIT_GAP = 1.0
CAP_GAP = 3.0

# Margins between a row's devices and the tracks on either side
UNDER = 4.6
OVER = 1.6

# Half the distance between the risers of a crossing, and the width of its pieces
CROSS_STEP = 1.5
CROSS_WIDTH = 0.5


def fet(name, d, g, s, w, l, ng=1):
    return {"name": name, "w": w, "l": l, "ng": ng, "D": d, "G": g, "S": s}


def swapped(unit):
    return unit | {"name": unit["name"][:-1] + "2"} | {pin: SWAP.get(unit[pin], unit[pin]) for pin in "DGS"}


def pair(a, b, pattern):
    return [a if letter == "A" else b for letter in pattern]


# devices, in units where a device is split
# The sinks' fingers are 18 um, twice the schematic's, so that their ABBA row keeps the width of
# the cell. LVS compares the summed width.
XMN1 = fet("XMN1", "F1", "VCMFB", "VSS", 198, 4, 11)
XMNC1 = fet("XMNC1", "VON", "CN", "F1", 60, 2, 6)
XMSN1 = fet("XMSN1", "CIP", "RST", "VON", 20, 0.45, 5)
XMP1 = fet("XMP1", "F1", "CIP", "TAIL", 100, 0.5, 10)
XMPT1 = fet("XMPT1", "T1", "BP", "VDD", 11, 1)
XMSP1 = fet("XMSP1", "CIP", "RSTB", "VON", 6, 0.4, 3)
XMPC1 = fet("XMPC1", "VON", "CP", "T1", 10, 0.5, 1)
XMN2, XMNC2, XMSN2, XMP2, XMPT2, XMSP2, XMPC2 = map(swapped, (XMN1, XMNC1, XMSN1, XMP1, XMPT1, XMSP1, XMPC1))

# range switches, at the outer ends of rows 1 and 5
# Source and drain are swapped against the schematic, so that BX1 lands in the channels under
# rows 1 and 5, which carry no CIP.
XMGN1 = fet("XMGN1", "VON", "RNG", "BX1", 6, 0.45, 2)
XMGP1 = fet("XMGP1", "VON", "RNGB", "BX1", 6, 0.4, 2)
XMGR1 = fet("XMGR1", "VSS", "RNGB", "BX1", 2, 0.45)
XMGN2, XMGP2, XMGR2 = map(swapped, (XMGN1, XMGP1, XMGR1))

DUMMY = fet("dummy", "TAIL", "TAIL", "TAIL", 100, 0.5, 10)
TOP_DUMMY = fet("dummy", "VDD", "VDD", "VDD", 11, 1)

XMNB0 = fet("XMNB0", "IB", "IB", "VSS", 2, 1)
XMNB1 = fet("XMNB1", "BP", "IB", "VSS", 4, 1)
XMNB2 = fet("XMNB2", "CN", "CN", "VSS", 2, 3)
XMNB3 = fet("XMNB3", "CP", "IB", "VSS", 2, 1)
XMPB0 = fet("XMPB0", "BP", "BP", "VDD", 6.6, 1)
XMPB1 = fet("XMPB1", "CN", "BP", "VDD", 3.3, 1)
XMPB2 = fet("XMPB2", "CP", "CP", "VDD", 2, 2)
XMPT = fet("XMPT", "TAIL", "BP", "VDD", 297, 1, 27) | {"stubs": 9}   # 0.1 mA a stub

# Rows from the bottom up: (kind, well net, units, gap at the centre line). Each pair shares one
# centroid, and all but the sinks read the same when mirrored with P and M swapped. The top
# sources need an empty slot at the centre for that, which holds a dummy. The ABBA sinks mirror
# onto themselves. Every net of a pair thus reaches both halves and crosses the centre line.
ROWS = [
    # the wider centre keeps the inner sinks' drains clear of the innermost cascode sources, which
    # land on the same F2 track on the M side
    ("nmos", "VSS", pair(XMN1, XMN2, "ABBA"), 3.0),
    ("nmos", "VSS", [XMGR1, XMGN1, XMSN1] + pair(XMNC1, XMNC2, "ABBABAAB") + [XMSN2, XMGN2, XMGR2], UNIT_GAP),
    ("nmos", "VSS", [XMNB0, XMNB1, XMNB3, XMNB2], UNIT_GAP),
    ("pmos", "TAIL", [DUMMY] + pair(XMP1, XMP2, "ABBAABBAAB") + [DUMMY], UNIT_GAP),
    ("pmos", "TAIL", [DUMMY] + pair(XMP1, XMP2, "BAABBAABBA") + [DUMMY], UNIT_GAP),
    ("pmos", "VDD", [XMGP1, XMPB1, XMPB0, XMPT, XMPB2, XMGP2], UNIT_GAP),
    ("pmos", "VDD", [XMSP1] + pair(XMPT1, XMPT2, "BAA") + [TOP_DUMMY] + pair(XMPT1, XMPT2, "BBA") + [XMSP2], UNIT_GAP),
    # the wider centre keeps the innermost sources clear of the T1/T2 crossing
    ("pmos", "VDD", pair(XMPC1, XMPC2, "ABBABAAB"), 3.0),
]

MATCHED = [("XMP1", "XMP2"), ("XMN1", "XMN2"), ("XMNC1", "XMNC2"), ("XMPC1", "XMPC2"), ("XMPT1", "XMPT2")]

# Tracks of the P (left) half, one table for each channel from below row 0 to above row 7:
# (net, layer, height of the centre over the channel's floor, role). "up" takes the drains of
# the row below, "down" the wells, gates and sources of the row above, "both" either, "pass"
# only trunks and capacitor tabs, and "shield" is a quiet VSS line beside CIP or CIM. Shared nets
# run on to the centre line, where they meet their own mirror image.
CHANNELS = [
    [   # capacitor tabs, sinks' gates and sources
        ("VSS", "Metal3", 0.4, "shield"),
        ("CIP", "Metal3", 1.8, "pass"),
        ("VSS", "Metal3", 3.2, "shield"),
        ("VON", "Metal3", 4.6, "pass"),
        ("BX1", "Metal3", 6.0, "pass"),
        ("VCMFB", "Metal3", 7.4, "down"),
        ("VSS", "Metal3", 9.4, "down"),
    ],
    [   # sinks' drains, cascodes' sources, NMOS switch sources
        ("F2", "Metal3", 0.4, "both"),
        ("F1", "Metal3", 3.2, "both"),
        ("VON", "Metal3", 4.6, "down"),
        ("BX1", "Metal3", 6.0, "down"),
        ("CN", "Metal3", 7.4, "down"),
        ("RST", "Metal3", 8.8, "down"),
        ("RNG", "Metal3", 10.2, "down"),
        ("RNGB", "Metal3", 11.6, "down"),
        ("VSS", "Metal3", 13.6, "down"),
    ],
    [   # NMOS switch drains and cascodes' drains, NMOS bias
        ("VSS", "Metal3", 0.4, "shield"),
        ("CIP", "Metal3", 1.8, "up"),
        ("VSS", "Metal3", 3.2, "shield"),
        ("VOP", "Metal3", 4.6, "up"),
        ("VON", "Metal3", 7.4, "up"),
        ("CN", "Metal3", 8.8, "down"),
        ("IB", "Metal3", 10.2, "down"),
        ("VSS", "Metal3", 12.2, "both"),
    ],
    [   # NMOS bias drains, first input row's gates
        ("CN", "Metal3", 0.4, "up"),
        ("CP", "Metal3", 1.8, "up"),
        ("BP", "Metal3", 3.2, "up"),
        ("IB", "Metal3", 4.6, "up"),
        ("VSS", "Metal3", 6.0, "shield"),
        ("CIM", "Metal3", 7.4, "down"),
        ("VSS", "Metal3", 8.8, "shield"),
        ("CIP", "Metal3", 10.2, "down"),
        ("VSS", "Metal3", 11.6, "shield"),
        ("TAIL", "Metal3", 13.6, "down"),
    ],
    [   # first input row's drains, second row's gates
        ("F2", "Metal3", 0.4, "up"),
        ("F1", "Metal3", 3.2, "up"),
        ("TAIL", "Metal3", 5.2, "up"),
        ("VSS", "Metal3", 7.2, "shield"),
        ("CIM", "Metal3", 8.6, "down"),
        ("VSS", "Metal3", 10.0, "shield"),
        ("CIP", "Metal3", 11.4, "down"),
        ("VSS", "Metal3", 12.8, "shield"),
        ("TAIL", "Metal3", 14.8, "down"),
    ],
    [   # second input row's drains, load capacitor tabs, PMOS bias and range switches
        ("F2", "Metal3", 0.4, "up"),
        ("F1", "Metal3", 3.2, "up"),
        ("TAIL", "Metal3", 5.2, "up"),
        ("VON", "Metal3", 7.2, "pass"),
        ("VSS", "Metal3", 9.2, "pass"),
        ("CP", "Metal3", 11.2, "down"),
        ("BP", "Metal3", 12.6, "down"),
        ("BX1", "Metal3", 14.0, "down"),
        ("RNGB", "Metal3", 15.4, "down"),
        ("VDD", "Metal3", 17.4, "down"),
    ],
    [   # PMOS bias drains, top sources' gates, PMOS switch sources
        ("CN", "Metal3", 0.4, "up"),
        ("CP", "Metal3", 1.8, "up"),
        ("TAIL", "Metal3", 3.8, "up"),
        ("BP", "Metal3", 5.8, "both"),
        ("VON", "Metal3", 7.2, "both"),
        ("RSTB", "Metal3", 8.6, "down"),
        ("VDD", "Metal3", 10.6, "down"),
    ],
    [   # PMOS switch drains, top sources' drains, PMOS cascodes' sources
        ("VSS", "Metal3", 0.4, "shield"),
        ("CIP", "Metal3", 1.8, "up"),
        ("VSS", "Metal3", 3.2, "shield"),
        ("T2", "Metal3", 4.6, "both"),
        ("T1", "Metal3", 7.4, "both"),
        ("CP", "Metal3", 8.8, "down"),
        ("VDD", "Metal3", 10.8, "both"),
    ],
    [   # PMOS cascodes' drains
        ("VOP", "Metal3", 0.4, "up"),
        ("VON", "Metal3", 3.2, "up"),
    ],
]

# Pairs that trade tracks at the centre line: (channel, net leaving the upper track on the P side,
# net on the lower track, height of the middle track). Between CIP and CIM the middle track is
# their VSS shield, which stops short of the crossing on either side.
CROSSINGS = [
    (1, "F1", "F2", 1.8),
    (2, "VON", "VOP", 6.0),
    (3, "CIP", "CIM", 8.8),
    (4, "F1", "F2", 1.8),
    (4, "CIP", "CIM", 10.0),
    (5, "F1", "F2", 1.8),
    (7, "T1", "T2", 6.0),
    (8, "VON", "VOP", 1.8),
]

# Vertical trunks of the P half: (net, layer, x, first channel, last channel, width). Each joins
# the tracks of its net in those channels. CIP runs between two VSS trunks.
TRUNKS = [
    ("VSS", "Metal4", -104.0, 0, 7, 2.0),
    ("VDD", "Metal4", -100.5, 5, 7, 2.0),
    ("RNGB", "Metal4", -79.0, 1, 5, WIRE),
    ("BX1", "Metal4", -76.0, 0, 5, WIRE),
    ("TAIL", "Metal4", -57.0, 3, 6, 2.0),
    ("F1", "Metal4", -48.0, 1, 5, WIRE),
    ("VON", "Metal4", -44.0, 0, 8, WIRE),
    ("CN", "Metal4", -40.0, 1, 6, WIRE),
    ("BP", "Metal4", -36.0, 3, 6, WIRE),
    ("CP", "Metal4", -32.0, 3, 7, WIRE),
    ("VSS", "Metal4", -28.5, 0, 7, WIRE),
    ("CIP", "Metal4", -27.0, 0, 7, WIRE),
    ("VSS", "Metal4", -25.5, 0, 7, WIRE),
    ("IB", "Metal4", -8.0, 2, 3, WIRE),
]

# Capacitors of the P half: (name, top net, bottom net, left, width, height, tier, top tab, bottom
# tab, channel of the tabs). Cint's halves and the Miller capacitor sit under row 0 with their
# tabs up, the upper tier (0) aligned at its top edges. The load capacitor is two halves over the
# PMOS rows with tabs down (one MIM may not exceed 5625 um2, MIM.g); its VSS bottom plates on
# Metal5 shield the wiring below from the VON and VOP plates.
#
# Cint's four halves of a side form a square, with the low range's XCI1A and XCI1B on one
# diagonal and the high range's XCI1C and XCI1D on the other, so that both ranges share one
# centroid. The halves of the lower tier (1) have no top tab: their top plates are bridged on
# TopMetal1 to the halves above. XCI1A's bottom plate takes a lead up the gap beside XCC2 to the
# VON track, and XCI1D's steps through the crossing of the gaps into XCI1C's.
CINT = 14.09
CC = 46
INNER = -CAP_GAP / 2 - CINT
OUTER = -3 * CAP_GAP / 2 - 2 * CINT
BOTTOM_CAPS = [
    ("XCI1B", "CIP", "VON", INNER, CINT, CINT, 0, -12.0, -5.0, 0),
    ("XCI1C", "CIP", "BX1", OUTER, CINT, CINT, 0, -27.0, -31.0, 0),
    ("XCI1A", "CIP", "VON", OUTER, CINT, CINT, 1, None, OUTER - CAP_GAP / 2, 0),
    ("XCI1D", "CIP", "BX1", INNER, CINT, CINT, 1, None, None, 0),
    ("XCC2", "VON", "VCMFB", -5 * CAP_GAP / 2 - 2 * CINT - CC, CC, CC, 0, -60.0, -53.0, 0),
]
RANGES = {"XCI1A": "XCI1 low", "XCI1B": "XCI1 low", "XCI1C": "XCI1 high", "XCI1D": "XCI1 high"}
MATCHED += [("XCI1 low", "XCI1 high"), ("XCI2 low", "XCI2 high")]

# Metal5 in a gap between two plates is 0.5 um wide, so that it keeps 0.65 um from plates wider
# than 10 um (M5.f asks 0.6). The TopMetal1 bridges are 3 um wide.
LEAD = 0.5
BRIDGE = 3.0
CL_SIDE = 90
CL_PIECE = CL_SIDE / 2
LOAD_CAPS = [
    ("XCL1", "VON", "VSS", -CAP_GAP / 2 - CL_PIECE, CL_PIECE, CL_SIDE, -42.0, -38.0, 5),
    ("XCL1", "VON", "VSS", -3 * CAP_GAP / 2 - 2 * CL_PIECE, CL_PIECE, CL_SIDE, -90.0, -86.0, 5),
]
# Bottom of the first channel over the top of the capacitors under the rows, and bottom edge of
# the load capacitors over their channel's floor. The tabs need about 3 um to their landings.
CAP_MARGIN = 2.0
LOAD_FLOOR = 11.5

LABELS = {"VSS": 1, "VDD": 6, "IB": 2, "CIP": 0, "VON": 8, "VCMFB": 0, "RST": 1, "RSTB": 6, "RNG": 1, "RNGB": 1}


def width(unit):
    return round(unit["ng"] * (unit["l"] + 0.38) + 0.3, 3)


def track_width(net, role):
    return WIRE if role == "shield" else WIDTHS.get(net, WIRE)


def shared(net):
    return SWAP.get(net, net) == net


def place_row(units, gap):
    """Left edges and widths of the units, placed from the centre out. An even row has `gap` on
    the centre line, an odd one its middle unit."""
    sizes = [width(unit) for unit in units]
    middle = len(units) // 2 - 1 if len(units) % 2 == 0 else None
    gaps = [gap if index == middle else UNIT_GAP for index in range(len(units) - 1)]
    xs, x = [], -(sum(sizes) + sum(gaps)) / 2
    for size, space in zip(sizes, gaps + [0]):
        xs.append(x)
        x += size + space
    return xs, sizes


class Amplifier:
    def __init__(self, layout):
        self.sheet = Sheet(layout, "charge_amp")
        self.plan = Plan("charge_amp", SWAP)
        self.stubs = {}     # (channel, table entry): [(side, x, bar height, net)]
        self.pieces = []    # (device, x, y, weight) for the centroids
        self.tabs = []      # (channel, net, x, layer, capacitor edge or start, direction, width) of the P half
        self.floors = []    # bottom of each channel

    def check_tables(self):
        nets = {unit[pin] for _, well, units, _ in ROWS for unit in units for pin in "DGS"}
        nets |= {well for _, well, _, _ in ROWS}
        nets |= {net for caps in (BOTTOM_CAPS, LOAD_CAPS) for _, top, bottom, *_ in caps for net in (top, bottom)}
        nets |= {SWAP.get(net, net) for net in nets}
        self.nets = nets
        for index, table in enumerate(CHANNELS):
            seen = set()
            for net, layer, y, role in table:
                if net not in nets:
                    raise TableError(f"charge_amp: channel {index} has a track for {net}, which no device uses")
                if role == "shield" and net != "VSS":
                    raise TableError(f"charge_amp: channel {index} has a shield on {net}")
                if role != "shield":
                    for kind in self.roles(role):
                        if (net, kind) in seen:
                            raise TableError(f"charge_amp: channel {index} has two {kind} tracks for {net}")
                        seen.add((net, kind))
            ordered = sorted(table, key=lambda track: track[2])
            for below, above in zip(ordered, ordered[1:]):
                if below[1] == above[1] and below[2] + track_width(below[0], below[3]) / 2 + SPACE > \
                        above[2] - track_width(above[0], above[3]) / 2 + 1e-6:
                    raise TableError(f"charge_amp: tracks {below[0]} and {above[0]} of channel {index} overlap")
        for channel, upper, lower, _ in CROSSINGS:
            if SWAP.get(upper) != lower:
                raise TableError(f"charge_amp: the crossing of {upper} and {lower} in channel {channel} is not a pair")
        for name, *_, top_tab, bottom_tab, _ in BOTTOM_CAPS + LOAD_CAPS:
            if max(tab for tab in (top_tab, bottom_tab, 0) if tab is not None) > 0:
                raise TableError(f"charge_amp: the P side table places a tab of {name} on the M side")
        for net, _, x, *_ in TRUNKS:
            if x > 0:
                raise TableError(f"charge_amp: the P side table places the {net} trunk on the M side")

    @staticmethod
    def roles(role):
        return {"up": ["up"], "down": ["down"], "both": ["up", "down"]}.get(role, [])

    def track(self, channel, side, net, kind):
        """The table entry that a stub of `net` from the row below ("up") or above ("down") takes."""
        wanted = net if side < 0 else SWAP.get(net, net)
        for entry in CHANNELS[channel]:
            if entry[0] == wanted and kind in self.roles(entry[3]):
                return entry
        where = "P" if side < 0 else "M"
        raise TableError(f"charge_amp: {net} of the row {'below' if kind == 'up' else 'above'} channel {channel} "
                         f"has no track on the {where} side")

    # capacitors under the rows

    def bottom_caps(self):
        top = max(height for *_, height, _, _, _, _ in BOTTOM_CAPS)
        placed = {}
        for name, top_net, bottom_net, left, size, height, tier, top_tab, bottom_tab, channel in BOTTOM_CAPS:
            y = top - height - tier * (height + CAP_GAP)
            placed[name] = (left, y, size, height)
            for piece in range(2):
                x = left if piece == 0 else -left - size
                self.sheet.place(self.sheet.pcell("cmim", w=f"{size:g}u", l=f"{height:g}u"), x, y)
                if name in RANGES:
                    group = RANGES[name] if piece == 0 else RANGES[name].replace("1", "2")
                    self.pieces.append((group, x + size / 2, y + height / 2, size * height))
            if tier == 0:
                self.tabs.append((channel, top_net, top_tab, "TopMetal1", top, 1, 1.8))
                self.tabs.append((channel, bottom_net, bottom_tab, "Metal5", top, 1, 1.0))
            elif bottom_tab is not None:
                middle = snap(y + height / 2)
                self.tabs.append((channel, bottom_net, bottom_tab, "Metal5", middle, 1, LEAD))
                self.plan.side.append(Wire(bottom_net, "Metal5", bottom_tab, middle, left + 1.0, middle, LEAD))

        # lower tier joined to the upper one
        for name, _, bottom_net, *_, tier, _, bottom_tab, _ in BOTTOM_CAPS:
            if tier == 0:
                continue
            x, y, size, height = placed[name]
            for side in (-1, 1):
                middle = side * (x + size / 2)
                self.sheet.rect("TopMetal1", middle - BRIDGE / 2, y + height - 1.0, middle + BRIDGE / 2,
                                y + height + CAP_GAP + 1.0)
            if bottom_tab is None:
                partner = next(other for other, _, net, *_, upper, _, _, _ in BOTTOM_CAPS
                               if net == bottom_net and upper == 0)
                self.step(placed[name], placed[partner])
        return top

    def step(self, lower, upper):
        """Metal5 from the lower plate's corner to the diagonal upper plate's, through the
        crossing of the gaps, on both halves."""
        (low_x, low_y, low_w, low_h), (up_x, up_y, up_w, _) = lower, upper
        if up_x + up_w > low_x or low_y + low_h > up_y:
            raise TableError("charge_amp: a stepped plate must lie right of and below its partner")
        gap_x = (up_x + up_w + low_x) / 2
        gap_y = (low_y + low_h + up_y) / 2
        pieces = [(gap_x - LEAD / 2, gap_y - CAP_GAP, low_x + 0.5, gap_y + LEAD / 2),
                  (up_x + up_w - 0.5, gap_y - LEAD / 2, gap_x + LEAD / 2, gap_y + CAP_GAP)]
        for x1, y1, x2, y2 in pieces:
            self.sheet.rect("Metal5", x1, y1, x2, y2)
            self.sheet.rect("Metal5", -x1, y1, -x2, y2)

    def load_caps(self, floor):
        y = floor + LOAD_FLOOR
        for name, top_net, bottom_net, left, size, height, top_tab, bottom_tab, channel in LOAD_CAPS:
            for piece in range(2):
                self.sheet.place(self.sheet.pcell("cmim", w=f"{size:g}u", l=f"{height:g}u"),
                                 left if piece == 0 else -left - size, y)
            self.tabs.append((channel, top_net, top_tab, "TopMetal1", y, -1, 1.8))
            self.tabs.append((channel, bottom_net, bottom_tab, "Metal5", y, -1, 1.0))

    # transistor rows

    def row(self, index, kind, well, units, gap):
        floor = self.floors[index]
        table = CHANNELS[index]
        ceiling = max(y + track_width(net, role) / 2 for net, _, y, role in table)
        y = snap(floor + ceiling + UNDER)
        height = max(unit["w"] / unit["ng"] for unit in units)
        xs, sizes = place_row(units, gap)
        left, right = xs[0], xs[-1] + sizes[-1]
        sheet = self.sheet

        # well, thick oxide and tie; a row across the centre line is tied at both ends
        sheet.rect("ThickGateOx", left - 0.8, y - 2.0, right + 0.8, y + height + 0.7)
        if kind == "pmos":
            sheet.rect("NWell", left - 2.5, y - 4.2, right + 2.5, y + height + 1.0)
        middle = tap(sheet, "n" if kind == "pmos" else "p", left - 2.0, y - 3.8, right + 2.0, y - 2.8)
        ends = [left - 1.5, right + 1.5] if left < 0 < right else [left - 1.5 if left < 0 else right + 1.5]
        for x in ends:
            self.stub(index, well, x, middle, "down")

        # An NMOS row is tied at its outer ends too, up the full height of its diffusion: the tie
        # below alone leaves the far corners of the sinks' 18 um fingers 20.8 um from it (LU.b: 20).
        # Its Activ keeps 0.3 um from the thick oxide (TGO.b, 0.27) and 0.4 um from the tie below,
        # whose contacts reach within 0.08 um of their common edge (Cnt.b, 0.18) and whose pSD must
        # not leave a gap under 0.31 um (pSD.b); a Metal1 strap joins the two.
        if kind == "nmos":
            for low in (left - 2.0, right + 1.1):
                tap(sheet, "p", low, y - 2.4, low + 0.9, y + height)
                sheet.rect("Metal1", low + 0.2, middle, low + 0.7, y - 1.9)

        # devices and their stubs
        for unit, x, size in zip(units, xs, sizes):
            _, bars = mos(sheet, kind, x, y, unit["w"], unit["l"], unit["ng"], height)
            self.pieces.append((unit["name"], x + size / 2, y + height / 2, unit["w"] * unit["l"]))
            count = unit.get("stubs", max(1, int(size // 8)))
            step = size / count
            gate, source = (0.75, 0.25) if x + size / 2 > 0 else (0.25, 0.75)
            for i in range(count):
                self.stub(index, unit["G"], x + step * (i + gate), bars["G"], "down")
                self.stub(index, unit["S"], x + step * (i + source), bars["S"], "down")
                self.stub(index + 1, unit["D"], x + step * (i + 0.5), bars["D"], "up")
        self.floors.append(snap(y + height + OVER))

    def stub(self, channel, net, x, bar, kind):
        x = snap(x)
        if x == 0 and not shared(net):
            raise TableError(f"charge_amp: a stub of {net} sits on the centre line")
        side = -1 if x < 0 else 1
        entry = self.track(channel, side, net, kind)
        self.stubs.setdefault((channel, entry), []).append((side, x, bar, net))

    # wiring

    def wires(self):
        plan = self.plan
        crossings = {}
        for channel, upper, lower, middle in CROSSINGS:
            crossings.setdefault(channel, []).append((upper, lower, middle))

        # trunks and the tracks they join
        joins = {}
        for net, layer, x, first, last, _ in TRUNKS:
            for channel in range(first, last + 1):
                for entry in CHANNELS[channel]:
                    if entry[0] == net:
                        joins.setdefault((channel, entry), []).append(x)

        tracks = {}
        for channel, table in enumerate(CHANNELS):
            floor = self.floors[channel]
            for entry in table:
                net, layer, y, role = entry
                ends = self.track_ends(channel, entry, joins, crossings.get(channel, []))
                if ends is None:
                    raise TableError(f"charge_amp: the {net} track at {y:g} of channel {channel} joins nothing")
                tracks[(channel, entry)] = (snap(floor + y), ends)
                low, high = ends
                plan.side.append(Wire(net, layer, low, snap(floor + y), high, snap(floor + y), track_width(net, role)))

        # crossings and the pieces that lead the tracks to them
        for channel, pairs in crossings.items():
            floor = self.floors[channel]
            for upper, lower, middle in pairs:
                high = self.entry(channel, upper)
                low = self.entry(channel, lower)
                ys = (snap(floor + high[2]), snap(floor + middle), snap(floor + low[2]))
                ends = (tracks[(channel, high)][1][1], tracks[(channel, low)][1][1])
                wires, vias = crossing(upper, lower, ys, ends, 0.0, CROSS_STEP, ("Metal3", "Metal4"), CROSS_WIDTH)
                plan.crossings += wires + vias

        # trunks
        landed = {(channel, net, x) for channel, net, x, *_ in self.tabs}
        for net, layer, x, first, last, trunk in TRUNKS:
            ys = [tracks[(channel, entry)][0] for channel in range(first, last + 1)
                  for entry in CHANNELS[channel] if entry[0] == net]
            if len(ys) < 2:
                raise TableError(f"charge_amp: the {net} trunk at {x:g} joins fewer than two tracks")
            plan.side.append(Wire(net, layer, x, min(ys), x, max(ys), trunk))
            for channel in range(first, last + 1):
                for entry in CHANNELS[channel]:
                    # a capacitor tab's stack at the same spot already holds the cut
                    if entry[0] == net and (channel, net, x) not in landed:
                        cuts = 2 if min(trunk, track_width(net, entry[3])) >= 2 else 1
                        plan.side.append(Via(net, x, tracks[(channel, entry)][0], "Metal3", "Metal4", cuts))

        # capacitor tabs, landing on their tracks
        for channel, net, x, layer, edge, toward, size in self.tabs:
            y = tracks[(channel, self.entry(channel, net))][0]
            if layer == "TopMetal1":
                plan.side.append(Wire(net, layer, x, edge - toward * 3.0, x, y + toward * 0.82, size))
            else:
                plan.side.append(Wire(net, layer, x, edge, x, y + toward * 0.5, size))
            plan.side.append(Via(net, x, y, "Metal3", layer, 2))

        # stubs from the devices
        for (channel, entry), stubs in self.stubs.items():
            for side, x, bar, net in stubs:
                y = tracks[(channel, entry)][0]
                plan.devices += [Wire(net, "Metal2", x, bar, x, y, STUB), Via(net, x, bar, "Metal1", "Metal2"),
                                 Via(net, x, y, "Metal2", "Metal3")]
        return tracks

    def entry(self, channel, net):
        for entry in CHANNELS[channel]:
            if entry[0] == net and entry[3] != "shield":
                return entry
        raise TableError(f"charge_amp: channel {channel} has no track for {net}")

    def track_ends(self, channel, entry, joins, pairs):
        """The P half's track from its outermost to its innermost connection, over the connections
        of its own M image as well, so that both halves are drawn alike."""
        net, layer, y, role = entry
        xs = [x if side < 0 else -x for side, x, _, _ in self.stubs.get((channel, entry), [])]
        xs += joins.get((channel, entry), [])
        xs += [x for channel_, tab_net, x, *_ in self.tabs if channel_ == channel and role != "shield"
               and tab_net == net and self.entry(channel, net) == entry]
        if shared(net):
            if y in [middle for _, _, middle in pairs]:
                xs.append(-(CROSS_STEP + CROSS_WIDTH / 2 + SPACE + track_width(net, role) / 2))
            else:
                xs.append(0.0)
        if not xs:
            return None
        return snap(min(xs)), snap(max(xs))

    def labels(self, tracks):
        for port, channel in LABELS.items():
            entry = self.entry(channel, port)
            y, (low, _) = tracks[(channel, entry)]
            self.sheet.label(port, "Metal3", low, y)
            if not shared(port):
                self.sheet.label(SWAP[port], "Metal3", -low, y)

    def draw(self):
        self.check_tables()
        top = self.bottom_caps()
        self.floors.append(top + CAP_MARGIN)
        for index, (kind, well, units, gap) in enumerate(ROWS):
            self.row(index, kind, well, units, gap)
        self.load_caps(self.floors[LOAD_CAPS[0][-1]])
        tracks = self.wires()
        self.plan.check(self.nets)
        check_centroids("charge_amp", self.pieces, MATCHED)
        self.plan.draw(self.sheet)
        self.labels(tracks)

        # VCMO is a port of the schematic that no device of the cell uses; its pin sits on the
        # centre line above the last channel.
        y = self.floors[-1] + CHANNELS[-1][-1][2] + 3.0
        self.sheet.rect("Metal3", -0.4, y - 0.4, 0.4, y + 0.4)
        self.sheet.label("VCMO", "Metal3", 0.0, y)
        return self.sheet.top


def draw(layout):
    return Amplifier(layout).draw()
