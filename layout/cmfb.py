# cmfb: common-mode sense pairs over the bias row, NMOS mirror at the bottom
from common import Sheet, column, diode, finger, tap


def draw(layout):
    sheet = Sheet(layout, "cmfb")

    # substrate tie
    tap(sheet, "p", -11.3, 0.0, 6.34, 0.78)
    vss = 0.4

    # NMOS row: bias pair, then the mirror as X Y Y X
    y = 1.68
    n0 = finger(sheet, "n", 2, 1, -11.22, y, head="top")
    n1 = finger(sheet, "n", 2, 1, -8.74, y, head="top")
    mirror = [
        finger(sheet, "n", 3.6, 2, -6.26, y, head="top"),
        finger(sheet, "n", 3.6, 2, -2.98, y, head="top"),
        finger(sheet, "n", 3.6, 2, 0.30, y, flip=True, head="top"),
        finger(sheet, "n", 3.6, 2, 3.58, y, flip=True, head="top"),
    ]
    nx = [mirror[0], mirror[3]]
    ny = [mirror[1], mirror[2]]
    for device in [n0, n1] + mirror:
        column(sheet, device.source, vss, device.bottom + 0.1)
    diode(sheet, n0)
    for device in nx:
        diode(sheet, device)

    sheet.wire("Metal2", n0.gate, n0.head, n1.gate, n1.head)
    for device in (n0, n1):
        sheet.via(device.gate, device.head)
    x_bus = mirror[0].head
    sheet.wire("Metal2", nx[0].gate, x_bus, nx[1].gate, x_bus)
    for device in mirror:
        sheet.via(device.gate, x_bus)

    y_out = y + 1.8
    sheet.wire("Metal2", ny[0].drain, y_out, 1.0, y_out)
    for device in ny:
        sheet.via(device.drain, y_out)

    y_bpc = y + 1.0
    sheet.via(n1.drain, y_bpc, "Metal1", "Metal3")

    # PMOS bias row in the VDD well: tails XMP1 and XMP2 as ABBA around the diode XMP0
    well = 6.28
    tap(sheet, "n", -5.4, well + 0.62, 5.4, well + 1.62)
    vdd = well + 1.1
    y = 8.78
    bias = [
        finger(sheet, "p", 3.3, 1, -5.4, y, head="top"),
        finger(sheet, "p", 3.3, 1, -3.12, y, head="top"),
        finger(sheet, "p", 3.3, 1, -0.84, y, head="top"),
        finger(sheet, "p", 3.3, 1, 1.44, y, flip=True, head="top"),
        finger(sheet, "p", 3.3, 1, 3.72, y, flip=True, head="top"),
    ]
    p1 = [bias[0], bias[4]]
    p2 = [bias[1], bias[3]]
    p0 = bias[2]
    sheet.rect("NWell", -6.02, well, 6.02, y + 4.2)
    sheet.rect("pSD", -5.58, y - 0.5, 5.58, y + 3.8)
    for device in bias:
        column(sheet, device.source, vdd, device.bottom + 0.1)
        sheet.via(device.gate, p0.head)
    diode(sheet, p0)
    sheet.wire("Metal2", n1.drain, p0.head, p1[1].gate, p0.head)
    sheet.via(n1.drain, p0.head, "Metal2", "Metal3")
    sheet.wire("Metal3", n1.drain, y_bpc, n1.drain, p0.head)

    y_sa, y_sb = y + 0.8, y + 2.0
    sheet.wire("Metal2", p1[0].drain, y_sa, p1[1].drain, y_sa)
    sheet.wire("Metal2", -2.4, y_sb, 2.4, y_sb)
    for device in p1:
        sheet.via(device.drain, y_sa)
    for device in p2:
        sheet.via(device.drain, y_sb)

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
            units.append(finger(sheet, "p", 2, 2, x, y, flip=(flip if sign > 0 else not flip), head=head))
        sense[side] = units
        outer = sign * 14.66
        inner = sign * 0.9
        sheet.rect("NWell", inner, y - 0.9, outer, y + 4.6)
        sheet.rect("pSD", sign * 1.34, y - 0.5, sign * 14.22, y + 2.5)
        tap(sheet, "n", min(sign * 1.9, sign * 14.04), top, max(sign * 1.9, sign * 14.04), top + 1.0)
        for device in units:
            column(sheet, device.source, device.top - 0.1, top + 0.5)
        sheet.wire("Metal2", units[0].gate, units[0].head, units[3].gate, units[3].head)
        for device in units:
            sheet.via(device.gate, device.head)

    y_cm = sense["A"][1].head
    sheet.wire("Metal2", sense["A"][2].gate, y_cm, sense["B"][2].gate, y_cm)
    y_x, y_out_sense = y + 0.5, y + 1.5
    sheet.wire("Metal2", sense["A"][3].drain, y_x, sense["B"][3].drain, y_x)
    sheet.wire("Metal2", sense["A"][2].drain, y_out_sense, sense["B"][2].drain, y_out_sense)
    for units in sense.values():
        for device in (units[0], units[3]):
            sheet.via(device.drain, y_x)
        for device in (units[1], units[2]):
            sheet.via(device.drain, y_out_sense)

    # vertical Metal3 between the rows, SA and SB landing on their well taps
    risers = [
        (-1.0, x_bus, y_x, "Metal2"),
        (1.0, y_out, y_out_sense, "Metal2"),
        (-2.4, y_sa, top + 0.5, "Metal1"),
        (2.4, y_sb, top + 0.5, "Metal1"),
    ]
    for x, y1, y2, bottom in risers:
        sheet.wire("Metal3", x, y1, x, y2)
        sheet.via(x, y1, "Metal2", "Metal3")
        sheet.via(x, y2, bottom, "Metal3")

    # thick gate oxide over the whole cell
    sheet.rect("ThickGateOx", -14.66, -0.27, 14.66, 20.28)

    # ports
    sheet.label("VSS", "Metal1", -2.0, vss)
    sheet.label("VDD", "Metal1", -2.0, vdd)
    sheet.label("IB", "Metal2", (n0.gate + n1.gate) / 2, n0.head)
    sheet.label("VOP", "Metal2", -7.0, sense["A"][0].head)
    sheet.label("VON", "Metal2", 7.0, sense["B"][0].head)
    sheet.label("VCMO", "Metal2", 0.0, y_cm)
    sheet.label("VCMFB", "Metal3", 1.0, 13.5)
    return sheet.top
