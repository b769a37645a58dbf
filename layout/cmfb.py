# cmfb: common-mode sense pairs over the bias row, NMOS mirror at the bottom
from common import box, column, diode, label, mos, tap, via, wire


def draw(layout):
    cell = layout.create_cell("cmfb")

    # substrate tie
    tap(cell, "p", -11.3, 0.0, 6.34, 0.78)
    vss = 0.4

    # NMOS row: bias pair, then the mirror as X Y Y X
    y = 1.68
    n0 = mos(cell, "n", 2, 1, -11.22, y, head="top")
    n1 = mos(cell, "n", 2, 1, -8.74, y, head="top")
    mirror = [
        mos(cell, "n", 3.6, 2, -6.26, y, head="top"),
        mos(cell, "n", 3.6, 2, -2.98, y, head="top"),
        mos(cell, "n", 3.6, 2, 0.30, y, flip=True, head="top"),
        mos(cell, "n", 3.6, 2, 3.58, y, flip=True, head="top"),
    ]
    nx = [mirror[0], mirror[3]]
    ny = [mirror[1], mirror[2]]
    for device in [n0, n1] + mirror:
        column(cell, device.source, vss, device.bottom + 0.1)
    diode(cell, n0)
    for device in nx:
        diode(cell, device)

    wire(cell, "Metal2", n0.gate, n0.head, n1.gate, n1.head)
    for device in (n0, n1):
        via(cell, device.gate, device.head)
    x_bus = mirror[0].head
    wire(cell, "Metal2", nx[0].gate, x_bus, nx[1].gate, x_bus)
    for device in mirror:
        via(cell, device.gate, x_bus)

    y_out = y + 1.8
    wire(cell, "Metal2", ny[0].drain, y_out, 1.0, y_out)
    for device in ny:
        via(cell, device.drain, y_out)

    y_bpc = y + 1.0
    via(cell, n1.drain, y_bpc, 1, 3)

    # PMOS bias row in the VDD well: tails XMP1 and XMP2 as ABBA around the diode XMP0
    well = 6.28
    tap(cell, "n", -5.4, well + 0.62, 5.4, well + 1.62)
    vdd = well + 1.1
    y = 8.78
    bias = [
        mos(cell, "p", 3.3, 1, -5.4, y, head="top"),
        mos(cell, "p", 3.3, 1, -3.12, y, head="top"),
        mos(cell, "p", 3.3, 1, -0.84, y, head="top"),
        mos(cell, "p", 3.3, 1, 1.44, y, flip=True, head="top"),
        mos(cell, "p", 3.3, 1, 3.72, y, flip=True, head="top"),
    ]
    p1 = [bias[0], bias[4]]
    p2 = [bias[1], bias[3]]
    p0 = bias[2]
    box(cell, "NWell", -6.02, well, 6.02, y + 4.2)
    box(cell, "pSD", -5.58, y - 0.5, 5.58, y + 3.8)
    for device in bias:
        column(cell, device.source, vdd, device.bottom + 0.1)
        via(cell, device.gate, p0.head)
    diode(cell, p0)
    wire(cell, "Metal2", n1.drain, p0.head, p1[1].gate, p0.head)
    via(cell, n1.drain, p0.head, 2, 3)
    wire(cell, "Metal3", n1.drain, y_bpc, n1.drain, p0.head)

    y_sa, y_sb = y + 0.8, y + 2.0
    wire(cell, "Metal2", p1[0].drain, y_sa, p1[1].drain, y_sa)
    wire(cell, "Metal2", -2.4, y_sb, 2.4, y_sb)
    for device in p1:
        via(cell, device.drain, y_sa)
    for device in p2:
        via(cell, device.drain, y_sb)

    # sense pairs: A1 A2 A2 A1 in the SA well, mirrored into the SB well
    y = 15.68
    top = y + 2.9
    sense = {}
    # Orientations alternate so that each device has one unit with its source on either side.
    slots = [(1.52, True, "top"), (4.80, False, "bottom"), (8.08, True, "bottom"), (11.36, False, "top")]
    for side, sign in (("A", -1), ("B", 1)):
        units = []
        for edge, flip, head in slots:
            x = edge if sign > 0 else -edge - 2.68
            units.append(mos(cell, "p", 2, 2, x, y, flip=(flip if sign > 0 else not flip), head=head))
        sense[side] = units
        outer = sign * 14.66
        inner = sign * 0.9
        box(cell, "NWell", inner, y - 0.9, outer, y + 4.6)
        box(cell, "pSD", sign * 1.34, y - 0.5, sign * 14.22, y + 2.5)
        tap(cell, "n", min(sign * 1.9, sign * 14.04), top, max(sign * 1.9, sign * 14.04), top + 1.0)
        for device in units:
            column(cell, device.source, device.top - 0.1, top + 0.5)
        wire(cell, "Metal2", units[0].gate, units[0].head, units[3].gate, units[3].head)
        for device in units:
            via(cell, device.gate, device.head)

    y_cm = sense["A"][1].head
    wire(cell, "Metal2", sense["A"][2].gate, y_cm, sense["B"][2].gate, y_cm)
    y_x, y_out_sense = y + 0.5, y + 1.5
    wire(cell, "Metal2", sense["A"][3].drain, y_x, sense["B"][3].drain, y_x)
    wire(cell, "Metal2", sense["A"][2].drain, y_out_sense, sense["B"][2].drain, y_out_sense)
    for units in sense.values():
        for device in (units[0], units[3]):
            via(cell, device.drain, y_x)
        for device in (units[1], units[2]):
            via(cell, device.drain, y_out_sense)

    # vertical Metal3 between the rows, SA and SB landing on their well taps
    risers = [
        (-1.0, x_bus, y_x, 2),
        (1.0, y_out, y_out_sense, 2),
        (-2.4, y_sa, top + 0.5, 1),
        (2.4, y_sb, top + 0.5, 1),
    ]
    for x, y1, y2, metal in risers:
        wire(cell, "Metal3", x, y1, x, y2)
        via(cell, x, y1, 2, 3)
        via(cell, x, y2, metal, 3)

    # thick gate oxide over the whole cell
    box(cell, "ThickGateOx", -14.66, -0.27, 14.66, 20.28)

    # ports
    label(cell, 1, -2.0, vss, "VSS")
    label(cell, 1, -2.0, vdd, "VDD")
    label(cell, 2, (n0.gate + n1.gate) / 2, n0.head, "IB")
    label(cell, 2, -7.0, sense["A"][0].head, "VOP")
    label(cell, 2, 7.0, sense["B"][0].head, "VON")
    label(cell, 2, 0.0, y_cm, "VCMO")
    label(cell, 3, 1.0, 13.5, "VCMFB")
    return cell
