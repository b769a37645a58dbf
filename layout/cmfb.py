# cmfb: common-mode sense pairs over the bias row, NMOS mirror at the bottom, mirrored about x = 0
from common import Plan, Sheet, Via, Wire, check_centroids, column, crossing, diode, finger, mirror, tap

# The VOP pair is on the left, so the P half holds VOP and the tail SA.
SWAP = {"VOP": "VON", "SA": "SB", "VON": "VOP", "SB": "SA"}
NETS = {"VDD", "VSS", "IB", "BPC", "SA", "SB", "X", "VCMFB", "VOP", "VON", "VCMO"}
MATCHED = [("XMA1", "XMA2"), ("XMB1", "XMB2"), ("XMP1", "XMP2"), ("XMNX", "XMNY")]

# heights of the rows and of the Metal2 tracks across them
NMOS_Y = 1.68
BIAS_Y = 8.78
SENSE_Y = 15.68
IB_BUS = NMOS_Y + 2.28
X_BUS = NMOS_Y + 3.88
VCMFB_BUS = NMOS_Y + 1.8
BPC_LINK = NMOS_Y + 1.0
TAILS = (BIAS_Y + 2.2, BIAS_Y + 1.4, BIAS_Y + 0.6)   # upper, middle and lower track of SA and SB
BPC_BUS = BIAS_Y + 3.58
VCMO_BUS = SENSE_Y - 0.28
X_SENSE = SENSE_Y + 0.5
VCMFB_SENSE = SENSE_Y + 1.5
GATE_BUS = SENSE_Y + 2.28
WELL_TAP = SENSE_Y + 3.4

# Tracks and risers of the P half: (net, layer, x1, y1, x2, y2). Shared nets run to the centre
# line. SA takes the upper tail track on the left, and its mirror image on the right is SB's.
# X and VCMFB rise in pairs at either side of the centre, so that VOP and VON see the same.
SIDE = [
    ("X", "Metal2", -4.92, X_BUS, 0.0, X_BUS),
    ("VCMFB", "Metal2", -1.6, VCMFB_BUS, 0.0, VCMFB_BUS),
    ("X", "Metal3", -3.2, X_BUS, -3.2, X_SENSE),
    ("VCMFB", "Metal3", -1.6, VCMFB_BUS, -1.6, VCMFB_SENSE),
    ("SA", "Metal2", -3.87, TAILS[0], -1.59, TAILS[0]),
    ("SB", "Metal2", -3.87, TAILS[2], -1.59, TAILS[2]),
    ("SA", "Metal3", -2.4, TAILS[0], -2.4, WELL_TAP),
    ("BPC", "Metal2", -4.56, BPC_BUS, 0.0, BPC_BUS),
    ("VOP", "Metal2", -12.7, GATE_BUS, -2.86, GATE_BUS),
    ("VCMO", "Metal2", -9.42, VCMO_BUS, 0.0, VCMO_BUS),
    ("X", "Metal2", -13.89, X_SENSE, 0.0, X_SENSE),
    ("VCMFB", "Metal2", -8.23, VCMFB_SENSE, 0.0, VCMFB_SENSE),
]
SIDE_VIAS = [
    ("X", -3.2, X_BUS, "Metal2", "Metal3"),
    ("X", -3.2, X_SENSE, "Metal2", "Metal3"),
    ("VCMFB", -1.6, VCMFB_BUS, "Metal2", "Metal3"),
    ("VCMFB", -1.6, VCMFB_SENSE, "Metal2", "Metal3"),
    ("SA", -2.4, TAILS[0], "Metal2", "Metal3"),
    ("SA", -2.4, WELL_TAP, "Metal1", "Metal3"),
]

# The bias pair XMN0 and XMN1 is single-ended and sits on the left end of the NMOS row, so its
# wires are not mirrored.
MIDDLE = [
    ("IB", "Metal2", -10.38, IB_BUS, -7.9, IB_BUS),
    ("BPC", "Metal3", -7.21, BPC_LINK, -7.21, BPC_BUS),
    ("BPC", "Metal2", -7.21, BPC_BUS, -4.56, BPC_BUS),
]
MIDDLE_VIAS = [
    ("BPC", -7.21, BPC_LINK, "Metal1", "Metal3"),
    ("BPC", -7.21, BPC_BUS, "Metal2", "Metal3"),
]

CROSS_STEP = 0.8


def draw(layout):
    sheet = Sheet(layout, "cmfb")
    plan = Plan("cmfb", SWAP)
    pieces, vias = [], []

    def terminal(net, x, y):
        vias.append(Via(net, x, y))

    def device(name, unit):
        pieces.append((name, (unit.left + unit.right) / 2, (unit.bottom + unit.top) / 2, (unit.top - unit.bottom) * unit.length))
        return unit

    # substrate tie
    tap(sheet, "p", -11.3, 0.0, 6.34, 0.78)
    vss = 0.4

    # NMOS row: bias pair, then the mirror as X Y Y X
    y = NMOS_Y
    n0 = device("XMN0", finger(sheet, "n", 2, 1, -11.22, y, head="top"))
    n1 = device("XMN1", finger(sheet, "n", 2, 1, -8.74, y, head="top"))
    mirror_units = [
        device("XMNX", finger(sheet, "n", 3.6, 2, -6.26, y, head="top")),
        device("XMNY", finger(sheet, "n", 3.6, 2, -2.98, y, head="top")),
        device("XMNY", finger(sheet, "n", 3.6, 2, 0.30, y, flip=True, head="top")),
        device("XMNX", finger(sheet, "n", 3.6, 2, 3.58, y, flip=True, head="top")),
    ]
    nx = [mirror_units[0], mirror_units[3]]
    ny = [mirror_units[1], mirror_units[2]]
    for unit in [n0, n1] + mirror_units:
        column(sheet, unit.source, vss, unit.bottom + 0.1)
    diode(sheet, n0)
    for unit in nx:
        diode(sheet, unit)
    for unit in (n0, n1):
        terminal("IB", unit.gate, unit.head)
    for unit in mirror_units:
        terminal("X", unit.gate, X_BUS)
    for unit in ny:
        terminal("VCMFB", unit.drain, VCMFB_BUS)

    # PMOS bias row in the VDD well: tails XMP1 and XMP2 as ABBA around the diode XMP0
    well = 6.28
    tap(sheet, "n", -5.4, well + 0.62, 5.4, well + 1.62)
    vdd = well + 1.1
    y = BIAS_Y
    bias = [
        device("XMP1", finger(sheet, "p", 3.3, 1, -5.4, y, head="top")),
        device("XMP2", finger(sheet, "p", 3.3, 1, -3.12, y, head="top")),
        device("XMP0", finger(sheet, "p", 3.3, 1, -0.84, y, head="top")),
        device("XMP2", finger(sheet, "p", 3.3, 1, 1.44, y, flip=True, head="top")),
        device("XMP1", finger(sheet, "p", 3.3, 1, 3.72, y, flip=True, head="top")),
    ]
    sheet.rect("NWell", -6.02, well, 6.02, y + 4.2)
    sheet.rect("pSD", -5.58, y - 0.5, 5.58, y + 3.8)
    for unit in bias:
        column(sheet, unit.source, vdd, unit.bottom + 0.1)
        terminal("BPC", unit.gate, BPC_BUS)
    diode(sheet, bias[2])

    # Each tail lands on the track that its half of the table gives it: SA is the upper track on
    # the left and the lower one on the right.
    terminal("SA", bias[0].drain, TAILS[0])
    terminal("SB", bias[1].drain, TAILS[2])
    terminal("SB", bias[3].drain, TAILS[0])
    terminal("SA", bias[4].drain, TAILS[2])

    # sense pairs: A1 A2 A2 A1 in the SA well, mirrored into the SB well
    y = SENSE_Y
    top = y + 2.9
    sense = {}
    # Orientations alternate so that each device has one unit with its source on either side.
    slots = [(1.52, True, "top"), (4.80, False, "bottom"), (8.08, True, "bottom"), (11.36, False, "top")]
    for side, sign, gate in (("A", -1, "VOP"), ("B", 1, "VON")):
        units = []
        for (edge, flip, head), name in zip(slots, ("1", "2", "2", "1")):
            x = edge if sign > 0 else -edge - 2.68
            units.append(device(f"XM{side}{name}", finger(sheet, "p", 2, 2, x, y, flip=(flip if sign > 0 else not flip),
                                                           head=head)))
        sense[side] = units
        outer = sign * 14.66
        inner = sign * 0.9
        sheet.rect("NWell", inner, y - 0.9, outer, y + 4.6)
        sheet.rect("pSD", sign * 1.34, y - 0.5, sign * 14.22, y + 2.5)
        tap(sheet, "n", min(sign * 1.9, sign * 14.04), top, max(sign * 1.9, sign * 14.04), top + 1.0)
        for unit in units:
            column(sheet, unit.source, unit.top - 0.1, top + 0.5)
        for unit in (units[0], units[3]):
            terminal(gate, unit.gate, unit.head)
            terminal("X", unit.drain, X_SENSE)
        for unit in (units[1], units[2]):
            terminal("VCMO", unit.gate, unit.head)
            terminal("VCMFB", unit.drain, VCMFB_SENSE)

    # wiring from the tables
    plan.side = [Wire(*entry) for entry in SIDE] + [Via(*entry) for entry in SIDE_VIAS]
    plan.middle = [Wire(*entry) for entry in MIDDLE] + [Via(*entry) for entry in MIDDLE_VIAS]
    wires, cuts = crossing("SA", "SB", TAILS, (-1.59, -1.59), 0.0, CROSS_STEP, ("Metal2", "Metal3"), 0.2)
    plan.crossings = wires + cuts
    plan.devices = vias
    plan.check(NETS)
    check_centroids("cmfb", pieces, MATCHED)
    plan.draw(sheet)

    # thick gate oxide over the whole cell
    sheet.rect("ThickGateOx", -14.66, -0.27, 14.66, 20.28)

    # ports
    sheet.label("VSS", "Metal1", -2.0, vss)
    sheet.label("VDD", "Metal1", -2.0, vdd)
    sheet.label("IB", "Metal2", (n0.gate + n1.gate) / 2, IB_BUS)
    sheet.label("VOP", "Metal2", -7.0, GATE_BUS)
    sheet.label("VON", "Metal2", 7.0, GATE_BUS)
    sheet.label("VCMO", "Metal2", 0.0, VCMO_BUS)
    sheet.label("VCMFB", "Metal3", -1.6, 13.5)
    return sheet.top
