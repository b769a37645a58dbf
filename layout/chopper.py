# Chopper: NMOS row below, PMOS row above, each mirrored about the cell's centre line
from common import label, place, rect, via, wire

NMOS = {"device": "nmosHV", "w": 6.0, "l": 0.45, "ng": 3}
PMOS = {"device": "pmosHV", "w": 12.0, "l": 0.4, "ng": 5}

# drain, gate, source, left to right; the right half is drawn mirrored
NMOS_ROW = [("INP", "CH", "OUTP"), ("INP", "CHB", "OUTN"), ("INN", "CHB", "OUTP"), ("INN", "CH", "OUTN")]
PMOS_ROW = [("INP", "CHB", "OUTP"), ("INP", "CH", "OUTN"), ("INN", "CH", "OUTP"), ("INN", "CHB", "OUTN")]

SLOT = 5.0
TRACK = 0.3
TRACK_PITCH = 0.7
COLUMN = 0.16
GAP = 5.1

# side columns on Metal3 that join the two rows
LEFT = ["INP", "CH", "OUTP"]
RIGHT = ["INN", "CHB", "OUTN"]


def columns(kind, flip):
    """Centres of the source/drain contact columns and the gate edges, from the device's origin."""
    pitch = 0.38 + kind["l"]
    width = 0.3 + kind["ng"] * pitch
    centres = [0.15 + index * pitch for index in range(kind["ng"] + 1)]
    gates = [(0.34 + index * pitch, 0.34 + index * pitch + kind["l"]) for index in range(kind["ng"])]
    if flip:
        centres = [width - x for x in centres]
        gates = [(width - right, width - left) for left, right in gates]
    return width, centres, gates


def draw_row(top, kind, row, bottom, outward, tracks):
    """Place one row and wire it to its tracks; tracks collects {(net, y): [x, ...]}."""
    finger = kind["w"] / kind["ng"]
    outer = bottom if outward < 0 else bottom + finger
    inner = bottom + finger if outward < 0 else bottom
    strap = outer + outward * 0.33
    outer_tracks = {net: outer + outward * (0.95 + index * TRACK_PITCH)
                    for index, net in enumerate(["CH", "CHB", "OUTP", "OUTN"])}
    inner_tracks = {net: inner - outward * (0.5 + index * TRACK_PITCH) for index, net in enumerate(["INP", "INN"])}
    left_edge = right_edge = None

    for slot, (drain, gate, source) in enumerate(row):
        flip = slot >= len(row) // 2
        width, centres, gates = columns(kind, flip)
        x0 = slot * SLOT + (SLOT - width) / 2
        place(top, kind["device"], x0, bottom, flip, w=f"{kind['w']}u", l=f"{kind['l']}u", ng=kind["ng"])
        left_edge = x0 if left_edge is None else left_edge
        right_edge = x0 + width

        # sources out, drains in
        for index, centre in enumerate(centres):
            x = x0 + centre
            net, y = (source, outer_tracks[source]) if index % 2 == 0 else (drain, inner_tracks[drain])
            wire(top, "Metal1", x, bottom + finger / 2, x, y, COLUMN)
            via(top, "Metal1", "Metal2", x, y)
            tracks.setdefault((net, y), []).append(x)

        # gate strap, contacted below every drain column
        drains = [x0 + centre for centre in centres[1::2]]
        xs = [x0 + edge for pair in gates for edge in pair] + [x - 0.15 for x in drains] + [x + 0.15 for x in drains]
        rect(top, "GatPoly", min(xs), outer + outward * 0.18, max(xs), outer + outward * 0.48)
        for x in drains:
            via(top, "GatPoly", "Metal1", x, strap)
            wire(top, "Metal1", x, strap, x, outer_tracks[gate], COLUMN)
            via(top, "Metal1", "Metal2", x, outer_tracks[gate])
            tracks.setdefault((gate, outer_tracks[gate]), []).append(x)

    # one thick-oxide region over the whole row
    far = outer + outward * (0.48 + 0.34)
    rect(top, "ThickGateOx", left_edge - 0.62, inner - outward * 0.62, right_edge + 0.62, far)
    return outer + outward * (0.95 + 3 * TRACK_PITCH + TRACK / 2)


def draw(layout):
    top = layout.create_cell("chopper")
    tracks = {}

    nmos_bottom = 0.0
    pmos_bottom = nmos_bottom + NMOS["w"] / NMOS["ng"] + GAP
    low = draw_row(top, NMOS, NMOS_ROW, nmos_bottom, -1, tracks)
    high = draw_row(top, PMOS, PMOS_ROW, pmos_bottom, 1, tracks)

    # side columns
    width = SLOT * len(NMOS_ROW)
    side = {net: -0.6 - index * TRACK_PITCH for index, net in enumerate(LEFT)}
    side.update({net: width + 0.6 + index * TRACK_PITCH for index, net in enumerate(RIGHT)})
    for (net, y), xs in tracks.items():
        xs = xs + [side[net]]
        wire(top, "Metal2", min(xs) - 0.15, y, max(xs) + 0.15, y, TRACK)
        via(top, "Metal2", "Metal3", side[net], y)
    for net, x in side.items():
        ys = [y for name, y in tracks if name == net]
        wire(top, "Metal3", x, min(ys) - 0.15, x, max(ys) + 0.15, TRACK)
        label(top, "Metal3", net, x, (min(ys) + max(ys)) / 2)

    # substrate and well ties
    left = min(side.values()) - 0.5
    right = max(side.values()) + 0.5
    ptap_top = low - 0.5
    place(top, "ptap1", left, ptap_top - 0.6, w=f"{right - left:.3f}u", l="0.6u")
    label(top, "Metal1", "VSS", (left + right) / 2, ptap_top - 0.3)
    ntap_bottom = high + 0.5
    place(top, "ntap1", left, ntap_bottom, w=f"{right - left:.3f}u", l="1u")
    label(top, "Metal1", "VDD", (left + right) / 2, ntap_bottom + 0.5)
    rect(top, "NWell", left - 0.24, pmos_bottom - 0.62, right + 0.24, ntap_bottom + 1.24)
    return top
