# Folded-cascode charge amplifier, drawn as a mirror image about x = 0 with the CIP/VON half on the left
from common import Sheet, Wiring, cap, mos, tap

# Load capacitor side in um. It may grow up to CL_ROOM, which the floorplan keeps free.
CL_SIDE = 90
CL_ROOM = 100

PORTS = "VDD VSS IB CIP CIM VOP VON VCMFB RST RSTB".split()
SWAP = {"CIP": "CIM", "VON": "VOP", "F1": "F2", "T1": "T2"}
SWAP |= {right: left for left, right in SWAP.items()}

# Supply and tail tracks carry up to 1.2 mA and are drawn 2 um wide.
WIDTHS = {"VDD": 2.0, "VSS": 2.0, "TAIL": 2.0}

UNIT_GAP = 1.0
GROUP_GAP = 8.0
CAP_GAP = 3.0


def fet(d, g, s, w, l, ng=1):
    return {"w": w, "l": l, "ng": ng, "D": d, "G": g, "S": s}


def swapped(unit):
    return unit | {pin: SWAP.get(unit[pin], unit[pin]) for pin in "DGS"}


def pair(a, b, pattern):
    return [a if letter == "A" else b for letter in pattern]


# devices, in units where a device is split
XMN1 = fet("F1", "VCMFB", "VSS", 99, 4, 11)
XMNC1 = fet("VON", "CN", "F1", 40, 2, 4)
XMSN1 = fet("CIP", "RST", "VON", 20, 0.45, 5)
XMP1 = fet("F1", "CIP", "TAIL", 100, 0.5, 10)
DUMMY = fet("TAIL", "TAIL", "TAIL", 100, 0.5, 10)
XMPT1 = fet("T1", "BP", "VDD", 11, 1)
XMSP1 = fet("CIP", "RSTB", "VON", 6, 0.4, 3)
XMPC1 = fet("VON", "CP", "T1", 20, 0.5, 2)
XMN2, XMNC2, XMSN2, XMP2, XMPT2, XMSP2, XMPC2 = map(
    swapped, (XMN1, XMNC1, XMSN1, XMP1, XMPT1, XMSP1, XMPC1))

XMNB0 = fet("IB", "IB", "VSS", 2, 1)
XMNB1 = fet("BP", "IB", "VSS", 4, 1)
XMNB2 = fet("CN", "CN", "VSS", 1, 3)
XMNB3 = fet("CP", "IB", "VSS", 2, 1)
XMPB0 = fet("BP", "BP", "VDD", 6.6, 1)
XMPB1 = fet("CN", "BP", "VDD", 3.3, 1)
XMPB2 = fet("CP", "CP", "VDD", 2, 2)
XMPT = fet("TAIL", "BP", "VDD", 297, 1, 27) | {"stubs": 9}   # 0.1 mA a stub

# rows from the bottom up: (kind, [(well net, units)])
ROWS = [
    ("nmos", [("VSS", pair(XMN1, XMN2, "ABBA"))]),
    ("nmos", [("VSS", [XMSN1] + pair(XMNC1, XMNC2, "ABBA") + [XMSN2])]),
    ("nmos", [("VSS", [XMNB0, XMNB1, XMNB3, XMNB2])]),
    ("pmos", [("TAIL", [DUMMY] + pair(XMP1, XMP2, "ABBAABBAAB") + [DUMMY])]),
    ("pmos", [("TAIL", [DUMMY] + pair(XMP1, XMP2, "BAABBAABBA") + [DUMMY])]),
    ("pmos", [("VDD", [XMPB1, XMPB0, XMPT, XMPB2])]),
    ("pmos", [("VDD", [XMSP1] + pair(XMPT1, XMPT2, "ABABAB") + [XMSP2])]),
    ("pmos", [("VDD", pair(XMPC1, XMPC2, "ABBA"))]),
]

# capacitors under the rows, from the centre out on the left: (name, top net, bottom net, side)
SMALL_CAPS = [("XCI1B", "CIP", "VON", 13.91), ("XCI1A", "CIP", "VON", 13.91), ("XCC2", "VON", "VCMFB", 42)]
SIDE_NETS = ["CIP", "VON", "F1", "T1"]


def width(unit):
    return round(unit["ng"] * (unit["l"] + 0.38) + 0.3, 3)


def span(units):
    return sum(width(unit) for unit in units) + UNIT_GAP * (len(units) - 1)


def row_nets(groups):
    below, above = [], []
    for well, units in groups:
        below += [well] + [unit[pin] for unit in units for pin in "GS"]
        above += [unit["D"] for unit in units]
    return list(dict.fromkeys(below)), list(dict.fromkeys(above))


def draw_row(sheet, wiring, kind, groups, floor, half):
    below, above = row_nets(groups)
    height = max(unit["w"] / unit["ng"] for _, units in groups for unit in units)
    _, bottom = wiring.stack(below, 0, -1)
    y = floor + 1.0 - bottom + 4.6
    low, _ = wiring.stack(below, y - 4.6, -1)
    high, top = wiring.stack(above, y + height + 1.6, 1)
    spans = [span(units) for _, units in groups]
    x = -(sum(spans) + GROUP_GAP * (len(groups) - 1)) / 2
    for (well, units), length in zip(groups, spans):
        left, right = x, x + length

        # wells, thick oxide and ties
        sheet.rect("ThickGateOx", left - 0.8, y - 2.0, right + 0.8, y + height + 0.7)
        if kind == "pmos":
            sheet.rect("NWell", left - 2.5, y - 4.2, right + 2.5, y + height + 1.0)
        middle = tap(sheet, "n" if kind == "pmos" else "p", left - 2.0, y - 3.8, right + 2.0, y - 2.8)
        end = left - 1.5 if left < 0 else right + 1.5
        wiring.stub(well, end, middle, low[well])

        # devices and their stubs
        for unit in units:
            size, bars = mos(sheet, kind, x, y, unit["w"], unit["l"], unit["ng"], height)
            count = unit.get("stubs", max(1, int(size // 8)))
            mirror = x + size / 2 > 0
            for i in range(count):
                step = size / count
                gate, source = (2 / 3, 1 / 3) if mirror else (1 / 3, 2 / 3)
                wiring.stub(unit["G"], x + step * (i + gate), bars["G"], low[unit["G"]])
                wiring.stub(unit["S"], x + step * (i + source), bars["S"], low[unit["S"]])
                wiring.stub(unit["D"], x + step * (i + 0.5), bars["D"], high[unit["D"]])
            x += size + UNIT_GAP
        x += GROUP_GAP - UNIT_GAP
        half = max(half, abs(left) + 2.5, right + 2.5)
    return top, half


def draw(layout):
    sheet = Sheet(layout, "charge_amp")
    wiring = Wiring(sheet, WIDTHS)

    # integration and Miller capacitors at the bottom, tabs up
    tallest = max(side for *_, side in SMALL_CAPS)
    x = -1.5
    for _, top_net, bottom_net, side in SMALL_CAPS:
        x -= side
        for sign in (1, -1):
            left = x if sign > 0 else -x - side
            middle = left + side / 2
            top_tab, bottom_tab = middle - sign * 3.5, middle + sign * 3.5
            landing = cap(sheet, left, tallest - side, side, side, 1, top_tab, bottom_tab)
            nets = (top_net, bottom_net) if sign > 0 else (SWAP[top_net], SWAP.get(bottom_net, bottom_net))
            wiring.trunk(nets[0], top_tab, landing)
            wiring.trunk(nets[1], bottom_tab, landing)
        x -= CAP_GAP
    half = -x

    # transistor rows
    y, floors = tallest + 6.0, []
    for kind, groups in ROWS:
        floors.append(y)
        y, half = draw_row(sheet, wiring, kind, groups, y, half)

    # Load capacitors over the PMOS bias, top and cascode rows, clear of the input pair, with
    # tabs down. Each is drawn in two halves to keep under the MIM area limit (MIM.g). Their VSS
    # bottom plates on Metal5 shield the wiring below from the VON and VOP plates.
    y = floors[5]
    piece = CL_SIDE / 2
    for sign in (1, -1):
        for k in range(2):
            inner = 1.5 + k * (piece + CAP_GAP)
            left = -inner - piece if sign > 0 else inner
            outer = left + 4.0 if sign > 0 else left + piece - 4.0
            top_tab, bottom_tab = outer, outer + sign * 5.0
            landing = cap(sheet, left, y, piece, CL_SIDE, -1, top_tab, bottom_tab)
            wiring.trunk("VON" if sign > 0 else "VOP", top_tab, landing)
            wiring.trunk("VSS", bottom_tab, landing)
    half = max(half, CL_ROOM + CAP_GAP + 1.5)

    # trunks for the other nets on more than one track, in free columns from the edges in
    nets = {net for net, _ in wiring.spans}
    shared = [net for net in sorted(nets) if net not in wiring.trunks and len(wiring.tracks(net)) > 1]
    taken = [abs(x) for trunks in wiring.trunks.values() for x in trunks]
    x = half - 1.0
    for net in shared:
        if net in SWAP and net not in SIDE_NETS:
            continue
        while any(abs(x - other) < 3.0 for other in taken):
            x -= 1.0
        wiring.trunk(net, -x)
        wiring.trunk(SWAP.get(net, net), x)
        x -= 3.0
    wiring.finish()

    # port labels on their first track
    for port in PORTS:
        track = wiring.tracks(port)[0]
        x = min(wiring.spans[(port, track)])
        sheet.label(port, "Metal3", x, track)
    sheet.rect("Metal3", -1, 2, 1, 3)
    sheet.label("VCMO", "Metal3", 0, 2.5)
    return sheet.top
