# Chopper: four transmission gates, mirrored about the vertical centre line
from common import Sheet, tap

NMOS = {"pcell": "nmosHV", "w": 6.0, "l": 0.45, "ng": 3, "height": 2.0, "y": 0.0, "side": -1}
PMOS = {"pcell": "pmosHV", "w": 12.0, "l": 0.4, "ng": 5, "height": 2.4, "y": 4.1, "side": 1}

# left half, outer column first: PMOS origin, output track, NMOS gate, PMOS gate
COLUMNS = [
    (2.2, "A", "CH", "CHB"),
    (7.4, "B", "CHB", "CH"),
]
MIRRORED = {"INP": "INN", "OUTP": "OUTN"}

CENTRE = 13.0
CROSS = 0.8
WIDTH = 2 * CENTRE
TRACK = 0.3
STRIP = 0.16

# horizontal tracks on Metal2, bottom to top
GATE_LOW = {"CH": -1.6, "CHB": -1.0}
SOURCE = {"nmosHV": 1.0, "pmosHV": 5.3}
CHANNEL = {"B": 2.45, "MIDDLE": 3.05, "A": 3.65}  # A is OUTP on the left, OUTN on the right
GATE_HIGH = {"CH": 7.5, "CHB": 8.1}
PTAP_Y = -3.1
NTAP_Y = 8.7

# gate links on Metal3 at each side
LINK = {"CH": 0.3, "CHB": 0.9}


def fingers(kind):
    pitch = kind["l"] + 0.38
    width = 0.3 + kind["ng"] * pitch
    strips = [0.15 + index * pitch for index in range(kind["ng"] + 1)]
    gates = [0.34 + index * pitch for index in range(kind["ng"])]
    return width, strips, gates


def draw_device(sheet, kind, x, fx, drain_track, gate, sources, drains):
    """Place one device at x (left-half coordinates) and wire its strips and gate."""
    width, strips, gates = fingers(kind)
    mirror = fx(0) != 0
    y, height, side = kind["y"], kind["height"], kind["side"]
    device = sheet.pcell(kind["pcell"], w=f"{kind['w']:g}u", l=f"{kind['l']:g}u", ng=str(kind["ng"]))
    sheet.place(device, fx(x), y, mirror)
    outer = y + height if side > 0 else y
    inner = y if side > 0 else y + height

    # sources to the row's source track, drains out to the channel
    for index, u in enumerate(strips):
        sx = fx(x + u)
        if index % 2 == 0:
            sheet.via(sx, SOURCE[kind["pcell"]])
            sources.append(sx)
        else:
            track = CHANNEL[drain_track]
            sheet.wire("Metal1", sx, inner, sx, track, STRIP)
            sheet.via(sx, track)
            drains.append(sx)

    # gate strap beyond the outer edge, one contact per finger
    left, right = sorted([fx(x + gates[0]), fx(x + gates[-1] + kind["l"])])
    sheet.rect("GatPoly", left, outer + side * 0.18, right, outer + side * 0.58)
    for u in gates:
        cx = fx(x + u + kind["l"] / 2)
        sheet.rect("Cont", cx - 0.08, outer + side * 0.32, cx + 0.08, outer + side * 0.48)
    sheet.rect("Metal1", left + 0.06, outer + side * 0.27, right - 0.06, outer + side * 0.53)

    # jumper from the middle finger to the gate track
    middle = fx(x + gates[kind["ng"] // 2] + kind["l"] / 2)
    track = (GATE_HIGH if side > 0 else GATE_LOW)[gate]
    sheet.wire("Metal1", middle, outer + side * 0.4, middle, track, 0.29)
    sheet.via(middle, track)


def draw_half(sheet, mirror, channel_ends):
    fx = (lambda u: WIDTH - u) if mirror else (lambda u: u)
    net = (lambda name: MIRRORED[name]) if mirror else (lambda name: name)
    sources = {"nmosHV": [], "pmosHV": []}
    drains = {"A": [], "B": []}

    # each NMOS centred under its PMOS
    for x, track, nmos_gate, pmos_gate in COLUMNS:
        nmos_x = x + (fingers(PMOS)[0] - fingers(NMOS)[0]) / 2
        draw_device(sheet, NMOS, nmos_x, fx, track, nmos_gate, sources["nmosHV"], drains[track])
        draw_device(sheet, PMOS, x, fx, track, pmos_gate, sources["pmosHV"], drains[track])

    # input tracks, joined over the outer column's middle source
    link = sources["pmosHV"][1]
    for pcell, xs in sources.items():
        y = SOURCE[pcell]
        sheet.wire("Metal2", min(xs), y, max(xs), y, TRACK)
        sheet.via(link, y, "Metal2", "Metal3")
    sheet.wire("Metal3", link, SOURCE["nmosHV"], link, SOURCE["pmosHV"], TRACK)
    sheet.label(net("INP"), "Metal3", link, (SOURCE["nmosHV"] + SOURCE["pmosHV"]) / 2)

    # output tracks run on to the crossing
    for track, xs in drains.items():
        end = fx(channel_ends[track])
        start = max(xs, key=lambda v: abs(v - end))
        sheet.wire("Metal2", start, CHANNEL[track], end, CHANNEL[track], TRACK)
    outer_drain = min(drains["A"], key=lambda v: abs(v - fx(0)))
    sheet.label(net("OUTP"), "Metal2", outer_drain, CHANNEL["A"])

    # gate links at the cell's side
    for gate in ("CH", "CHB"):
        lx = fx(LINK[gate])
        for y in (GATE_LOW[gate], GATE_HIGH[gate]):
            sheet.via(lx, y, "Metal2", "Metal3")
        sheet.wire("Metal3", lx, GATE_LOW[gate], lx, GATE_HIGH[gate], TRACK)
        if not mirror:
            sheet.label(gate, "Metal3", lx, (GATE_LOW[gate] + GATE_HIGH[gate]) / 2)


def draw_crossing(sheet):
    """OUTP steps down through the middle track, OUTN climbs straight across it at the centre."""
    a, middle, b = CHANNEL["A"], CHANNEL["MIDDLE"], CHANNEL["B"]
    left, right = CENTRE - CROSS, CENTRE + CROSS
    sheet.wire("Metal2", left, middle, right, middle, TRACK)
    for x, y1, y2 in ((left, a, middle), (right, middle, b), (CENTRE, b, a)):
        sheet.via(x, y1, "Metal2", "Metal3")
        sheet.via(x, y2, "Metal2", "Metal3")
        sheet.wire("Metal3", x, y1, x, y2, TRACK)


def draw(layout):
    sheet = Sheet(layout, "chopper")

    draw_half(sheet, False, {"A": CENTRE - CROSS, "B": CENTRE})
    draw_half(sheet, True, {"A": CENTRE, "B": CENTRE - CROSS})
    draw_crossing(sheet)

    # gate tracks across the whole cell
    for gate in ("CH", "CHB"):
        for y in (GATE_LOW[gate], GATE_HIGH[gate]):
            sheet.wire("Metal2", LINK[gate], y, WIDTH - LINK[gate], y, TRACK)

    # thick oxide over both rows
    sheet.rect("ThickGateOx", 1.8, NMOS["y"] - 0.95, WIDTH - 1.8,
        PMOS["y"] + PMOS["height"] + 0.95)

    # substrate and well ties
    vss = tap(sheet, "p", 0, PTAP_Y, WIDTH, PTAP_Y + 1)
    sheet.label("VSS", "Metal1", CENTRE, vss)
    vdd = tap(sheet, "n", 0, NTAP_Y, WIDTH, NTAP_Y + 1)
    sheet.label("VDD", "Metal1", CENTRE, vdd)
    sheet.rect("NWell", -0.24, PMOS["y"] - 0.62, WIDTH + 0.24, NTAP_Y + 1.24)
    return sheet.top
