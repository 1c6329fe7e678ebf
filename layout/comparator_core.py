import sys

import gdstk

# device sizes, um (mim: w and l of the top plate)
SIZES = {
    "xm1": ("lvt", 8, 0.15, 8),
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
    "xs6": ("plvt", 1, 0.35, 1),
    "xs6r": ("plvt", 1, 0.35, 1),
    "xi7": ("pfet", 0.84, 0.15, 1),
    "xi8": ("nfet", 0.42, 0.15, 1),
    "xi9": ("pfet", 0.84, 0.15, 1),
    "xi10": ("nfet", 0.42, 0.15, 1),
    "xrr": ("res", 0.35, 47, 1),
    "xcr": ("mim", 3.7, 3.7, 1),
    "xdr1": ("lvt", 8, 0.15, 2),
    "xdr2": ("nfet", 4, 0.25, 4),
    "xdr3": ("plvt", 2, 0.35, 1),
    "xk1": ("plvt", 2, 0.35, 1),
    "xk2": ("nfet", 2, 0.15, 1),
    "xk3": ("plvt", 0.42, 3, 1),
    "xk4": ("nfet", 0.5, 6, 1),
    "xa1": ("res", 0.35, 37.6, 1),
    "xa2": ("res", 0.35, 37.6, 1),
    "xa3": ("res", 0.35, 37.6, 1),
    "xa4": ("res", 0.35, 37.6, 1),
    "xa5": ("res", 0.35, 37.6, 1),
    "xa6": ("nfet", 1, 0.25, 1),
    "xa7": ("lvt", 2, 0.15, 2),
    "xl1": ("nfet", 2, 0.15, 2),
    "xl2": ("lvt", 8, 0.5, 2),
    "xl3": ("lvt", 8, 0.5, 2),
    "xd1": ("lvt", 4, 0.5, 1),
    "xd2": ("lvt", 4, 0.5, 1),
    "xd3": ("lvt", 4, 0.5, 1),
    "xd4": ("lvt", 4, 0.5, 1),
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

# drain, gate, source (mos); top, bottom (mim); bottom end, top end (res)
NETS = {
    "xm1": ("n1", "XT", "VSS"), "xm2": ("PO", "VBC", "n1"),
    "xi1": ("PHI1B", "PHI1", "VDDA"), "xi2": ("PHI1B", "PHI1", "VSS"),
    "xi3": ("PHI1D", "PHI1B", "VDDA"), "xi4": ("PHI1D", "PHI1B", "VSS"),
    "xi5": ("PHI1E", "PHI1D", "VDDA"), "xi6": ("PHI1E", "PHI1D", "VSS"),
    "xs1": ("PO", "PHI1D", "AZM"), "xs2": ("XT", "PHI1", "AZM"),
    "xs3": ("AZM", "PHI1E", "VCM"), "xs4": ("PHI1B", "XT", "PHI1B"),
    "xs5": ("VX", "PHI2", "VCML"), "xs5r": ("VR", "PHI2", "VCML"),
    "xs6": ("VX", "PHI2B", "VCML"), "xs6r": ("VR", "PHI2B", "VCML"),
    "xi7": ("PHI2B", "PHI2", "VDDA"), "xi8": ("PHI2B", "PHI2", "VSS"),
    "xi9": ("PHI2B", "PHI2", "VDDA"), "xi10": ("PHI2B", "PHI2", "VSS"),
    "xdr1": ("PODUMMY", "VSS", "VSS"), "xdr2": ("PODUMMY", "VSS", "VSS"), "xdr3": ("VDDA", "VDDA", "PODUMMY"),
    "xk1": ("kc", "G", "PO"), "xk2": ("kc", "VBC", "VSS"), "xk3": ("G", "G", "VDDA"), "xk4": ("G", "VBC", "VSS"),
    "xa1": ("VDDA", "t1"), "xa2": ("t2", "t1"), "xa3": ("t2", "t3"), "xa4": ("VCML", "t3"), "xa5": ("VCML", "ap"),
    "xa6": ("ap", "VBC", "an"), "xa7": ("an", "ap", "VSS"),
    "xl1": ("tail", "LCLK", "VSS"), "xl2": ("p1", "VX", "tail"), "xl3": ("p2", "VR", "tail"),
    "xd1": ("p1", "VSS", "p1"), "xd2": ("p1", "VSS", "p1"), "xd3": ("p2", "VSS", "p2"), "xd4": ("p2", "VSS", "p2"),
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

WIDTH = 14.0
AXIS = WIDTH / 2
LEFT = 1.1

# rows from the bottom of the column up; a flipped row has its rail on top and its drains and gates below
ROWS = [
    ("latch_out_n", "nfet", False),
    ("latch_out_p", "pfet", True),
    ("latch_buffer_p", "pfet", False),
    ("latch_load_p", "pfet", False),
    ("latch_n", "nfet", True),
    ("latch_pair", "islands", False),
    ("sample_p", "pfet", True),
    ("sample", "nfet", True),
    ("capacitors", "caps", False),
    ("autozero", "nfet", False),
    ("preamp_input", "nfet", True),
    ("cascode", "nfet", False),
    ("phase_p", "pfet", True),
    ("clamp_n", "nfet", False),
    ("clamp_p", "pfet", True),
    ("loads", "resistors", False),
    ("replica", "nfet", True),
]

# pfet rows that share one n-well
WELLS = [("latch_out_p", "latch_load_p")]

# mirror pairs about the axis by the left device's box; an outward pair has its left device drawn mirrored
PAIRS = {
    "latch_out_n": [("xq8", "xq4", AXIS - 3.465, False), ("xq7", "xq3", AXIS - 5.645, False)],
    "latch_out_p": [("xq6", "xq2", AXIS - 3.465, False), ("xq5", "xq1", AXIS - 5.645, False)],
    "latch_buffer_p": [("xr3", "xr4", AXIS - 1.98, False), ("xb1", "xb3", AXIS - 4.16, False)],
    "latch_load_p": [("xl6", "xl7", AXIS - 1.98, False), ("xr1", "xr2", AXIS - 4.16, False)],
    "latch_n": [("xl4", "xl5", AXIS - 5.825, False), ("xb2", "xb4", AXIS - 3.645, False)],
    "sample_p": [("xs6", "xs6r", AXIS - 2.82, False), ("xi7", "xi9", 2.3, False)],
    "sample": [("xs5", "xs5r", AXIS - 2.82, False), ("xi8", "xi10", 2.3, False)],
    "autozero": [("xs1", "xdr1", 1.47, True)],
    "cascode": [("xm2", "xdr2", 1.37, True)],
    "clamp_p": [("xk1", "xdr3", 1.05, False)],
}

# other devices by the left edge of their box
SINGLES = {
    "latch_out_n": [("xo2", AXIS - 1.285)],
    "latch_out_p": [("xo1", AXIS - 1.285)],
    "latch_n": [("xl1", AXIS - 1.52)],
    "autozero": [("xs2", 3.9), ("xs4", 6.4), ("xs3", 8.58)],
    "preamp_input": [("xi2", 1.32), ("xm1", 5.22), ("xi6", 10.9)],
    "cascode": [("xi4", 6.2)],
    "phase_p": [("xi1", 2.6), ("xi3", 6.2), ("xi5", 9.4)],
    "clamp_n": [("xk4", 2.235), ("xk2", 10.4)],
    "clamp_p": [("xk3", AXIS - 2.765)],
    "replica": [("xa6", 4.4), ("xa7", 7.2)],
}

# single devices drawn mirrored, their gate contact on the right
MIRRORED = {"xi2"}

# rows whose devices share one top edge, so that short devices keep their gates and drains at the channel
TOP_ALIGNED = {"autozero"}

# terminals whose riser leaves the row on the side away from its own
THROUGH = {
    ("xl1", "drain"), ("xq2", "source"), ("xq6", "source"), ("xa6", "source"), ("xs4", "source"), ("xs3", "drain"),
    ("xm1", "drain"),
}

# fixed track order in the channel above a row, nets that share a track in one entry; the latch nodes each
# have one clock track beside them, and the latch inputs have shield tracks between them
CHANNEL_ORDER = {
    "latch_load_p": ["LCLK", "x1", "x2", "LCLK", "s r"],
    "latch_n": ["p2", "p1", "tail"],
    "latch_pair": ["VSS", "VX", "VSS", "VR", "VSS"],
    "sample_p": ["VCML", "VSS", "VX", "VSS", "VR", "VSS", "PHI2B", "PHI2"],
    "autozero": ["XT", "PHI1B", "PHI1", "PHI1D", "PO", "PODUMMY", "PHI1E"],
}

# net pairs drawn alike: tracks of one length in each channel and trunks mirrored about the axis
MATCHED = [("VX", "VR"), ("PO", "PODUMMY"), ("p1", "p2"), ("x1", "x2"), ("s", "r")]

# no trunk of another net passes within this distance of these nets' risers, save the nets named
CLEAR = {"XT": (1.5, {"PHI1B"})}

# trunk x of nets that must sit on a given lane
TRUNK_AT = {"PO": AXIS - 4.9, "PODUMMY": AXIS + 4.9, "VCML": 1.3, "PHI1B": 5.9, "LCLK": AXIS, "VX": 3.8}

# phi1b line beside the preamp input's xt riser (net, device, offset and length, um); with xs4 it takes back
# xs2's channel charge, and its length sets the phi1 pedestal on the extracted core
TRIM = ("PHI1B", "xm1", -0.48, 3.0)

# nets whose trunk is doubled on the mirror lane, so that both sides of the column see it alike; the phi2
# clocks couple into vx and vr as the switches open
BOTH_SIDES = {"VCML", "PHI2", "PHI2B"}

PORTS = ["XT", "CMP", "VCM", "VBC", "PHI1", "PHI2", "LCLK", "VDDA", "VSS"]
PROBED = ["PO", "VX", "VR", "PODUMMY", "x1", "x2", "VCML"]
POWER = {"VSS": (0.17, 0.0), "VDDA": (0.71, 0.54)}

NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
LI, MCON, MET1, VIA1, MET2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
VIA2, MET3, VIA3, MET4, CAPM = (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
NSDM, PSDM, NPC, LVTN, RPM, POLYRES = (93, 44), (94, 20), (95, 20), (125, 44), (86, 20), (66, 13)
IMPLANTS = {NWELL, NSDM, PSDM, NPC, LVTN, RPM, POLYRES}

SD = 0.32
RAIL = (-1.33, -0.92)
SBUS = (-0.68, -0.36)
TRACK_PITCH = 0.62
STRAP = 0.34
LANE_STEP = 0.25

# latch input islands: end and inner diffusion lengths
END, INNER, ISLAND_GAP = 0.45, 0.6, 0.6

target = gdstk.Cell("comparator_core")
stubs = []
gates = []


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    target.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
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


def via3(x, y):
    square(VIA3, x, y, 0.2)
    square(MET3, x, y, 0.4)
    square(MET4, x, y, 0.4)


def contact_column(x, y0, y1):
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


def width_of(name):
    _, _, l, nf = SIZES[name]
    return 1.05 + nf * (l + SD) + SD / 2


def pin(net, x, y, side, skip=0, via=True):
    return {"net": net, "x": x, "y": y, "side": side, "skip": skip, "via": via}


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
    if kind in ("lvt", "plvt"):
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
        pins.append(("drain", pin(drain, drains[-1], sum(top_bus) / 2, 1)))
    if source == rail:
        box(MET1, sources[0] - 0.16, RAIL[1] - 0.03, sources[-1] + 0.16, SBUS[1])
    else:
        pins.append(("source", pin(source, sources[0], sum(SBUS) / 2, -1)))
    if gate == rail:
        box(MET1, gx - 0.16, RAIL[1] - 0.03, gx + 0.16, gy)
    else:
        pins.append(("gate", pin(gate, gx, gy, 1)))
    return finger, pins


def tap_rail(kind):
    box(TAP, 0.2, RAIL[0], WIDTH - 0.2, RAIL[1])
    y = sum(RAIL) / 2
    cuts(LICON, 0.2, WIDTH - 0.2, y, 0.17, 0.34, 0.12)
    box(LI, 0.24, y - 0.085, WIDTH - 0.24, y + 0.085)
    cuts(MCON, 0.24, WIDTH - 0.24, y, 0.17, 0.36, 0.0)
    box(MET1, 0, RAIL[0], WIDTH, RAIL[1])
    box(PSDM if kind == "nfet" else NSDM, 0.075, RAIL[0] - 0.125, WIDTH - 0.075, RAIL[1] + 0.125)
    net = "VSS" if kind == "nfet" else "VDDA"
    for x in (POWER[net][0], WIDTH - POWER[net][0]):
        via1(x, y)
    return net, y


def mos_row(row, kind):
    rail = "VSS" if kind == "nfet" else "VDDA"
    placed = [(name, x0, name in MIRRORED) for name, x0 in SINGLES.get(row, [])]
    for left, right, x0, outward in PAIRS.get(row, []):
        placed.append((left, x0, outward))
        placed.append((right, 2 * AXIS - x0 - width_of(right), not outward))
    pins = []
    fingers = []
    highest = max(SIZES[name][1] / SIZES[name][3] for name, _, _ in placed)
    for name, x0, mirrored in placed:
        first = len(target.polygons)
        finger, found = mos(name, x0, rail)
        fingers.append(finger)
        if mirrored:
            middle = x0 + width_of(name) / 2
            for polygon in target.polygons[first:]:
                polygon.mirror((middle, 0), (middle, 1))
            for _, item in found:
                item["x"] = 2 * middle - item["x"]

        # short devices of a top-aligned row keep their gates and drains at the channel
        if row in TOP_ALIGNED and finger < highest:
            if rail in NETS[name][1:]:
                sys.exit(f"{name} is tied to its rail and can't move up in {row}")
            for polygon in target.polygons[first:]:
                polygon.translate(0, highest - finger)
            for _, item in found:
                item["y"] += highest - finger
        for terminal, item in found:
            if (name, terminal) in THROUGH:
                item["through"] = True
            item["device"] = name
            pins.append(item)
    top = max(fingers)
    box(NSDM if kind == "nfet" else PSDM, LEFT - 0.1, -0.125, WIDTH - LEFT + 0.1, top + 0.125)
    if kind == "pfet":
        box(NWELL, 0, RAIL[0] - 0.2, WIDTH, top + 0.3)
    net, y = tap_rail(kind)
    return pins, (net, y)


def islands():
    """latch input pair with its end dummies, two islands mirrored about the axis"""
    _, w, l, nf = SIZES["xl2"]
    finger = w / nf
    if SIZES["xl3"] != SIZES["xl2"] or nf != 2:
        sys.exit("xl2 and xl3 share the islands and must be of one size, two fingers each")
    if any(SIZES[name][1:] != (finger, l, 1) for name in ("xd1", "xd2", "xd3", "xd4")):
        sys.exit("the end dummies must match one finger of the input pair")
    regions = ["p1", "p1", "tail", "p2", "p2"]
    fingers = ["xd1", "xl2", "xl3", "xd3"]
    pins = []
    span = 2 * END + 3 * INNER + 4 * l
    for side in (-1, 1):
        if side < 0:
            start = AXIS - ISLAND_GAP / 2 - span
            nets, names = regions, fingers
        else:
            start = AXIS + ISLAND_GAP / 2
            nets, names = regions[::-1], ["xd4", "xl3", "xl2", "xd2"]
        box(DIFF, start, 0, start + span, finger)
        widths = [END, INNER, INNER, INNER, END]
        x = start
        for index, net in enumerate(nets):
            centre = x + widths[index] / 2
            low, high = contact_column(centre, 0, finger)
            box(MET1, centre - 0.13, SBUS[0], centre + 0.13, high)
            square(MET1, centre, sum(SBUS) / 2, 0.32)
            pins.append(pin(net, centre, sum(SBUS) / 2, -1))
            x += widths[index]
            if index < 4:
                name = names[index]
                gate_net = NETS[name][1]
                gy = finger + 0.365
                box(POLY, x, -0.13, x + l, gy + 0.165)
                gate_contact(x + l / 2, gy, width=l)
                pins.append(pin(gate_net, x + l / 2, gy, 1))
                gates.append((name, x, x + l))
                x += l
    left = AXIS - ISLAND_GAP / 2 - span
    box(LVTN, left + END - 0.18, -0.18, AXIS + ISLAND_GAP / 2 + span - END + 0.18, finger + 0.18)
    box(NSDM, left - 0.125, -0.125, WIDTH - left + 0.125, finger + 0.125)
    net, y = tap_rail("nfet")
    return pins, (net, y)


def capacitors():
    """c2 and its dummy side by side, the load capacitors above them on one vss plate, a vss shield on the axis"""
    pins = []
    load = SIZES["xcl"][1]
    y0 = max(SIZES["xc2"][2], SIZES["xc2r"][2]) + 1.6
    for side in (-1, 1):
        def x(offset):
            return AXIS + side * offset

        def span(a, b):
            return min(x(a), x(b)), max(x(a), x(b))

        names = ("xc2", "xcl") if side < 0 else ("xc2r", "xcr")

        # c2, its top plate taken down beside the axis
        w, l = SIZES[names[0]][1:3]
        box(CAPM, x(0.8), 0, x(0.8 + w), l)
        low, high = span(0.8, 0.8 + w)
        rows = int((l - 1.1) / 0.4 + 1e-6) + 1
        for row in range(rows):
            cuts(VIA3, low, high, (l - 0.2 - (rows - 1) * 0.4) / 2 + 0.1 + row * 0.4, 0.2, 0.4, 0.45)
        outer = w + 1.05
        box(MET3, x(0.6), -0.2, x(outer + 0.2), l + 0.2)
        box(MET4, x(1.1), 0.3, x(0.45 + w), l - 0.3)
        box(MET4, x(1.0), -2.0, x(1.6), 0.5)
        box(MET3, x(1.0), -3.0, x(1.6), -1.5)
        square(VIA3, x(1.3), -1.75, 0.2)
        square(VIA2, x(1.3), -2.65, 0.2)
        square(MET2, x(1.3), -2.65, 0.37)
        pins.append(pin(NETS[names[0]][0], x(1.3), -2.65, -1, skip=1, via=False))

        # load capacitor on the shared plate, its top plate down to c2's bottom plate and up out of the block
        box(CAPM, x(0.5), y0, x(0.5 + load), y0 + load)
        low, high = span(0.5, 0.5 + load)
        rows = int((load - 1.1) / 0.4 + 1e-6) + 1
        for row in range(rows):
            cuts(VIA3, low, high, y0 + (load - 0.2 - (rows - 1) * 0.4) / 2 + 0.1 + row * 0.4, 0.2, 0.4, 0.45)
        box(MET4, x(0.7), y0 + 0.2, x(0.3 + load), y0 + load - 0.2)
        box(MET4, x(0.5 + load - 0.4), y0 + load / 2 - 0.3, x(outer + 0.2), y0 + load / 2 + 0.3)
        box(MET4, x(outer - 0.2), 1.8, x(outer + 0.2), y0 + load + 2.2)
        via3(x(outer), 2.0)
        box(MET4, x(outer + 0.2), y0 + load + 1.4, x(4.7), y0 + load + 2.2)
        box(MET3, x(5.1), y0 + load + 1.4, x(4.7), y0 + load + 2.2)
        square(VIA3, x(4.9), y0 + load + 2.0, 0.2)
        square(VIA2, x(4.9), y0 + load + 1.6, 0.2)
        square(MET2, x(4.9), y0 + load + 1.6, 0.37)
        pins.append(pin(NETS[names[1]][0], x(4.9), y0 + load + 1.6, 1, via=False))
    box(MET3, AXIS - 0.5 - load - 0.2, y0 - 0.2, AXIS + 0.5 + load + 0.2, y0 + load + 0.2)

    # shield on met4 between the two top plates, tied to the load capacitors' plate
    box(MET4, AXIS - 0.2, -2.0, AXIS + 0.2, y0 + load / 2 + 0.2)
    via3(AXIS, y0 + load / 2)
    box(MET3, AXIS - 0.3, -3.0, AXIS + 0.3, -1.5)
    square(VIA3, AXIS, -1.75, 0.2)
    square(VIA2, AXIS, -2.65, 0.2)
    square(MET2, AXIS, -2.65, 0.37)
    pins.append(pin("VSS", AXIS, -2.65, -1, skip=1, via=False))
    return pins, None


def resistor(name, x, y0):
    """straight high-resistance poly strip with contact heads at both ends"""
    _, w, l, _ = SIZES[name]
    head = 2.08
    y1 = y0 + l + 2 * head
    box(POLYRES, x - w / 2, y0 + head, x + w / 2, y0 + head + l)
    box(POLY, x - w / 2, y0, x + w / 2, y1)
    for start in (y0 + 0.08, y1 - 2.08):
        box(LICON, x - 0.095, start, x + 0.095, start + 2.0)
    for start in (y0, y1 - 2.16):
        box(LI, x - w / 2, start, x + w / 2, start + 2.16)
        cuts_vertical(MCON, x, start, start + 2.16, 0.17, 0.36, 0.02)
        box(MET1, x - 0.175, start + 0.03, x + 0.175, start + 2.13)
    return y1


def resistors():
    """the loads at the block's sides, the replica's five strips between them in series"""
    places = {"xrl": -4.9, "xa1": -2, "xa2": -1, "xa3": 0, "xa4": 1, "xa5": 2, "xrr": 4.9}
    pins = []
    top = 0
    heads = {}
    for name, offset in places.items():
        x = AXIS + offset
        y1 = resistor(name, x, 0)
        top = max(top, y1)
        heads[name] = (x, 1.0, y1 - 1.0)
    for name in ("xrl", "xrr"):
        x, low, high = heads[name]
        pins += [pin(NETS[name][0], x, 0.5, -1), pin(NETS[name][1], x, high + 0.5, 1)]
    pins.append(pin("VDDA", heads["xa1"][0], 0.5, -1))
    pins.append(pin("ap", heads["xa5"][0], heads["xa5"][2] + 0.5, 1))

    # replica chain joined head to head
    for first, second, end in (("xa1", "xa2", 1), ("xa3", "xa4", 1), ("xa2", "xa3", 0), ("xa4", "xa5", 0)):
        y = heads[first][2] if end else heads[first][1]
        box(MET1, heads[first][0] - 0.175, y - 0.175, heads[second][0] + 0.175, y + 0.175)
    pins.append(pin("VCML", heads["xa4"][0], 0.5, -1))
    left = AXIS + min(places.values())
    right = AXIS + max(places.values())
    box(PSDM, left - 0.285, -0.11, right + 0.285, top + 0.11)
    box(NPC, left - 0.27, -0.095, right + 0.27, top + 0.095)
    box(RPM, left - 0.375, -0.2, right + 0.375, top + 0.2)
    return pins, None


def draw_row(name, kind, flipped):
    global target
    target = gdstk.Cell(name)
    if kind in ("nfet", "pfet"):
        pins, rail = mos_row(name, kind)
    elif kind == "islands":
        pins, rail = islands()
    elif kind == "caps":
        pins, rail = capacitors()
    else:
        pins, rail = resistors()
    if flipped:
        for polygon in target.polygons:
            polygon.mirror((0, 0), (1, 0))
        for item in pins:
            item["y"] = -item["y"]
            item["side"] = -item["side"]
        if rail:
            rail = (rail[0], -rail[1])
    for item in pins:
        if item.pop("through", False):
            item["side"] = -item["side"]
    cell = target
    return cell, pins, rail


def lanes():
    count = int((WIDTH - 2 * 1.3) / LANE_STEP + 1e-6) + 1
    return [1.3 + index * LANE_STEP for index in range(count)]


def mirrored_net(net):
    for first, second in MATCHED:
        if net == first:
            return second
        if net == second:
            return first
    return None


def route(rows):
    """a track a net in each channel that its pins reach, joined across rows by met3 trunks"""
    count = len(rows)
    names = [row[0] for row in ROWS]
    caps_row = names.index("capacitors")
    reach = {}
    passing = {channel: [] for channel in range(count + 1)}
    for index, (_, pins, _) in enumerate(rows):
        for item in pins:
            channel = index + 1 + item["skip"] if item["side"] > 0 else index - item["skip"]
            item["from_above"] = item["side"] < 0
            reach.setdefault(channel, []).append(item)
            for other in range(min(channel, index + 1), max(channel, index + 1)):
                if other != channel:
                    passing[other].append(item["x"])

    # nets on more than one channel take a track of their own, free to reach their trunk
    spans = {}
    for channel, items in reach.items():
        for item in items:
            spans.setdefault(item["net"], set()).add(channel)

    # tracks, channel by channel
    layout = {}
    for channel in range(count + 1):
        items = reach.get(channel, [])
        extent = {}
        score = {}
        for item in items:
            net = item["net"]
            low, high = extent.get(net, (item["x"], item["x"]))
            extent[net] = (min(low, item["x"]), max(high, item["x"]))
            score[net] = score.get(net, 0) + (1 if item["from_above"] else -1)
        for first, second in MATCHED:
            if first in extent and second in extent:
                low = min(extent[first][0], 2 * AXIS - extent[second][1])
                high = max(extent[first][1], 2 * AXIS - extent[second][0])
                extent[first], extent[second] = (low, high), (2 * AXIS - high, 2 * AXIS - low)
        order = CHANNEL_ORDER.get(names[channel - 1]) if channel > 0 else None
        tracks = [entry.split() for entry in order] if order else []
        fixed = {net for track in tracks for net in track}
        rest = [net for net in extent if net not in fixed]
        for net in POWER:
            if net in rest:
                tracks.append([net])
                rest.remove(net)
        packed = []
        for net in sorted(rest, key=lambda net: extent[net][0]):
            if len(spans[net]) > 1:
                packed.append([net])
                continue
            for track in packed:
                if any(len(spans[other]) > 1 for other in track):
                    continue
                if all(extent[other][1] + 1.0 < extent[net][0] for other in track):
                    track.append(net)
                    break
            else:
                packed.append([net])
        tracks += packed
        if not order:
            tracks.sort(key=lambda track: sum(score.get(net, 0) for net in track) / len(track))
        for net in POWER:
            if net in extent:
                extent[net] = (0.0, WIDTH) if net == "VSS" else (POWER[net][1], WIDTH - POWER[net][1])
        layout[channel] = (tracks, extent)

    def level(channel, net):
        return next(index for index, track in enumerate(layout[channel][0]) if net in track)

    # trunks
    channels = {}
    for channel, items in reach.items():
        for item in items:
            if item["net"] not in POWER:
                channels.setdefault(item["net"], set()).add(channel)
    trunks = {}

    def free(net, x):
        low, high = min(channels[net]), max(channels[net])
        if low < caps_row + 1 <= high and abs(x - AXIS) < 5.1 + 0.5:
            return False
        for other, ox in trunks.items():
            olow, ohigh = min(channels[other]), max(channels[other])
            for lane in (ox, 2 * AXIS - ox) if other in BOTH_SIDES else (ox,):
                if abs(lane - x) < 0.7 - 1e-6 and not (high < olow or ohigh < low):
                    return False
        for quiet, (distance, allowed) in CLEAR.items():
            if quiet == net or net in allowed:
                continue
            for channel in channels.get(quiet, []):
                xs = [item["x"] for item in reach[channel] if item["net"] == quiet]
                if low <= channel <= high and min(xs) - distance < x < max(xs) + distance:
                    return False
        for channel in channels[net]:
            tracks, extent = layout[channel]
            mine = level(channel, net)
            if any(abs(px - x) < 0.46 for px in passing[channel]):
                return False
            for item in reach[channel]:
                if item["net"] == net and 1e-6 < abs(item["x"] - x) < 0.47:
                    return False
                if item["net"] == net or abs(item["x"] - x) >= 0.46:
                    continue
                theirs = min(index for index, track in enumerate(tracks) if item["net"] in track)
                if (item["from_above"] and theirs <= mine) or (not item["from_above"] and theirs >= mine):
                    return False
            low_x, high_x = min(extent[net][0], x), max(extent[net][1], x)
            for other in tracks[mine]:
                if other != net and not (extent[other][1] + 1.0 < low_x or high_x + 1.0 < extent[other][0]):
                    return False
        return True

    spread = sorted((net for net in channels if len(channels[net]) > 1),
                    key=lambda net: (net not in TRUNK_AT, -(max(channels[net]) - min(channels[net]))))
    for net in spread:
        if net in trunks:
            continue
        xs = [item["x"] for channel in channels[net] for item in reach[channel] if item["net"] == net]
        mean = sum(xs) / len(xs)
        twin = mirrored_net(net)
        twin = twin if twin in channels and len(channels[twin]) > 1 else None
        if net in TRUNK_AT:
            candidates = [TRUNK_AT[net]]
        else:
            candidates = sorted(set(xs) | set(lanes()), key=lambda x: (x not in xs, abs(x - mean)))
        for x in candidates:
            if net not in TRUNK_AT and not free(net, x):
                continue
            if net in BOTH_SIDES and net not in TRUNK_AT and (abs(AXIS - x) < 0.7 or not free(net, 2 * AXIS - x)):
                continue
            if twin:
                if not free(twin, 2 * AXIS - x) or abs(AXIS - x) < 0.35:
                    continue
                trunks[twin] = 2 * AXIS - x
            trunks[net] = x
            break
        else:
            sys.exit(f"no lane for the trunk of {net} in channels {sorted(channels[net])}")
    for net, x in trunks.items():
        for channel in channels[net]:
            extent = layout[channel][1]
            far = 2 * AXIS - x if net in BOTH_SIDES else x
            extent[net] = (min(extent[net][0], x, far), max(extent[net][1], x, far))
    return reach, trunks, layout


def bounds(cell, layers):
    ys = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) in layers]
    return min(b[0][1] for b in ys), max(b[1][1] for b in ys)


def draw():
    rows = [draw_row(*row) for row in ROWS]
    reach, trunks, layout = route(rows)

    # rows and channels, bottom up; tracks keep 0.3 um from the rows' conductors, and rows keep their
    # implants and wells 0.45 um apart
    conductors = {MET1, MET2, MET3, MET4, LI, POLY, DIFF, TAP, CAPM}
    everything = conductors | IMPLANTS
    offsets = []
    track_y = {}
    conductor_top = all_top = None
    for channel in range(len(rows) + 1):
        tracks, _ = layout[channel]
        base = conductor_top + 0.3 if conductor_top is not None else 0.0
        for index, track in enumerate(tracks):
            for net in track:
                track_y.setdefault((channel, net), []).append(base + 0.16 + index * TRACK_PITCH)
        floor = base + len(tracks) * TRACK_PITCH + (0.3 if tracks else 0.0)
        if channel == len(rows):
            break
        cell = rows[channel][0]
        conductor_bottom, conductor_high = bounds(cell, conductors)
        all_bottom, all_high = bounds(cell, everything)
        offset = floor - conductor_bottom
        if all_top is not None:
            offset = max(offset, all_top + 0.45 - all_bottom)
        offsets.append(offset)
        conductor_top, all_top = offset + conductor_high, offset + all_high

    core = gdstk.Cell("comparator_core")
    global target
    target = core
    for (cell, pins, rail), offset in zip(rows, offsets):
        for polygon in cell.polygons:
            copy = polygon.copy()
            copy.translate(0, offset)
            core.add(copy)
        for item in pins:
            item["y"] += offset

    # wells shared by neighbouring pfet rows
    names = [row[0] for row in ROWS]
    for first, last in WELLS:
        low = bounds(rows[names.index(first)][0], {NWELL})[0] + offsets[names.index(first)]
        high = bounds(rows[names.index(last)][0], {NWELL})[1] + offsets[names.index(last)]
        box(NWELL, 0, low, WIDTH, high)

    # tracks
    for channel, (tracks, extent) in layout.items():
        for track in tracks:
            for net in track:
                for ty in track_y[(channel, net)]:
                    low, high = extent[net]
                    pad = 0 if net in POWER else 0.16
                    box(MET1, low - pad, ty - 0.16, high + pad, ty + 0.16)
                    if net in POWER:
                        for x in (POWER[net][0], WIDTH - POWER[net][0]):
                            via1(x, ty)

    # risers
    for channel, items in reach.items():
        for item in items:
            net = item["net"]
            ty = min(track_y[(channel, net)], key=lambda y: abs(y - item["y"]))
            if item["via"]:
                via1(item["x"], item["y"])
            via1(item["x"], ty)
            box(MET2, item["x"] - 0.1, item["y"], item["x"] + 0.1, ty)
            stubs.append((net, item["x"], item["y"], ty, 0.16 if item["via"] else 0.185))

    # phase trim
    net, device, offset, length = TRIM
    for channel, items in reach.items():
        for item in items:
            if item.get("device") == device and item["net"] == "XT":
                x = item["x"] + offset
                low = min(track_y[(channel, net)], key=lambda y: abs(y - item["y"]))
                high = low + length if item["y"] > low else low - length
                if abs(high - low) > abs(item["y"] - low) - 0.3:
                    sys.exit("the phase trim is longer than the xt riser beside it")
                via1(x, low)
                box(MET2, x - 0.1, low, x + 0.1, high)
                stubs.append((net, x, high, low, 0.1))

    # trunks; one that passes the capacitors does so on met2, clear of their plates
    caps = names.index("capacitors")
    caps_top = offsets[caps] + bounds(rows[caps][0], {MET2, MET3, MET4})[1]
    lines = [(net, x) for net, x in trunks.items()] + [(net, 2 * AXIS - x) for net, x in trunks.items()
                                                         if net in BOTH_SIDES]
    for net, x in lines:
        ys = [y for (channel, other), found in track_y.items() if other == net for y in found]
        crossing = min(ys) < caps_top < max(ys)
        low = caps_top + 0.5 if crossing else min(ys)
        for y in ys:
            via1(x, y)
            box(MET2, x - 0.16, y - 0.185, x + 0.16, y + 0.185)
            stubs.append((net, x, y, y, 0.16))
            if y > low - 1e-6:
                square(VIA2, x, y, 0.2)
                square(MET3, x, y, 0.4)
        if crossing:
            box(MET2, x - 0.1, min(ys), x + 0.1, low)
            square(VIA2, x, low, 0.2)
            square(MET2, x, low, 0.37)
            square(MET3, x, low, 0.4)
            stubs.append((net, x, min(ys), low, 0.185))

        # a capacitor pin on the trunk's own lane joins it on met3
        for item in rows[caps][1]:
            if item["net"] == net and abs(item["x"] - x) < 1e-6:
                low = min(low, item["y"])
        box(MET3, x - 0.2, low, x + 0.2, max(ys))

    # power straps
    rails = [(rail[0], rail[1] + offset) for (_, _, rail), offset in zip(rows, offsets) if rail]
    low, high = min(y for _, y in rails) - 0.3, max(y for _, y in rails) + 0.3
    for net, (_, inner) in POWER.items():
        for x in (inner, WIDTH - inner - STRAP):
            box(MET2, x, low, x + STRAP, high)

    # labels
    for net in PORTS + PROBED:
        if net in POWER:
            y = next(y for other, y in rails if other == net)
            core.add(gdstk.Label(net, (snap(AXIS), snap(y)), layer=68, texttype=5))
            continue
        found = sorted((channel, y) for (channel, other), ys in track_y.items() if other == net for y in ys)
        if not found:
            sys.exit(f"net {net} has no track")
        channel, y = found[0]
        core.add(gdstk.Label(net, (snap(layout[channel][1][net][0]), snap(y)), layer=68, texttype=5))
    check_stubs()
    return core, rows


def between(low, high, other_low, other_high):
    """the span that joins two intervals, or their overlap where they overlap"""
    if high < other_low or other_high < low:
        return min(high, other_high), max(low, other_low)
    return max(low, other_low), min(high, other_high)


def check_stubs():
    """met2 risers of different nets keep 0.14 um apart, and vias of one net on its track 0.17 um; risers of one
    net closer than that are joined"""
    def shapes(x, y_pin, y_track, pad):
        return [(x - 0.1, min(y_pin, y_track), x + 0.1, max(y_pin, y_track)),
                (x - pad, y_pin - pad, x + pad, y_pin + pad), (x - 0.16, y_track - 0.16, x + 0.16, y_track + 0.16)]

    for index, (net, *one) in enumerate(stubs):
        if one[0] - one[3] < STRAP + 0.54 + 0.14 or one[0] + one[3] > WIDTH - STRAP - 0.54 - 0.14:
            sys.exit(f"riser of {net} at x = {one[0]:.2f} meets a power strap")
        for other, *two in stubs[index + 1:]:
            for a in shapes(*one):
                for b in shapes(*two):
                    gap = max(b[0] - a[2], a[0] - b[2], b[1] - a[3], a[1] - b[3])
                    if net == other and 1e-6 < gap < 0.14 - 1e-6:
                        (x0, x1), (y0, y1) = between(a[0], a[2], b[0], b[2]), between(a[1], a[3], b[1], b[3])
                        box(MET2, x0, y0, x1, y1)
                    elif gap < 0.14 - 1e-6 and net != other:
                        sys.exit(f"met2 risers of {net} and {other} too close at x = {one[0]:.2f}, {two[0]:.2f}, "
                                 f"y = {one[1]:.2f}, {two[1]:.2f}")

            # risers of one net that meet on their track keep their vias apart
            if net == other and abs(one[2] - two[2]) < 1e-6 and 1e-6 < abs(one[0] - two[0]) < 0.32:
                sys.exit(f"vias of {net} too close on its track at x = {one[0]:.2f}, {two[0]:.2f}")


def check_pair(rows):
    """diffusion lengths of every input finger from the drawn islands, and the p1 and p2 junctions"""
    names = [row[0] for row in ROWS]
    cell = rows[names.index("latch_pair")][0]
    diffusions = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == DIFF]
    l = SIZES["xl2"][2]
    terms = {}
    junction = {"p1": [0.0, 0.0], "p2": [0.0, 0.0]}
    print("island  finger  gate  SA um  SB um  1/(SA+L/2)+1/(SB+L/2)")
    for name, left, right in gates:
        (x0, y0), (x1, y1) = next(b for b in diffusions if b[0][0] <= left and right <= b[1][0])
        sa, sb = left - x0, x1 - right
        if name in ("xl2", "xl3"):
            term = 1 / (sa + l / 2) + 1 / (sb + l / 2)
            terms.setdefault(name, []).append(term)
            side = "left" if right < AXIS else "right"
            print(f"{side:6}  {name:6}  {NETS[name][1]:4}  {sa:5.3f}  {sb:5.3f}  {term:.4f}")
    for item in rows[names.index("latch_pair")][1]:
        if item["net"] in junction:
            edges = sorted([b[0][0] for b in diffusions] + [b[1][0] for b in diffusions] +
                           [x for _, left, right in gates for x in (left, right)])
            below = max(x for x in edges if x < item["x"])
            above = min(x for x in edges if x > item["x"])
            height = diffusions[0][1][1] - diffusions[0][0][1]
            outer = any(abs(b[0][0] - below) < 1e-6 or abs(b[1][0] - above) < 1e-6 for b in diffusions)
            junction[item["net"]][0] += (above - below) * height
            junction[item["net"]][1] += 2 * (above - below) + (height if outer else 0)
    for net, (area, perimeter) in junction.items():
        print(f"{net} diffusion {area:.3f} um2, perimeter {perimeter:.3f} um")
    values = [term for found in terms.values() for term in found]
    if max(values) - min(values) > 1e-9:
        sys.exit("input fingers see unequal diffusion lengths")
    if any(abs(a - b) > 1e-6 for a, b in zip(junction["p1"], junction["p2"])):
        sys.exit("p1 and p2 diffusions differ")


if __name__ == "__main__":
    core, rows = draw()
    check_pair(rows)
    (x0, y0), (x1, y1) = core.bounding_box()
    print(f"comparator_core {x1 - x0:.2f} um wide, {y1 - y0:.2f} um high")
    if x1 - x0 > 20:
        sys.exit("wider than the 20 um column pitch")
    library = gdstk.Library("comparator_core", unit=1e-6, precision=5e-9)
    library.add(core)
    library.write_gds(sys.argv[1] if len(sys.argv) > 1 else "build/gds/comparator_core.gds")
