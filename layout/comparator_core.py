import sys

import gdstk

# device sizes, um (mim: w and l of the top plate)
SIZES = {
    "xm1": ("lvt", 8, 0.15, 10),
    "xm2": ("nfet", 4, 0.25, 4),
    "xrl": ("res", 0.35, 47, 1),
    "xcl": ("mim", 3.7, 3.7, 1),
    "xi1": ("pfet", 0.84, 0.15, 1),
    "xi2": ("nfet", 0.42, 0.15, 1),
    "xi3": ("pfet", 1.68, 0.15, 1),
    "xi4": ("nfet", 0.84, 0.15, 1),
    "xi5": ("pfet", 0.84, 0.15, 1),
    "xi6": ("nfet", 0.42, 0.15, 1),
    "xs1": ("lvt", 8, 0.15, 2),
    "xs2": ("lvt", 2, 0.15, 2),
    "xs3": ("lvt", 0.42, 0.15, 1),
    "xs4": ("lvt", 0.42, 0.15, 1),
    "xc2": ("mim", 4.2, 4.2, 1),
    "xs5": ("lvt", 1, 0.15, 1),
    "xc2r": ("mim", 4.2, 4.2, 1),
    "xs5r": ("lvt", 1, 0.15, 1),
    "xrr": ("res", 0.35, 47, 1),
    "xcr": ("mim", 3.7, 3.7, 1),
    "xdr1": ("lvt", 8, 0.15, 2),
    "xdr2": ("nfet", 4, 0.25, 4),
    "xl1": ("nfet", 2, 0.15, 1),
    "xl2": ("lvt", 4, 0.5, 2),
    "xl3": ("lvt", 4, 0.5, 2),
    "xl4": ("nfet", 1, 0.15, 1),
    "xl5": ("nfet", 1, 0.15, 1),
    "xl6": ("pfet", 1, 0.15, 1),
    "xl7": ("pfet", 1, 0.15, 1),
    "xr1": ("pfet", 0.5, 0.15, 1),
    "xr2": ("pfet", 0.5, 0.15, 1),
    "xr3": ("pfet", 0.5, 0.15, 1),
    "xr4": ("pfet", 0.5, 0.15, 1),
    "xb1": ("pfet", 0.84, 0.15, 1),
    "xb2": ("nfet", 0.42, 0.15, 1),
    "xb3": ("pfet", 0.84, 0.15, 1),
    "xb4": ("nfet", 0.42, 0.15, 1),
    "xq1": ("pfet", 1, 0.15, 1),
    "xq2": ("pfet", 1, 0.15, 1),
    "xq3": ("nfet", 0.42, 0.15, 1),
    "xq4": ("nfet", 0.42, 0.15, 1),
    "xq5": ("pfet", 1, 0.15, 1),
    "xq6": ("pfet", 1, 0.15, 1),
    "xq7": ("nfet", 0.42, 0.15, 1),
    "xq8": ("nfet", 0.42, 0.15, 1),
    "xo1": ("pfet", 2, 0.15, 1),
    "xo2": ("nfet", 1, 0.15, 1),
}

# drain, gate, source (mos); top, bottom (mim); ends (res)
NETS = {
    "xm1": ("n1", "XT", "VSS"), "xm2": ("PO", "VBC", "n1"),
    "xi1": ("PHI1B", "PHI1", "VDDA"), "xi2": ("PHI1B", "PHI1", "VSS"),
    "xi3": ("PHI1D", "PHI1B", "VDDA"), "xi4": ("PHI1D", "PHI1B", "VSS"),
    "xi5": ("PHI1E", "PHI1D", "VDDA"), "xi6": ("PHI1E", "PHI1D", "VSS"),
    "xs1": ("PO", "PHI1D", "AZM"), "xs2": ("XT", "PHI1", "AZM"),
    "xs3": ("AZM", "PHI1E", "VCM"), "xs4": ("PHI1B", "XT", "PHI1B"),
    "xs5": ("VX", "PHI2", "VCM"), "xs5r": ("VR", "PHI2", "VCM"),
    "xdr1": ("PODUMMY", "VSS", "VSS"), "xdr2": ("PODUMMY", "VSS", "VSS"),
    "xl1": ("tail", "LCLK", "VSS"), "xl2": ("p1", "VX", "tail"), "xl3": ("p2", "VR", "tail"),
    "xl4": ("x1", "x2", "p1"), "xl5": ("x2", "x1", "p2"),
    "xl6": ("x1", "x2", "VDDA"), "xl7": ("x2", "x1", "VDDA"),
    "xr1": ("x1", "LCLK", "VDDA"), "xr2": ("x2", "LCLK", "VDDA"),
    "xr3": ("p1", "LCLK", "VDDA"), "xr4": ("p2", "LCLK", "VDDA"),
    "xb1": ("s", "x1", "VDDA"), "xb2": ("s", "x1", "VSS"),
    "xb3": ("r", "x2", "VDDA"), "xb4": ("r", "x2", "VSS"),
    "xq1": ("q1", "r", "VDDA"), "xq2": ("q", "qb", "q1"), "xq3": ("q", "r", "VSS"), "xq4": ("q", "qb", "VSS"),
    "xq5": ("q5", "s", "VDDA"), "xq6": ("qb", "q", "q5"), "xq7": ("qb", "s", "VSS"), "xq8": ("qb", "q", "VSS"),
    "xo1": ("CMP", "qb", "VDDA"), "xo2": ("CMP", "qb", "VSS"),
    "xcl": ("PO", "VSS"), "xc2": ("VX", "PO"), "xc2r": ("VR", "PODUMMY"), "xcr": ("PODUMMY", "VSS"),
    "xrl": ("PO", "VDDA"), "xrr": ("PODUMMY", "VDDA"),
}

# rows of devices, left to right; "pair" is the latch input pair xl2 and xl3, and the latch is
# mirrored about its centre
PARTS = [
    ("pfet", ["xi1", "xi3", "xi5"]),
    ("nfet", ["xi2", "xi4", "xi6", "xs3", "xs1", "xs2", "xs4", "xm1", "xm2", "xdr1", "xs5", "xs5r", "xdr2"]),
    ("pfet", ["xb1", "xr3", "xr1", "xl6"]),
    ("nfet", ["xl1", "xb2", "xl4", "pair", "xl5", "xb4"]),
    ("pfet", ["xl7", "xr2", "xr4", "xb3"]),
    ("pfet", ["xq1", "xq2", "xq5", "xq6", "xo1"]),
    ("nfet", ["xq3", "xq4", "xq7", "xq8", "xo2"]),
]

# drawn mirrored, so that the two sides of the latch and of its inputs face each other
MIRRORED = {"xs5", "xdr2", "xl4", "xb4", "xl7", "xr2", "xr4", "xb3"}

# channel tracks, bottom up; nets on one row lie apart along it. each latch node lies beside its own p
# node, lclk runs between p1 and p2, and the nets of the capacitors and resistors go on top.
ROWS = [
    ["XT", "q"],
    ["n1", "x1", "qb"],
    ["AZM", "p1", "q1"],
    ["PHI1E", "LCLK", "q5"],
    ["PHI1D", "p2", "CMP"],
    ["PHI1B", "x2"],
    ["PHI1"],
    ["VBC", "tail"],
    ["VCM"],
    ["PHI2", "s"],
    ["r"],
    [],
    ["VX"],
    ["VR"],
    ["PODUMMY"],
    ["PO"],
    ["VSS"],
    ["VDDA"],
]

# track pairs drawn to one length
MATCHED = [("VX", "VR"), ("PO", "PODUMMY")]

PORTS = ["XT", "CMP", "VCM", "VBC", "PHI1", "PHI2", "LCLK", "VDDA", "VSS"]
PROBED = ["PO", "VX", "VR", "PODUMMY", "x1", "x2"]

NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
LI, MCON, MET1, VIA1, MET2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
VIA2, MET3, VIA3, MET4, CAPM = (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
NSDM, PSDM, NPC, LVTN, RPM, POLYRES = (93, 44), (94, 20), (95, 20), (125, 44), (86, 20), (66, 13)

SD = 0.32
SD_PAIR = 0.7
RAIL = (-1.33, -0.92)
SBUS = (-0.68, -0.36)
GAP = 0.8
TRACK_PITCH = 0.62

cell = gdstk.Cell("comparator_core")
stubs = []


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def cuts(layer, x0, x1, y, size, pitch, margin):
    count = max(1, int((x1 - x0 - 2 * margin - size) / pitch + 1e-6) + 1)
    start = (x0 + x1) / 2 - (count - 1) * pitch / 2
    for index in range(count):
        square(layer, start + index * pitch, y, size)


def cuts_vertical(layer, x, y0, y1, size, pitch, margin):
    count = max(1, int((y1 - y0 - 2 * margin - size) / pitch + 1e-6) + 1)
    start = (y0 + y1) / 2 - (count - 1) * pitch / 2
    for index in range(count):
        square(layer, x, start + index * pitch, size)


def via1(x, y):
    square(VIA1, x, y, 0.15)
    square(MET1, x, y, 0.32)
    square(MET2, x, y, 0.32)


def contact_column(x, y0, y1):
    """licons on diffusion from y0 to y1, with li and met1 over them; returns the li span"""
    cuts_vertical(LICON, x, y0, y1, 0.17, 0.34, 0.06)
    count = max(1, int((y1 - y0 - 0.29) / 0.34 + 1e-6) + 1)
    low = (y0 + y1) / 2 - (count - 1) * 0.17 - 0.085 - 0.085
    high = (y0 + y1) / 2 + (count - 1) * 0.17 + 0.085 + 0.085
    box(LI, x - 0.085, low, x + 0.085, high)
    cuts_vertical(MCON, x, low, high, 0.17, 0.36, 0.06)
    return low, high


def gate_contact(x, y, width=0.34):
    square(POLY, x, y, 0.33)
    square(LICON, x, y, 0.17)
    square(NPC, x, y, 0.37)
    box(LI, x - max(width, 0.34) / 2, y - 0.085, x + max(width, 0.34) / 2, y + 0.085)
    square(MCON, x, y, 0.17)
    square(MET1, x, y, 0.32)


def stub(net, x, y_pin, y_track, pin_via=True):
    """met2 riser from a pin to its channel track"""
    if pin_via:
        via1(x, y_pin)
    via1(x, y_track)
    box(MET2, x - 0.1, y_pin, x + 0.1, y_track)
    pad = 0.16 if pin_via else 0.185
    stubs.append((net, x, y_pin, y_track, pad))


def mos(name, x0, rail):
    """one transistor: gates joined by a poly bar to a contact on the left, sources to a bus below, drains above"""
    kind, w, l, nf = SIZES[name]
    drain, gate, source = NETS[name]
    finger = w / nf
    pitch = l + SD
    xc = [x0 + 1.05 + index * pitch for index in range(nf + 1)]
    box(DIFF, xc[0] - SD / 2, 0, xc[-1] + SD / 2, finger)

    # gates and their bar
    gx, gy = xc[0] - 0.85, finger + 0.365
    for index in range(nf):
        left = xc[index] + SD / 2
        box(POLY, left, -0.13, left + l, finger + 0.37)
    box(POLY, gx, finger + 0.2, xc[-1] - SD / 2, finger + 0.37)
    gate_contact(gx, gy)
    if kind == "lvt":
        box(LVTN, xc[0] + SD / 2 - 0.18, -0.18, xc[-1] - SD / 2 + 0.18, finger + 0.18)

    # source and drain columns; a device shorted on itself keeps every column below its gate bar
    shorted = drain == source
    top_bus = (finger + 0.6, finger + 0.92)
    for index, x in enumerate(xc):
        low, high = contact_column(x, 0, finger)
        if index % 2 == 0 or shorted:
            box(MET1, x - 0.13, SBUS[0], x + 0.13, high)
        else:
            box(MET1, x - 0.13, low, x + 0.13, top_bus[1])
    sources, drains = (xc, []) if shorted else (xc[0::2], xc[1::2])
    box(MET1, sources[0] - 0.16, SBUS[0], sources[-1] + 0.16, SBUS[1])
    pins = []
    if drains:
        box(MET1, drains[0] - 0.16, top_bus[0], drains[-1] + 0.16, top_bus[1])
        pins.append((drain, drains[-1], sum(top_bus) / 2))
    if source == rail:
        box(MET1, sources[0] - 0.16, RAIL[1] - 0.03, sources[-1] + 0.16, SBUS[1])
    else:
        pins.append((source, sources[0], sum(SBUS) / 2))
    if gate == rail:
        box(MET1, gx - 0.16, RAIL[1] - 0.03, gx + 0.16, gy)
    else:
        pins.append((gate, gx, gy))
    return xc[-1] + SD / 2, finger + 0.92, pins


def pair(x0):
    """xl2 and xl3 in common centroid: xl2 on the outer fingers, xl3 on the inner two, sources shared"""
    kind, w, l, nf = SIZES["xl2"]
    finger = w / nf
    pitch = l + SD_PAIR
    xc = [x0 + 0.3 + index * pitch for index in range(5)]
    if kind == "lvt":
        box(LVTN, xc[0] + SD_PAIR / 2 - 0.18, -0.18, xc[-1] - SD_PAIR / 2 + 0.18, finger + 0.18)
    columns = ["p1", "tail", "p2", "tail", "p1"]
    gates = [NETS["xl2"][1], NETS["xl3"][1], NETS["xl3"][1], NETS["xl2"][1]]
    box(DIFF, xc[0] - 0.25, 0, xc[-1] + 0.25, finger)
    pins = []
    gy = finger + 0.365
    for index, net in enumerate(gates):
        left = xc[index] + SD_PAIR / 2
        box(POLY, left, -0.13, left + l, finger + 0.2)
        gate_contact(left + l / 2, gy, width=l)
        box(POLY, left, finger + 0.2, left + l, gy + 0.165)
        pins.append((net, left + l / 2, gy))
    for index, (x, net) in enumerate(zip(xc, columns)):
        low, high = contact_column(x, 0, finger)
        if net == "tail":
            box(MET1, x - 0.13, SBUS[0], x + 0.13, high)
        else:
            box(MET1, x - 0.13, low, x + 0.13, finger + 0.92)
            square(MET1, x, finger + 0.76, 0.32)
            pins.append((net, x, finger + 0.76))
    box(MET1, xc[1] - 0.16, SBUS[0], xc[3] + 0.16, SBUS[1])
    pins += [("tail", xc[1], sum(SBUS) / 2), ("tail", xc[3], sum(SBUS) / 2)]
    return xc[-1] + 0.25, finger + 0.92, pins


def tap_rail(kind, x0, x1):
    box(TAP, x0, RAIL[0], x1, RAIL[1])
    y = sum(RAIL) / 2
    cuts(LICON, x0, x1, y, 0.17, 0.34, 0.12)
    box(LI, x0 + 0.04, y - 0.085, x1 - 0.04, y + 0.085)
    cuts(MCON, x0 + 0.04, x1 - 0.04, y, 0.17, 0.36, 0.0)
    box(MET1, x0, RAIL[0], x1, RAIL[1])
    box(PSDM if kind == "nfet" else NSDM, x0 - 0.125, RAIL[0] - 0.125, x1 + 0.125, RAIL[1] + 0.125)


def mim(name, x0, y0, flip):
    """mim with its top plate taken out on met4 to a met3 island 1.5 um below, and a bottom-plate tab"""
    _, w, l, _ = SIZES[name]
    top, bottom = NETS[name]

    def x(offset):
        return x0 + (w - offset if flip else offset)

    box(CAPM, x0, y0, x0 + w, y0 + l)
    box(MET3, x0 - 0.2, y0 - 0.2, x0 + w + 0.2, y0 + l + 0.2)
    for row in range(int((l - 1.1) / 0.4 + 1e-6) + 1):
        cuts(VIA3, x0, x0 + w, y0 + (l - 0.2 - int((l - 1.1) / 0.4 + 1e-6) * 0.4) / 2 + 0.1 + row * 0.4,
             0.2, 0.4, 0.45)
    box(MET4, x0 + 0.2, y0 + 0.2, x0 + w - 0.2, y0 + l - 0.2)

    # bottom plate
    box(MET3, x(0), y0 - 2.4, x(0.6), y0 - 0.2)
    square(VIA2, x(0.3), y0 - 2.1, 0.2)
    square(MET2, x(0.3), y0 - 2.1, 0.37)

    # top plate
    box(MET4, x(w - 0.8), y0 - 2.0, x(w - 0.2), y0 + 0.5)
    box(MET3, x(w - 0.8), y0 - 3.0, x(w - 0.2), y0 - 1.5)
    square(VIA3, x(w - 0.5), y0 - 1.75, 0.2)
    square(VIA2, x(w - 0.5), y0 - 2.65, 0.2)
    square(MET2, x(w - 0.5), y0 - 2.65, 0.37)
    return [(top, x(w - 0.5), y0 - 2.65), (bottom, x(0.3), y0 - 2.1)]


def resistor(name, x0, y, pin_offset):
    """straight high-resistance poly with contacts at both ends, the first net of NETS on the left"""
    _, w, l, _ = SIZES[name]
    head = 2.08
    x1 = x0 + l + 2 * head
    box(POLYRES, x0 + head, y - w / 2, x0 + head + l, y + w / 2)
    box(POLY, x0, y - w / 2, x1, y + w / 2)
    for start in (x0 + 0.08, x1 - 2.08):
        box(LICON, start, y - 0.095, start + 2.0, y + 0.095)
    for start in (x0, x1 - 2.16):
        box(LI, start, y - w / 2, start + 2.16, y + w / 2)
        cuts(MCON, start, start + 2.16, y, 0.17, 0.36, 0.02)
        box(MET1, start + 0.03, y - 0.175, start + 2.13, y + 0.175)
    box(PSDM, x0 - 0.11, y - 0.285, x1 + 0.11, y + 0.285)
    box(NPC, x0 - 0.095, y - 0.27, x1 + 0.095, y + 0.27)
    first, second = NETS[name]
    return x1, [(first, x0 + pin_offset, y), (second, x1 - pin_offset, y)]


def draw():
    unrouted = {net for nets in NETS.values() for net in nets} - {net for row in ROWS for net in row}
    if unrouted:
        sys.exit(f"no track for {sorted(unrouted)}")
    if SIZES["xl2"] != SIZES["xl3"]:
        sys.exit("xl2 and xl3 share one common-centroid layout and must be of one size")
    pins = []
    drains = {}
    x = 0.0
    heights = []
    for kind, names in PARTS:
        start = x
        rail = "VSS" if kind == "nfet" else "VDDA"
        pins.append((rail, start + 0.4, sum(RAIL) / 2))
        x += 1.0
        for name in names:
            first = len(cell.polygons)
            right, height, found = pair(x) if name == "pair" else mos(name, x, rail)
            if name in MIRRORED:
                middle = (x + right) / 2
                for polygon in cell.polygons[first:]:
                    polygon.mirror((middle, 0), (middle, 1))
                found = [(net, 2 * middle - px, py) for net, px, py in found]
            drains.setdefault(name, found[0][1])
            pins += found
            heights.append(height)
            x = right + GAP
        end = x - GAP + 0.3
        tap_rail(kind, start, end)
        if kind == "nfet":
            box(NSDM, start + 0.8, -0.125, end - 0.15, max(heights[-len(names):]) - 0.92 + 0.125)
        else:
            box(PSDM, start + 0.8, -0.125, end - 0.15, max(heights[-len(names):]) - 0.92 + 0.125)
            box(NWELL, start - 0.2, RAIL[0] - 0.2, end + 0.2, max(heights[-len(names):]) - 0.92 + 0.3)
        x = end + 2.0

    # channel
    base = max(heights) + 0.7
    track_y = {net: base + 0.16 + index * TRACK_PITCH for index, row in enumerate(ROWS) for net in row}
    channel_top = base + len(ROWS) * TRACK_PITCH

    # c2 and its dummy straight over the drains of their phi2 switches, the load capacitors outside them
    y = channel_top + 3.6
    c2_at = drains["xs5"] - SIZES["xc2"][1] + 0.5
    dummy_at = drains["xs5r"] - 0.5
    places = [("xcl", c2_at - 2.0 - SIZES["xcl"][1], False), ("xc2", c2_at, False),
              ("xc2r", dummy_at, True), ("xcr", dummy_at + SIZES["xc2r"][1] + 2.0, True)]
    for name, x, flip in places:
        for net, px, py in mim(name, x, y, flip):
            stub(net, px, py, track_y[net], pin_via=False)
    x = places[-1][1] + SIZES["xcr"][1] + 2.0

    start = x + 1.0
    y = channel_top + 1.2
    load_end, found = resistor("xrl", start, y, 0.5)
    pins += found
    copy_end, found = resistor("xrr", start, y + 2.0, 1.5)
    pins += found
    box(RPM, start - 0.2, y - 0.635, max(load_end, copy_end) + 0.2, y + 2.635)

    for net, px, py in pins:
        stub(net, px, py, track_y[net])

    # tracks and labels
    extent = {}
    for net in track_y:
        xs = [sx for n, sx, *_ in stubs if n == net]
        if not xs:
            sys.exit(f"net {net} has a track but no pin")
        extent[net] = (min(xs), max(xs))
    for row in ROWS:
        spans = sorted(extent[net] + (net,) for net in row)
        for (_, high, net), (low, _, other) in zip(spans, spans[1:]):
            if low - high < 1.0:
                sys.exit(f"tracks of {net} and {other} overlap on one row")
    for pair_of in MATCHED:
        both = (min(extent[net][0] for net in pair_of), max(extent[net][1] for net in pair_of))
        extent.update({net: both for net in pair_of})
    for net, ty in track_y.items():
        low, high = extent[net]
        box(MET1, low - 0.16, ty - 0.16, high + 0.16, ty + 0.16)
        if net in PORTS or net in PROBED:
            cell.add(gdstk.Label(net, (snap(low), snap(ty)), layer=68, texttype=5))
    if len(track_y) != sum(len(row) for row in ROWS):
        sys.exit("a net has two rows")
    check_stubs()


def check_stubs():
    """met2 risers of different nets keep 0.14 um apart, and vias of one net on its track 0.17 um"""
    def shapes(x, y_pin, y_track, pad):
        return [(x - 0.1, min(y_pin, y_track), x + 0.1, max(y_pin, y_track)),
                (x - pad, y_pin - pad, x + pad, y_pin + pad), (x - 0.16, y_track - 0.16, x + 0.16, y_track + 0.16)]

    for index, (net, *one) in enumerate(stubs):
        for other, *two in stubs[index + 1:]:
            for a in shapes(*one):
                for b in shapes(*two):
                    gap = max(b[0] - a[2], a[0] - b[2], b[1] - a[3], a[1] - b[3])
                    if gap < 0.14 and (net != other or gap > 0):
                        sys.exit(f"met2 risers of {net} and {other} too close at x = {one[0]:.2f}, {two[0]:.2f}")

            # risers of one net that meet on their track keep their vias apart
            if net == other and one[2] == two[2] and 0 < abs(one[0] - two[0]) < 0.32:
                sys.exit(f"vias of {net} too close on its track at x = {one[0]:.2f}, {two[0]:.2f}")


if __name__ == "__main__":
    draw()
    library = gdstk.Library("comparator_core", unit=1e-6, precision=5e-9)
    library.add(cell)
    library.write_gds(sys.argv[1] if len(sys.argv) > 1 else "build/gds/comparator_core.gds")
