# Chopper: four transmission gates, mirrored about the vertical centre line
from common import box, label, place, via, wire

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


def draw_device(top, kind, x, fx, drain_track, gate, sources, drains):
    """Place one device at x (left-half coordinates) and wire its strips and gate."""
    width, strips, gates = fingers(kind)
    mirror = fx(0) != 0
    y, height, side = kind["y"], kind["height"], kind["side"]
    place(top, kind["pcell"], fx(x), y, mirror, w=f"{kind['w']}u", l=f"{kind['l']}u", ng=str(kind["ng"]))
    outer = y + height if side > 0 else y
    inner = y if side > 0 else y + height

    # sources to the row's source track, drains out to the channel
    for index, u in enumerate(strips):
        sx = fx(x + u)
        if index % 2 == 0:
            via(top, sx, SOURCE[kind["pcell"]])
            sources.append(sx)
        else:
            track = CHANNEL[drain_track]
            wire(top, "Metal1", sx, inner, sx, track, STRIP)
            via(top, sx, track)
            drains.append(sx)

    # gate strap beyond the outer edge, one contact per finger
    left, right = sorted([fx(x + gates[0]), fx(x + gates[-1] + kind["l"])])
    box(top, "GatPoly", left, outer + side * 0.18, right, outer + side * 0.58)
    for u in gates:
        cx = fx(x + u + kind["l"] / 2)
        box(top, "Cont", cx - 0.08, outer + side * 0.32, cx + 0.08, outer + side * 0.48)
    box(top, "Metal1", left + 0.06, outer + side * 0.27, right - 0.06, outer + side * 0.53)

    # jumper from the middle finger to the gate track
    middle = fx(x + gates[kind["ng"] // 2] + kind["l"] / 2)
    track = (GATE_HIGH if side > 0 else GATE_LOW)[gate]
    wire(top, "Metal1", middle, outer + side * 0.4, middle, track, 0.29)
    via(top, middle, track)


def draw_half(top, mirror, channel_ends):
    fx = (lambda u: WIDTH - u) if mirror else (lambda u: u)
    net = (lambda name: MIRRORED[name]) if mirror else (lambda name: name)
    sources = {"nmosHV": [], "pmosHV": []}
    drains = {"A": [], "B": []}

    # each NMOS centred under its PMOS
    for x, track, nmos_gate, pmos_gate in COLUMNS:
        nmos_x = x + (fingers(PMOS)[0] - fingers(NMOS)[0]) / 2
        draw_device(top, NMOS, nmos_x, fx, track, nmos_gate, sources["nmosHV"], drains[track])
        draw_device(top, PMOS, x, fx, track, pmos_gate, sources["pmosHV"], drains[track])

    # input tracks, joined over the outer column's middle source
    link = sources["pmosHV"][1]
    for pcell, xs in sources.items():
        y = SOURCE[pcell]
        wire(top, "Metal2", min(xs), y, max(xs), y, TRACK)
        via(top, link, y, "Metal2", "Metal3")
    wire(top, "Metal3", link, SOURCE["nmosHV"], link, SOURCE["pmosHV"], TRACK)
    label(top, "Metal3", net("INP"), link, (SOURCE["nmosHV"] + SOURCE["pmosHV"]) / 2)

    # output tracks run on to the crossing
    for track, xs in drains.items():
        end = fx(channel_ends[track])
        start = max(xs, key=lambda v: abs(v - end))
        wire(top, "Metal2", start, CHANNEL[track], end, CHANNEL[track], TRACK)
    outer_drain = min(drains["A"], key=lambda v: abs(v - fx(0)))
    label(top, "Metal2", net("OUTP"), outer_drain, CHANNEL["A"])

    # gate links at the cell's side
    for gate in ("CH", "CHB"):
        lx = fx(LINK[gate])
        for y in (GATE_LOW[gate], GATE_HIGH[gate]):
            via(top, lx, y, "Metal2", "Metal3")
        wire(top, "Metal3", lx, GATE_LOW[gate], lx, GATE_HIGH[gate], TRACK)
        if not mirror:
            label(top, "Metal3", gate, lx, (GATE_LOW[gate] + GATE_HIGH[gate]) / 2)


def draw_crossing(top):
    """OUTP steps down through the middle track, OUTN climbs straight across it at the centre."""
    a, middle, b = CHANNEL["A"], CHANNEL["MIDDLE"], CHANNEL["B"]
    left, right = CENTRE - CROSS, CENTRE + CROSS
    wire(top, "Metal2", left, middle, right, middle, TRACK)
    for x, y1, y2 in ((left, a, middle), (right, middle, b), (CENTRE, b, a)):
        via(top, x, y1, "Metal2", "Metal3")
        via(top, x, y2, "Metal2", "Metal3")
        wire(top, "Metal3", x, y1, x, y2, TRACK)


def draw(layout):
    top = layout.create_cell("chopper")

    draw_half(top, False, {"A": CENTRE - CROSS, "B": CENTRE})
    draw_half(top, True, {"A": CENTRE, "B": CENTRE - CROSS})
    draw_crossing(top)

    # gate tracks across the whole cell
    for gate in ("CH", "CHB"):
        for y in (GATE_LOW[gate], GATE_HIGH[gate]):
            wire(top, "Metal2", LINK[gate], y, WIDTH - LINK[gate], y, TRACK)

    # thick oxide over both rows
    box(top, "ThickGateOx", 1.8, NMOS["y"] - 0.95, WIDTH - 1.8,
        PMOS["y"] + PMOS["height"] + 0.95)

    # substrate and well ties
    place(top, "ptap1", 0, PTAP_Y, w=f"{WIDTH}u", l="1u")
    label(top, "Metal1", "VSS", CENTRE, PTAP_Y + 0.5)
    place(top, "ntap1", 0, NTAP_Y, w=f"{WIDTH}u", l="1u")
    label(top, "Metal1", "VDD", CENTRE, NTAP_Y + 0.5)
    box(top, "NWell", -0.24, PMOS["y"] - 0.62, WIDTH + 0.24, NTAP_Y + 1.24)
    return top
