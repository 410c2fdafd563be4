# ------------------------------------------------------------------------------
# core.py  drawn integrator core from the kit's PCells
# ------------------------------------------------------------------------------

import os

import pya

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

ACTIV    = (1, 0)
POLY     = (5, 0)
CONT     = (6, 0)
METAL1   = (8, 0)
METAL2   = (10, 0)
PSD      = (14, 0)
VIA1     = (19, 0)
VIA2     = (29, 0)
METAL3   = (30, 0)
NWELL    = (31, 0)
VIA3     = (49, 0)
METAL4   = (50, 0)
VIA4     = (66, 0)
METAL5   = (67, 0)
TOPVIA1  = (125, 0)
TOPMET1  = (126, 0)
EXTBLOCK = (111, 0)

LABEL    = 25
PIN      = 2

# ------------------------------------------------------------------------------
# Pitches and clearances (um)
# ------------------------------------------------------------------------------

WIRE       = 0.30    # Metal3 tracks and Metal4 lines
STUB       = 0.24    # Metal2 stubs between Metal1 strips 0.51 apart
CUT        = 0.19    # Via1 to Via4
TRACK      = 0.56
LINE       = 0.80
DEVICE_GAP = 0.60
GROUP_GAP  = 2.50    # NWells on different nets
TAP_LEFT   = 1.20
TAP_UP     = 0.90    # tap above the tallest finger, clear of pSD
ROW_GAP    = 1.00

UNIT       = 12.86   # 0.25 pF cap_cmim
CCEN_UNIT  = 44.67   # 3.56 pF cap_cmim
CCEN_LONG  = 53.05
CCEN_SPLIT = 3       # strips of one Ccen unit, each narrower than Slt.c
CC_UNIT    = 16.00
PLATE      = 0.60    # Metal5 plate beyond MIM
ARRAY_GAP  = 0.60    # between array rows
STUB_FIRST = 2.00    # first line from a plate edge that sends stubs
STUB_FAR   = 0.60    # line to a plate edge that sends none

output = globals().get("output") or os.environ.get("CORE_GDS", "build/layout/core.gds")

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("core")


def layer(spec, purpose=None):
    return layout.layer(spec[0], spec[1] if purpose is None else purpose)


def rect(cell, spec, x1, y1, x2, y2):
    cell.shapes(layer(spec)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, spec, x, y, half):
    rect(cell, spec, x - half, y - half, x + half, y + half)


def label(spec, name, x, y):
    top.shapes(layer(spec, LABEL)).insert(pya.DText(name, x, y))
    square(top, (spec[0], PIN), x, y, 0.1)


# ------------------------------------------------------------------------------
# Devices, bottom row first
# ------------------------------------------------------------------------------

# (name, kind, w, l, fingers, drain, gate, source, bulk)
def mos(name, kind, w, l, fingers, drain, gate, source, bulk):
    return dict(name=name, kind=kind, w=w, l=l, ng=fingers, d=drain, g=gate, s=source, b=bulk)


def pair_row():
    dummy = mos("dpair", "pmos", 3, 0.6, 1, "TAIL", "TAIL", "TAIL", "TAIL")
    a = [mos("xm1_%d" % k, "pmos", 12, 0.6, 4, "D1", "SUM", "TAIL", "TAIL") for k in (1, 2)]
    b = [mos("xm2_%d" % k, "pmos", 12, 0.6, 4, "X", "VREF", "TAIL", "TAIL") for k in (1, 2)]
    return [dummy, a[0], b[0], b[1], a[1], dummy]


def mirror_units():
    dummy = mos("dmir", "nmos", 1.75, 1, 1, "VSS", "VSS", "VSS", "VSS")
    a = [mos("xm3_%d" % k, "nmos", 1.75, 1, 1, "D1", "D1", "VSS", "VSS") for k in (1, 2)]
    b = [mos("xm4_%d" % k, "nmos", 1.75, 1, 1, "X", "D1", "VSS", "VSS") for k in (1, 2)]
    return [dummy, a[0], b[0], b[1], a[1], dummy]


inverters_n = [mos("xi%dn" % k, "nmos", 0.5, 2, 1, out, inp, "VSS", "VSS") for k, (inp, out) in enumerate(
    [("TEST", "T1"), ("T1", "T2"), ("T2", "T3"), ("T3", "T4"), ("T4", "T5"), ("T5", "T6"), ("T6", "T7"),
     ("T7", "T8")], 1)]
inverters_p = [mos("xi%dp" % k, "pmos", 1, 2, 1, out, inp, "VDD", "VDD") for k, (inp, out) in enumerate(
    [("TEST", "T1"), ("T1", "T2"), ("T2", "T3"), ("T3", "T4"), ("T4", "T5"), ("T5", "T6"), ("T6", "T7"),
     ("T7", "T8")], 1)]

# local delays: (input, output, n width, p width, length)
DELAYS = [("BTE", "BTED", 0.5, 1, 0.13), ("BTEB", "BTEBD", 0.5, 1, 0.13),
          ("BTL", "BTLD", 0.5, 1, 0.13), ("BTLB", "BTLBD", 0.5, 1, 0.13),
          ("XBB", "XBBN", 1, 2, 0.5), ("XBBN", "XBBD", 4, 8, 0.13),
          ("XBBB", "XBBBN", 1, 2, 0.5), ("XBBBN", "XBBBD", 4, 8, 0.13),
          ("XER", "XERN", 0.5, 1, 0.13), ("XERN", "XERD", 0.5, 1, 0.13),
          ("XLR", "XLRN", 0.5, 1, 0.13), ("XLRN", "XLRD", 0.5, 1, 0.13),
          ("CTI", "CTIN", 0.5, 1, 0.13), ("CTIN", "CTID", 1, 2, 0.13),
          ("CTIB", "CTIBN", 0.5, 1, 0.13), ("CTIBN", "CTIBD", 1, 2, 0.13)]
DELAY_NAMES = ["xbed", "xbebd", "xbld", "xblbd", "xxbi", "xxbd", "xxbbi", "xxbbd",
               "xeri", "xerd", "xlri", "xlrd", "xctin", "xctid", "xctbn", "xctbd"]
delays_n = [mos(name + "n", "nmos", wn, l, 1, out, inp, "VSS", "VSS")
            for name, (inp, out, wn, wp, l) in zip(DELAY_NAMES, DELAYS)]
delays_p = [mos(name + "p", "pmos", wp, l, 2 if wp > 4 else 1, out, inp, "VDD", "VDD")
            for name, (inp, out, wn, wp, l) in zip(DELAY_NAMES, DELAYS)]

ROWS = [
    dict(name="test_n", flip=False, items=inverters_n + delays_n + [
        mos("xefbn",  "nmos", 0.5,  0.13, 1, "XEFB", "XEF",  "VSS",  "VSS"),
        mos("xlfbn",  "nmos", 0.5,  0.13, 1, "XLFB", "XLF",  "VSS",  "VSS"),
        mos("xjan",   "nmos", 1,    0.13, 1, "JOINB", "TEST", "JN",   "VSS"),
        mos("xjbn",   "nmos", 1,    0.13, 1, "JN",   "T8",   "VSS",  "VSS"),
        mos("xjin",   "nmos", 0.5,  0.13, 1, "JOIN", "JOINB", "VSS", "VSS"),
        mos("xean",   "nmos", 0.5,  0.13, 1, "EN",   "TEST", "VSS",  "VSS"),
        mos("xebn",   "nmos", 0.5,  0.13, 1, "EN",   "T4",   "VSS",  "VSS"),
        mos("xein",   "nmos", 0.5,  0.13, 1, "ENB",  "EN",   "VSS",  "VSS"),
        mos("xfan",   "nmos", 0.5,  0.13, 1, "FORCEB", "TEST", "VSS", "VSS"),
        mos("xfbn",   "nmos", 0.5,  0.13, 1, "FORCEB", "T8", "VSS",  "VSS"),
        mos("xfin",   "nmos", 0.5,  0.13, 1, "FORCE", "FORCEB", "VSS", "VSS"),
        mos("xfon",   "nmos", 8,    0.13, 2, "OUT",  "FORCE", "VFORCE", "VSS"),
        mos("xfcn",   "nmos", 4,    0.13, 1, "VCEN", "JOIN", "OUT",  "VSS"),
    ]),
    dict(name="test_p", flip=False, items=inverters_p + delays_p + [
        mos("xefbp",  "pmos", 1,    0.13, 1, "XEFB", "XEF",  "VDD",  "VDD"),
        mos("xlfbp",  "pmos", 1,    0.13, 1, "XLFB", "XLF",  "VDD",  "VDD"),
        mos("xjap",   "pmos", 1,    0.13, 1, "JOINB", "TEST", "VDD", "VDD"),
        mos("xjbp",   "pmos", 1,    0.13, 1, "JOINB", "T8",  "VDD",  "VDD"),
        mos("xjip",   "pmos", 1,    0.13, 1, "JOIN", "JOINB", "VDD", "VDD"),
        mos("xeap",   "pmos", 2,    0.13, 1, "EP",   "TEST", "VDD",  "VDD"),
        mos("xebp",   "pmos", 2,    0.13, 1, "EN",   "T4",   "EP",   "VDD"),
        mos("xeip",   "pmos", 1,    0.13, 1, "ENB",  "EN",   "VDD",  "VDD"),
        mos("xfap",   "pmos", 2,    0.13, 1, "FP",   "TEST", "VDD",  "VDD"),
        mos("xfbp",   "pmos", 2,    0.13, 1, "FORCEB", "T8", "FP",   "VDD"),
        mos("xfip",   "pmos", 1,    0.13, 1, "FORCE", "FORCEB", "VDD", "VDD"),
        mos("xfop",   "pmos", 16,   0.13, 4, "OUT",  "FORCEB", "VFORCE", "VDD"),
        mos("xfcp",   "pmos", 8,    0.13, 2, "VCEN", "JOINB", "OUT", "VCEN"),
        mos("xcsp",   "pmos", 6,    0.13, 2, "CTA",  "CTSB", "VCEN", "VCEN"),
        mos("xcspd",  "pmos", 3,    0.13, 1, "VCEN", "CTS",  "VCEN", "VCEN"),
    ]),
    dict(name="sampler_n", flip=False, items=[
        mos("xsae",   "nmos", 4,    0.13, 1, "TE",   "SAE",  "VREFS", "VSS"),
        mos("xbten",  "nmos", 16,   0.13, 4, "BE",   "BTE",  "RXIN", "VSS"),
        mos("xbtend", "nmos", 8,    0.13, 2, "BE",   "BTED", "BE",   "VSS"),
        mos("xxbend", "nmos", 16,   0.13, 4, "BE",   "XBBBD", "BE",   "VSS"),
        mos("xxbbn",  "nmos", 32,   0.13, 8, "BE",   "XBBD", "BL",   "VSS"),
        mos("xxblnd", "nmos", 16,   0.13, 4, "BL",   "XBBBD", "BL",   "VSS"),
        mos("xbtlnd", "nmos", 8,    0.13, 2, "BL",   "BTLD", "BL",   "VSS"),
        mos("xbtln",  "nmos", 16,   0.13, 4, "BL",   "BTL",  "RXIN", "VSS"),
        mos("xsal",   "nmos", 4,    0.13, 1, "TL",   "SAL",  "VREFS", "VSS"),
        mos("xser",   "nmos", 6,    0.13, 2, "TE",   "XERD", "VREF", "VSS"),
        mos("xslr",   "nmos", 6,    0.13, 2, "TL",   "XLRD", "VREF", "VSS"),
        mos("xctin",  "nmos", 8,    0.13, 2, "CTA",  "CTID", "FB",   "VSS"),
        mos("xctind", "nmos", 4,    0.13, 1, "CTA",  "CTIBD", "CTA", "VSS"),
        mos("xcsn",   "nmos", 3,    0.13, 1, "CTA",  "CTS",  "VCEN", "VSS"),
        mos("xcsb",   "nmos", 1.5,    0.13, 1, "CTB",  "CTS",  "VREF", "VSS"),
        mos("xcsnd",  "nmos", 1.5,    0.13, 1, "VCEN", "CTSB", "VCEN", "VSS"),
        mos("xcsbd",  "nmos", 0.75, 0.13, 1, "CTB",  "CTSB", "CTB",  "VSS"),
    ]),
    dict(name="sampler_p", flip=False, items=[
        mos("xbtep",  "pmos", 32,   0.13, 8, "BE",   "BTEB", "RXIN", "VDD"),
        mos("xbtepd", "pmos", 16,   0.13, 4, "BE",   "BTEBD", "BE",  "VDD"),
        mos("xxbepd", "pmos", 32,   0.13, 8, "BE",   "XBBD", "BE",   "VDD"),
        mos("xxbbp",  "pmos", 64,   0.13, 16, "BE",  "XBBBD", "BL",   "VDD"),
        mos("xxblpd", "pmos", 32,   0.13, 8, "BL",   "XBBD", "BL",   "VDD"),
        mos("xbtlpd", "pmos", 16,   0.13, 4, "BL",   "BTLBD", "BL",  "VDD"),
        mos("xbtlp",  "pmos", 32,   0.13, 8, "BL",   "BTLB", "RXIN", "VDD"),
        mos("xctip",  "pmos", 16,   0.13, 4, "CTA",  "CTIBD", "FB",  "FB"),
        mos("xctipd", "pmos", 8,    0.13, 2, "CTA",  "CTID", "CTA",  "FB"),
    ]),
    dict(name="amplifier_p", flip=False, centre="SUM", items=[
        mos("xmb",    "pmos", 4,    1,    1, "IB_OTA", "IB_OTA", "VDD", "VDD"),
        mos("xm8",    "pmos", 4,    1,    1, "VCAS", "IB_OTA", "VDD", "VDD"),
        mos("xmt",    "pmos", 24,   1,    6, "TAIL", "IB_OTA", "VDD", "VDD"),
        mos("xm7",    "pmos", 72,   1,   18, "OUT",  "IB_OTA", "SP",  "VDD"),
        mos("xmenb",  "pmos", 20,   0.13, 5, "SP",   "ENB",  "VDD",  "VDD"),
    ]),
    dict(name="resistor", flip=True, centre="SUM", items=[dict(name="xrz", kind="rsil", a="X", z="Z",
                                                                segments=20, room=32)]),
    dict(name="amplifier_n", flip=False, centre="SUM", items=[
        mos("xm9",    "nmos", 1,    2,    1, "VCAS", "VCAS", "VSS",  "VSS"),
        mos("xmen",   "nmos", 10,   0.13, 4, "SN",   "EN",   "VSS",  "VSS"),
        mos("xm6",    "nmos", 21,   0.4,  7, "C6",   "X",    "SN",   "VSS"),
        mos("xm6c",   "nmos", 32,   0.3,  4, "OUT",  "VCAS", "C6",   "VSS"),
    ] + mirror_units()),
    dict(name="pair", flip=True, centre="SUM", items=pair_row()),
    dict(name="summing", flip=False, centre="SUM", items=[
        mos("xsef",   "nmos", 6,    0.13, 2, "SUM",  "XEF",  "TE",   "VSS"),
        mos("xsefd",  "nmos", 3,    0.13, 1, "SUM",  "XEFB", "SUM",  "VSS"),
        mos("xctb",   "nmos", 4,    0.13, 2, "SUM",  "CTI",  "CTB",  "VSS"),
        mos("xctbd",  "nmos", 0.7,  0.13, 1, "SUM",  "CTIN", "SUM",  "VSS"),
        mos("xhold",  "nmos", 0.5,  0.13, 1, "SUM",  "JOIN", "VREF", "VSS"),
        mos("xslfd",  "nmos", 3,    0.13, 1, "SUM",  "XLFB", "SUM",  "VSS"),
        mos("xslf",   "nmos", 6,    0.13, 2, "SUM",  "XLF",  "TL",   "VSS"),
    ]),
]

# ------------------------------------------------------------------------------
# Unit array: dummy ring around Cu_E, Cu_L, C1 and CT
# ------------------------------------------------------------------------------

# Rows top to bottom; E and L are point-symmetric about the centre, as are
# the C1 unit and its dummy, as are the CT units. Each unit sends its stubs
# into the gap on its side.
PATTERN = ["DDDDDD",
           "DTELTD",
           "DLTCED",
           "DEDTLD",
           "DTLETD",
           "DDDDDD"]
PLATES = {"E": ("TE", "BE"), "L": ("TL", "BL"), "C": ("SUM", "FB"), "T": ("CTB", "CTA"), "D": ("VSS", "VSS")}
COLUMN_SIDE = [+1, -1, +1, -1, +1, -1] + [-1] * CCEN_SPLIT
GAP_LINES = [
    ["VSS", "CTB", "CTA", "TL", "BL", "TE", "BE"],
    [],
    ["VSS", "", "SUM", "", "VSS", "FB", "TE", "BE", "TL", "BL", "CTB", "CTA"],
    [],
    ["VSS", "CTB", "CTA", "TL", "BL", "TE", "BE"],
] + [["VSS", "VCEN"]] * CCEN_SPLIT


PORTS = ("VDD VSS RXIN VREF VREFS OUT FB IB_OTA TEST VFORCE SAE SAL BTE BTEB BTL BTLB XBB XBBB XEF XLF XER XLR "
         "CTI CTIB CTS CTSB").split()

# ------------------------------------------------------------------------------
# PCells
# ------------------------------------------------------------------------------

def pcell(name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise SystemExit("PCell %s not found: set KLAYOUT_PATH to the kit's klayout folder" % name)
    return cell


def boxes(cell, spec):
    """Distinct boxes of one layer in a PCell, left to right."""
    index = layout.find_layer(spec[0], spec[1])
    found = {}
    if index is not None:
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            box = shapes.shape().dbbox().transformed(shapes.dtrans())
            found[(round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3))] = box
            shapes.next()
    return sorted(found.values(), key=lambda box: (box.left, box.bottom))

# ------------------------------------------------------------------------------
# Transistor rows
# ------------------------------------------------------------------------------

# A row is drawn in its own cell with S/D strips up and gates down, and is
# mirrored when flipped. Pins are via1 points: (x, y, net).

def draw_row(row):
    cell = layout.create_cell("row_" + row["name"])
    gates, drains, groups = [], [], []
    x, height, bulk, reach = 1.0 + TAP_LEFT, 0.0, None, 0.0
    for item in row["items"]:
        if item["kind"] == "rsil":
            # The row keeps room for 32 segments, so that the lines above and
            # below stay where they are. Extracted transfer steps moved by 0.4
            # to 0.6 mV when the lines beside the SUM dummies' gates shifted.
            x += (item["room"] - item["segments"]) * 1.0
            device = pcell("rsil", {"w": "0.5u", "l": "10u", "NumberOfSegments": item["segments"],
                                    "SegmentConnection": "Serial", "SegmentSpacing": "1u"})
            cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(x, 0.0)))
            # one block over all segments, whose own blocks are closer than EXTB.b
            outline = device.dbbox()
            rect(cell, EXTBLOCK, x + outline.left, outline.bottom, x + outline.right, outline.top)
            ends = [box for box in boxes(device, METAL1) if box.top < 0 and box.width() < 0.6]
            gates.append((x + ends[0].center().x, ends[0].center().y, item["a"]))
            gates.append((x + ends[-1].center().x, ends[-1].center().y, item["z"]))
            x += device.dbbox().width() + DEVICE_GAP
            reach = max(reach, device.dbbox().top)
            continue

        # new well group
        if item["b"] != bulk:
            if bulk is not None:
                x += GROUP_GAP + TAP_LEFT
            groups.append(dict(bulk=item["b"], kind=item["kind"], left=x - TAP_LEFT, right=x))
            bulk = item["b"]

        device = pcell(item["kind"], {"w": "%gu" % item["w"], "l": "%gu" % item["l"], "ng": item["ng"]})
        cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(x, 0.0)))
        finger = item["w"] / item["ng"]
        height = max(height, finger)

        # S/D strips, source first
        strips = [box for box in boxes(device, METAL1) if box.height() >= finger - 0.01]
        for index, strip in enumerate(strips):
            net = item["s"] if index % 2 == 0 else item["d"]
            px = x + strip.center().x
            rect(cell, METAL1, px - 0.145, finger - 0.29, px + 0.145, finger)
            drains.append((px, finger - 0.145, net))

        # gate bar and contact below the diffusion
        polys = [box for box in boxes(device, POLY) if box.height() > finger]
        gate_x = x + polys[0].center().x
        for poly in polys:
            rect(cell, POLY, x + poly.left, -0.30, x + poly.right, poly.bottom)
        rect(cell, POLY, min(x + polys[0].left, gate_x - 0.15), -0.62,
             max(x + polys[-1].right, gate_x + 0.15), -0.30)
        square(cell, CONT, gate_x, -0.46, 0.08)
        rect(cell, METAL1, gate_x - 0.15, -0.61, gate_x + 0.15, -0.31)
        gates.append((gate_x, -0.46, item["g"]))

        x += device.dbbox().width() + DEVICE_GAP
        groups[-1]["right"] = x - DEVICE_GAP

    # taps along each well group
    tap_y = height + TAP_UP
    taps = []
    for group in groups:
        left, right = group["left"] + 0.1, group["right"] + 0.1
        rect(cell, ACTIV, left, tap_y, right, tap_y + 0.5)
        for k in range(int((right - left - 0.3) / 0.5)):
            square(cell, CONT, left + 0.25 + 0.5 * k, tap_y + 0.25, 0.08)
        rect(cell, METAL1, left, tap_y + 0.07, right, tap_y + 0.43)
        if group["kind"] == "nmos":
            rect(cell, PSD, left - 0.1, tap_y - 0.1, right + 0.1, tap_y + 0.6)
        else:
            rect(cell, NWELL, left - 0.4, -0.40, right + 0.4, tap_y + 0.9)
        taps.append((left + 0.35, tap_y + 0.25, group["bulk"]))

    top_y = max(reach, tap_y + 0.9 if groups else 0.0)
    return cell, gates, drains + taps, -0.62 if groups else -0.55, top_y, x


def order_tracks(nets):
    """Tracks of a channel; SUM sits between two grounded shields, one track apart."""
    nets = sorted(nets)
    if "SUM" not in nets:
        return nets
    rest = [net for net in nets if net != "SUM"]
    middle = len(rest) // 2
    return rest[:middle] + ["SHIELD", "", "SUM", "", "SHIELD"] + rest[middle:]

# ------------------------------------------------------------------------------
# Capacitor columns
# ------------------------------------------------------------------------------

def gap_width(index):
    lines = len(GAP_LINES[index])
    left_sends = COLUMN_SIDE[index] == +1
    right_sends = COLUMN_SIDE[index + 1] == -1
    if not lines:
        return 1.0
    return ((STUB_FIRST if left_sends else STUB_FAR) + (lines - 1) * LINE
            + (STUB_FIRST if right_sends else STUB_FAR))


strip = round(CCEN_UNIT / CCEN_SPLIT / 0.01) * 0.01
widths = [UNIT] * len(PATTERN[0]) + [strip] * CCEN_SPLIT
column_x = [1.0 + PLATE]
for index in range(len(COLUMN_SIDE) - 1):
    column_x.append(column_x[-1] + widths[index] + 2 * PLATE + gap_width(index))

# lines of each gap: (net, x)
gap_lines = []
for index, nets in enumerate(GAP_LINES):
    start = column_x[index] + widths[index] + PLATE
    start += STUB_FIRST if COLUMN_SIDE[index] == +1 else STUB_FAR
    gap_lines.append([(net, start + k * LINE) for k, net in enumerate(nets) if net])
sum_x = next(x for gap in gap_lines for net, x in gap if net == "SUM")

stubs = []        # (net, x of its line, y)


def line_x(gap, net):
    return next(x for name, x in gap_lines[gap] if name == net)


def unit(mx, my, size, side, gap, top_net, bottom_net):
    """One cap_cmim with its plate stubs into a gap."""
    width, length = size if isinstance(size, tuple) else (size, size)
    device = pcell("cmim", {"w": "%gu" % width, "l": "%gu" % length})
    top.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(mx, my)))
    edge = mx + width + PLATE if side > 0 else mx - PLATE
    inner = mx + width - 0.5 if side > 0 else mx + 0.5
    bottom_y, top_y = (my + 2.0, my + 5.0) if side > 0 else (my + 8.0, my + 11.0)
    bottom_line = line_x(gap, bottom_net)
    top_line = line_x(gap, top_net)

    # bottom plate on Metal5
    rect(top, METAL5, inner, bottom_y - 0.15, bottom_line + side * 0.15, bottom_y + 0.15)
    square(top, VIA4, bottom_line, bottom_y, CUT / 2)

    # top plate through TopMetal1 and TopVia1
    # TopVia1 1.17 um clear of the MIM, for Magic's MIM.c + MIM.d + M5.b
    via = edge + side * 0.90
    rect(top, TOPMET1, mx + width - 1.0 if side > 0 else mx + 1.0, top_y - 0.85, via + side * 0.63, top_y + 0.85)
    square(top, TOPVIA1, via, top_y, 0.21)
    square(top, METAL5, via, top_y, 0.31)
    rect(top, METAL5, via, top_y - 0.15, top_line + side * 0.15, top_y + 0.15)
    square(top, VIA4, top_line, top_y, CUT / 2)
    stubs.extend([(bottom_net, bottom_line, bottom_y), (top_net, top_line, top_y)])

# ------------------------------------------------------------------------------
# Row placement
# ------------------------------------------------------------------------------

channels = []     # dict(tracks=[(net, y)], pins=[(x, y, net)])
y = 0.0
for row in ROWS:
    cell, gates, drains, bottom, top_local, right = draw_row(row)
    shift = sum_x - right / 2 if row.get("centre") else 0.0
    flip = row["flip"]
    lower_pins, upper_pins = (drains, gates) if flip else (gates, drains)
    lower = order_tracks({net for _, _, net in lower_pins})
    upper = order_tracks({net for _, _, net in upper_pins})

    lower_y0 = y + 1.0
    lowest = lower_y0 + max(len(lower) - 1, 0) * TRACK + 1.0
    device_y = lowest + (top_local if flip else -bottom)
    highest = device_y + (-bottom if flip else top_local)
    upper_y0 = highest + 1.0
    sign = -1.0 if flip else 1.0

    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1.0, 0.0, flip, shift, device_y)))
    channels.append(dict(tracks=[(net, lower_y0 + k * TRACK) for k, net in enumerate(lower)],
                         pins=[(shift + px, device_y + sign * py, net) for px, py, net in lower_pins]))
    channels.append(dict(tracks=[(net, upper_y0 + k * TRACK) for k, net in enumerate(upper)],
                         pins=[(shift + px, device_y + sign * py, net) for px, py, net in upper_pins]))
    row.update(shift=shift, right=shift + right, low=lowest - 1.0, high=highest)
    y = upper_y0 + max(len(upper) - 1, 0) * TRACK + ROW_GAP

transistors_top = y

# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------

# unit array above the rows
array_y0 = transistors_top + 1.0
unit_pitch = UNIT + 2 * PLATE + ARRAY_GAP
for row_index, pattern in enumerate(PATTERN):
    my = array_y0 + PLATE + (len(PATTERN) - 1 - row_index) * unit_pitch
    for column, kind in enumerate(pattern):
        side = COLUMN_SIDE[column]
        gap = column if side > 0 else column - 1
        top_net, bottom_net = PLATES[kind]
        unit(column_x[column], my, UNIT, side, gap, top_net, bottom_net)
array_top = array_y0 + len(PATTERN) * unit_pitch

# Ccen beside the array, from the bottom of the rows
# Each 3.56 pF unit is drawn as strips side by side; LVS adds them up again.
my = 1.0 + PLATE
for _ in range(4):
    for part in range(CCEN_SPLIT):
        column = len(PATTERN[0]) + part
        unit(column_x[column], my, (strip, CCEN_LONG), -1, column - 1, "VCEN", "VSS")
    my += CCEN_LONG + 2 * PLATE + ARRAY_GAP

# Cc beside the nulling resistor
resistor = next(row for row in ROWS if row["name"] == "resistor")
z_x = resistor["right"] + 0.4
gap_lines.append([("Z", z_x), ("OUT", z_x + LINE)])
cc_x = z_x + LINE + STUB_FIRST + PLATE
cc_y = (resistor["low"] + resistor["high"]) / 2 - CC_UNIT / 2
unit(cc_x, cc_y, CC_UNIT, -1, len(gap_lines) - 1, "Z", "OUT")

# ------------------------------------------------------------------------------
# Metal4 lines
# ------------------------------------------------------------------------------

# The first line of a net reaches all its channels; any further line of it
# joins it in the net's top channel only. Other nets get one line near the
# middle of their pins.
def channels_of(net):
    return [k for k, channel in enumerate(channels) if any(name == net for name, _ in channel["tracks"])]


lines = []        # dict(net, x, channels, ys)
for gap in gap_lines:
    for net, x in gap:
        own = channels_of(net)
        first = not any(line["net"] == net for line in lines)
        lines.append(dict(net=net, x=x, channels=own if first else own[-1:],
                          ys=[stub_y for name, stub_x, stub_y in stubs if name == net and stub_x == x]))

taken = [line["x"] for line in lines]
every_net = sorted({net for channel in channels for net, _ in channel["tracks"]} - {"SHIELD", ""})
for net in every_net:
    if any(line["net"] == net for line in lines):
        continue
    own = channels_of(net)
    if len(own) < 2 and net not in PORTS:
        continue
    xs = sorted(px for k in own for px, _, name in channels[k]["pins"] if name == net)
    want = round(xs[len(xs) // 2] / 0.05) * 0.05
    for step in range(400):
        x = want + (step + 1) // 2 * 0.4 * (1 if step % 2 else -1)
        if x > 1.0 and all(abs(x - other) >= LINE - 0.01 for other in taken):
            break
    lines.append(dict(net=net, x=x, channels=own, ys=[]))
    taken.append(x)

for line in lines:
    line["ys"] = line["ys"] + [y for k in line["channels"] for net, y in channels[k]["tracks"] if net == line["net"]]

# the grounded lines beside SUM run as far as it does
summing = next(line for line in lines if line["net"] == "SUM")
for line in lines:
    if line["net"] == "VSS" and abs(line["x"] - summing["x"]) < 2 * LINE + 0.01:
        line["ys"] += [min(summing["ys"]) - 2 * TRACK, max(summing["ys"]) + 2 * TRACK]
        line["shield"] = True

for line in lines:
    rect(top, METAL4, line["x"] - WIRE / 2, min(line["ys"]) - 0.15, line["x"] + WIRE / 2,
         max(max(line["ys"]) + 0.15, min(line["ys"]) + 0.50))

# ------------------------------------------------------------------------------
# Metal3 tracks and Metal2 stubs
# ------------------------------------------------------------------------------

for k, channel in enumerate(channels):
    for net, track_y in channel["tracks"]:
        if not net:
            continue
        points = []
        for px, py, name in channel["pins"]:
            if name != net:
                continue
            square(top, VIA1, px, py, CUT / 2)
            rect(top, METAL2, px - STUB / 2, py - 0.145 if track_y > py else py + 0.145,
                 px + STUB / 2, track_y + 0.15 if track_y > py else track_y - 0.15)
            square(top, VIA2, px, track_y, CUT / 2)
            points.append(px)
        for line in lines:
            if line["net"] == net and k in line["channels"]:
                square(top, VIA3, line["x"], track_y, CUT / 2)
                points.append(line["x"])
        if net == "SHIELD":
            points = [px for px, _, name in channel["pins"] if name == "SUM"]
            for line in lines:
                if line.get("shield"):
                    square(top, VIA3, line["x"], track_y, CUT / 2)
                    points.append(line["x"])
        rect(top, METAL3, min(points) - 0.15, track_y - 0.15, max(max(points) + 0.15, min(points) + 0.35),
             track_y + 0.15)
        channel.setdefault("extent", {})[net] = (min(points), track_y)

# ------------------------------------------------------------------------------
# Port labels
# ------------------------------------------------------------------------------

for port in PORTS:
    line = next((line for line in lines if line["net"] == port), None)
    if line:
        label(METAL4, port, line["x"], max(line["ys"]))
        continue
    spot = next(channel["extent"][port] for channel in channels if port in channel.get("extent", {}))
    label(METAL3, port, *spot)

os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
layout.write(output)
print("core: %.2f x %.2f um" % (top.dbbox().width(), top.dbbox().height()))
