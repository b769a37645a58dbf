# Chopper: four transmission gates, mirrored about the vertical centre line
from common import Plan, Sheet, Via, Wire, crossing, snap, tap

NMOS = {"pcell": "nmosHV", "w": 6.0, "l": 0.45, "ng": 3, "height": 2.0, "y": 0.0, "side": -1}
PMOS = {"pcell": "pmosHV", "w": 12.0, "l": 0.4, "ng": 5, "height": 2.4, "y": 4.1, "side": 1}

# left half, outer column first: PMOS origin, output net, NMOS gate, PMOS gate
COLUMNS = [
    (2.2, "OUTP", "CH", "CHB"),
    (7.4, "OUTN", "CHB", "CH"),
]
SWAP = {"INP": "INN", "OUTP": "OUTN", "INN": "INP", "OUTN": "OUTP"}
NETS = {"VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "CH", "CHB"}

CENTRE = 13.0
CROSS = 0.8
WIDTH = 2 * CENTRE
TRACK = 0.3
STRIP = 0.16

# Tracks of the left (P) half on Metal2, bottom to top: (net, layer, height). Shared nets run on
# to the centre line. OUTP's upper track is OUTN's on the right, and the two cross in the middle
# track at the centre.
TRACKS = [
    ("CH", "Metal2", -1.6),
    ("CHB", "Metal2", -1.0),
    ("INP", "Metal2", 1.0),
    ("OUTN", "Metal2", 2.45),
    ("OUTP", "Metal2", 3.65),
    ("INP", "Metal2", 5.3),
    ("CH", "Metal2", 7.5),
    ("CHB", "Metal2", 8.1),
]
MIDDLE = 3.05

# Metal3 risers of the left half: (net, x, lower track, upper track). The gate links sit at the
# cell's side, and INP's sources join over the outer column's middle source.
RISERS = [
    ("CH", 0.3, -1.6, 7.5),
    ("CHB", 0.9, -1.0, 8.1),
    ("INP", 3.91, 1.0, 5.3),
]

PTAP_Y = -3.1
NTAP_Y = 8.7


def fingers(kind):
    pitch = kind["l"] + 0.38
    width = 0.3 + kind["ng"] * pitch
    strips = [0.15 + index * pitch for index in range(kind["ng"] + 1)]
    gates = [0.34 + index * pitch for index in range(kind["ng"])]
    return width, strips, gates


def track_height(net, near):
    """The height of `net`'s track nearest to `near`."""
    heights = [y for name, _, y in TRACKS if name == net]
    return min(heights, key=lambda y: abs(y - near))


def draw_device(sheet, kind, x, fx, net, output, gate, terminals):
    """Place one device at x (left-half coordinates), draw its strips and gate strap, and note
    where its sources, drains and gate land on their tracks."""
    width, strips, gates = fingers(kind)
    mirror = fx(0) != 0
    y, height, side = kind["y"], kind["height"], kind["side"]
    device = sheet.pcell(kind["pcell"], w=f"{kind['w']:g}u", l=f"{kind['l']:g}u", ng=str(kind["ng"]))
    sheet.place(device, fx(x), y, mirror)
    outer = y + height if side > 0 else y
    inner = y if side > 0 else y + height

    # sources to the row's source track, drains out to the output track; heights come from the
    # left half's table, whose image the right half uses
    source = track_height("INP", y + height / 2)
    drain = track_height(output, MIDDLE)
    for index, u in enumerate(strips):
        sx = snap(fx(x + u))
        if index % 2 == 0:
            terminals.append(Via(net("INP"), sx, source))
        else:
            sheet.wire("Metal1", sx, inner, sx, drain, STRIP)
            terminals.append(Via(net(output), sx, drain))

    # gate strap beyond the outer edge, one contact per finger
    left, right = sorted([fx(x + gates[0]), fx(x + gates[-1] + kind["l"])])
    sheet.rect("GatPoly", left, outer + side * 0.18, right, outer + side * 0.58)
    for u in gates:
        cx = fx(x + u + kind["l"] / 2)
        sheet.rect("Cont", cx - 0.08, outer + side * 0.32, cx + 0.08, outer + side * 0.48)
    sheet.rect("Metal1", left + 0.06, outer + side * 0.27, right - 0.06, outer + side * 0.53)

    # jumper from the middle finger to the gate track
    middle = snap(fx(x + gates[kind["ng"] // 2] + kind["l"] / 2))
    track = track_height(gate, outer + side * 4)
    sheet.wire("Metal1", middle, outer + side * 0.4, middle, track, 0.29)
    terminals.append(Via(gate, middle, track))


def draw_half(sheet, mirrored, terminals):
    fx = (lambda u: WIDTH - u) if mirrored else (lambda u: u)
    net = (lambda name: SWAP[name]) if mirrored else (lambda name: name)

    # each NMOS centred under its PMOS
    for x, output, nmos_gate, pmos_gate in COLUMNS:
        nmos_x = x + (fingers(PMOS)[0] - fingers(NMOS)[0]) / 2
        draw_device(sheet, NMOS, nmos_x, fx, net, output, nmos_gate, terminals)
        draw_device(sheet, PMOS, x, fx, net, output, pmos_gate, terminals)


def side_table(terminals):
    """The left half's tracks, each from its outermost to its innermost terminal or riser."""
    wires, vias = [], []
    for net, layer, y in TRACKS:
        xs = [via.x for via in terminals if via.net == net and via.y == y and via.x < CENTRE]
        xs += [x for name, x, low, high in RISERS if name == net and y in (low, high)]
        if SWAP.get(net, net) == net:
            xs.append(CENTRE)
        wires.append(Wire(net, layer, min(xs), y, max(xs), y, TRACK))
    for net, x, low, high in RISERS:
        wires.append(Wire(net, "Metal3", x, low, x, high, TRACK))
        vias += [Via(net, x, low, "Metal2", "Metal3"), Via(net, x, high, "Metal2", "Metal3")]
    return wires + vias


def draw(layout):
    sheet = Sheet(layout, "chopper")
    plan = Plan("chopper", SWAP, CENTRE)

    terminals = []
    draw_half(sheet, False, terminals)
    draw_half(sheet, True, terminals)
    plan.side = side_table(terminals)
    plan.devices = terminals

    # OUTP steps down through the middle track, OUTN climbs straight across it at the centre
    upper, lower = (track_height(name, MIDDLE) for name in ("OUTP", "OUTN"))
    ends = [max(wire.x2 for wire in plan.side if isinstance(wire, Wire) and wire.net == name and wire.y1 == y)
            for name, y in (("OUTP", upper), ("OUTN", lower))]
    wires, vias = crossing("OUTP", "OUTN", (upper, MIDDLE, lower), ends, CENTRE, CROSS, ("Metal2", "Metal3"), TRACK)
    plan.crossings = wires + vias
    plan.check(NETS)
    plan.draw(sheet)

    # thick oxide over both rows
    sheet.rect("ThickGateOx", 1.8, NMOS["y"] - 0.95, WIDTH - 1.8, PMOS["y"] + PMOS["height"] + 0.95)

    # substrate and well ties
    vss = tap(sheet, "p", 0, PTAP_Y, WIDTH, PTAP_Y + 1)
    sheet.label("VSS", "Metal1", CENTRE, vss)
    vdd = tap(sheet, "n", 0, NTAP_Y, WIDTH, NTAP_Y + 1)
    sheet.label("VDD", "Metal1", CENTRE, vdd)
    sheet.rect("NWell", -0.24, PMOS["y"] - 0.62, WIDTH + 0.24, NTAP_Y + 1.24)

    # ports
    for name, x, low, high in RISERS:
        sheet.label(name, "Metal3", x, (low + high) / 2)
        if SWAP.get(name, name) != name:
            sheet.label(SWAP[name], "Metal3", WIDTH - x, (low + high) / 2)
    outer = min(via.x for via in terminals if via.net == "OUTP" and via.x < CENTRE)
    y = track_height("OUTP", MIDDLE)
    sheet.label("OUTP", "Metal2", outer, y)
    sheet.label("OUTN", "Metal2", WIDTH - outer, y)
    return sheet.top
