# ------------------------------------------------------------------------------
# readout.py  Layout of the readout core and its OTA
# ------------------------------------------------------------------------------
# Usage: python3 layout/readout.py [OUT.gds]
import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
os.environ.setdefault("KLAYOUT_PATH", kit)
sys.path += [kit + "/python", kit + "/python/pycell4klayout-api/source/python"]

import klayout.db as db  # noqa: E402
import pya  # noqa: E402,F401  (the kit's PCell library registers itself through pya)
import sg13g2_pycell_lib  # noqa: E402,F401

# ------------------------------------------------------------------------------
# devices
# ------------------------------------------------------------------------------
# Columns: instance, kind, w, l, ng, nets, row, x, orientation. Nets are
# "d g s" for a MOS, "bottom top" for a resistor segment and the tied net of a
# tap. An x of None puts the device one gap right of the one before it. MX
# turns a MOS over, so that its drains and gate face the channel below. A
# dummy carries the one net of its well or the substrate on every terminal.
OTA = [
    # bias mirror and second stage
    ("xmnb",   "n",    2,    2,   1,  "nb nb vss",          "A", 0,    "R0"),
    ("xmnt",   "n",    2,    2,   1,  "pb nb vss",          "A", None, "R0"),
    ("xmcs",   "n",    20,   4,   5,  "outi x1 vss",        "A", None, "R0"),

    # load, common centroid inside the guard ring
    ("dla",    "n",    1,    4,   1,  "vss vss vss",        "A", 38,   "R0"),
    ("xmla1",  "n",    1,    4,   1,  "xa xa vss",          "A", None, "R0"),
    ("xmlb1",  "n",    1,    4,   1,  "x1 xa vss",          "A", None, "R0"),
    ("xmlb2",  "n",    1,    4,   1,  "x1 xa vss",          "A", None, "R0"),
    ("xmla2",  "n",    1,    4,   1,  "xa xa vss",          "A", None, "R0"),
    ("dlb",    "n",    1,    4,   1,  "vss vss vss",        "A", None, "R0"),

    # input pair, a well for each side
    ("tsa1",   "ntap", 1,    2,   1,  "sa",                 "B", 38,   "R0"),
    ("dia",    "p",    2,    2,   1,  "sa sa sa",           "B", None, "MX"),
    ("xmia1",  "p",    2,    2,   1,  "xa node sa",         "B", None, "MX"),
    ("xmib1",  "p",    2,    2,   1,  "x1 vdsref sb",       "B", 50.76, "MX"),
    ("tsb",    "ntap", 1,    2,   1,  "sb",                 "B", None, "R0"),
    ("xmib2",  "p",    2,    2,   1,  "x1 vdsref sb",       "B", None, "MX"),
    ("xmia2",  "p",    2,    2,   1,  "xa node sa",         "B", 63.52, "MX"),
    ("dib",    "p",    2,    2,   1,  "sa sa sa",           "B", None, "MX"),
    ("tsa2",   "ntap", 1,    2,   1,  "sa",                 "B", None, "R0"),

    # tail sources and output source on VDD
    ("tvdd",   "ntap", 1,    2,   1,  "vdd",                "B", 0,    "R0"),
    ("xmpbd",  "p",    4,    1,   1,  "pb pb vdd",          "B", None, "MX"),
    ("xmpt1",  "p",    4,    1,   1,  "sa pb vdd",          "B", None, "MX"),
    ("xmpt2",  "p",    4,    1,   1,  "sb pb vdd",          "B", None, "MX"),
    ("xmps",   "p",    56,   1,   14, "outi pb vdd",        "B", None, "MX"),
    ("tvdd2",  "ntap", 1,    2,   1,  "vdd",                "B", None, "R0"),

    # resistors in straight segments, joined in series
    *[(f"xrb.{k}", "rp", 0.5, 20, 1, "vbias nb", "C", 0 if k == 1 else None, "R0") for k in range(1, 21)],
    *[(f"xrdeg.{k}", "rh", 0.5, 20, 1, "sa sb", "C", 38 if k == 1 else None, "R0") for k in range(1, 7)],
    ("xrz",    "rp",   0.5,  5,   1,  "x1 xc",              "C", None, "R0"),
]

# The divider is 43 rhigh units of 8.02 um: 18, 3, 5 and 17 for xr1 to xr4,
# spread evenly in this order, so that VK, VRG and VDSREF are ratios of units.
DIVIDER = "1414314214143141414123414141413414124134141"
DIVIDER_NETS = ["vbias", "vk", "vrg", "vdsref", "vss"]

CORE = [
    # readout devices and sensor replica
    ("xm1",    "n",    2.2,  4,   1,  "vdd vbias node",     "A", 83,   "R0"),
    ("xkeep",  "n",    8,    0.5, 2,  "node vk outi",       "A", None, "R0"),
    ("xmr",    "n",    1.5,  2,   1,  "z vrg vss",          "A", None, "R0"),

    # VGP sink, interdigitated
    ("dna",    "n",    2,    2,   1,  "vss vss vss",        "A", None, "R0"),
    ("xmnd1",  "n",    2,    2,   1,  "w w vss",            "A", None, "R0"),
    ("xmne1",  "n",    2,    2,   1,  "vgp w vss",          "A", None, "R0"),
    ("xmne2",  "n",    2,    2,   1,  "vgp w vss",          "A", None, "R0"),
    ("xmnd2",  "n",    2,    2,   1,  "w w vss",            "A", None, "R0"),
    ("dnb",    "n",    2,    2,   1,  "vss vss vss",        "A", None, "R0"),

    # M2 and its copy, separate wells
    ("touti",  "ntap", 1,    2,   1,  "outi",               "B", 83,   "R0"),
    ("dm2",    "p",    0.8,  2,   1,  "outi outi outi",     "B", None, "MX"),
    ("xm2",    "p",    2.4,  2,   3,  "node vgp outi",      "B", None, "MX"),
    ("xmpr",   "p",    0.8,  2,   1,  "vgp vgp vbias",      "B", 100,  "MX"),
    ("dpr",    "p",    0.8,  2,   1,  "vbias vbias vbias",  "B", None, "MX"),
    ("tcopy",  "ntap", 1,    2,   1,  "vbias",              "B", None, "R0"),

    # replica mirrors, common centroid
    ("tmir",   "ntap", 1,    2,   1,  "vbias",              "B", 112,  "R0"),
    ("dpa",    "p",    2,    2,   1,  "vbias vbias vbias",  "B", None, "MX"),
    ("xmpa1",  "p",    2,    2,   1,  "z z vbias",          "B", None, "MX"),
    ("xmpb1",  "p",    2,    2,   1,  "w z vbias",          "B", None, "MX"),
    ("xmpc1",  "p",    2.75, 2,   1,  "iref z vbias",       "B", None, "MX"),
    ("xmpc2",  "p",    2.75, 2,   1,  "iref z vbias",       "B", None, "MX"),
    ("xmpb2",  "p",    2,    2,   1,  "w z vbias",          "B", None, "MX"),
    ("xmpa2",  "p",    2,    2,   1,  "z z vbias",          "B", None, "MX"),
    ("dpb",    "p",    2,    2,   1,  "vbias vbias vbias",  "B", None, "MX"),
    ("tmir2",  "ntap", 1,    2,   1,  "vbias",              "B", None, "R0"),

    # reference divider
    *[(f"xr{unit}.{k + 1}", "rh", 0.5, 8.02, 1, "", "C", 83 if k == 0 else None, "R0")
      for k, unit in enumerate(DIVIDER)],
]

# N-wells: tied net and the devices inside
WELLS = [
    ("sa",     ["tsa1", "dia", "xmia1"]),
    ("sb",     ["xmib1", "tsb", "xmib2"]),
    ("sa",     ["xmia2", "dib", "tsa2"]),
    ("vdd",    ["tvdd", "xmpbd", "xmpt1", "xmpt2", "xmps", "tvdd2"]),
    ("outi",   ["touti", "dm2", "xm2"]),
    ("vbias",  ["xmpr", "dpr", "tcopy"]),
    ("vbias",  ["tmir", "dpa", "xmpa1", "xmpb1", "xmpc1", "xmpc2", "xmpb2", "xmpa2", "dpb", "tmir2"]),
]

# ------------------------------------------------------------------------------
# wires
# ------------------------------------------------------------------------------
# Channel c lies below row c. Each net with a pin in a channel gets a Metal2
# trunk there, on the lowest free track. Pins of the row below reach it on
# Metal1, pins of the row above on Metal3. A spine is a Metal3 strap at x that
# joins the trunks of its net in every channel.
ROWS = ["A", "B", "C"]
SPINES = [
    ("vss",    -3.0),
    ("vdd",    -2.2),
    ("vbias",  -1.4),
    ("pb",     33.0),
    ("sa",     33.8),
    ("nb",     34.6),
    ("sb",     76.0),
    ("x1",     76.8),
    ("xa",     77.6),
    ("node",   78.4),
    ("vdsref", 79.2),
    ("outi",   80.0),
    ("vgp",    98.8),
    ("vk",     80.8),
    ("vrg",    81.6),
    ("z",      146.0),
    ("w",      146.8),
    ("iref",   147.6),
    ("xc",     148.4),
]

# Substrate bars (vss) at the top of a channel: channel, x from, x to. The
# guard ring around the OTA load and input pair is closed by two bars of
# ptap1 at its sides.
GUARD = (35.5, 74.7)
TAPS = [
    (0, -3.6, 144),
    (1, -3.6, GUARD[0] - 0.5),
    (1, GUARD[0] + 1.5, GUARD[1] - 1.5),
    (1, GUARD[1] + 0.5, 144),
    (2, GUARD[0], GUARD[1]),
]

# Miller capacitor: corner, size, and the channel trunks of its plates
CAP = {"x": 155, "y": 0, "w": 70, "l": 70, "top": ("xc", 3), "bottom": ("outi", 1)}

PORTS = ["node", "outi", "iref", "vbias", "vdd", "vss"]

# ------------------------------------------------------------------------------
# spacings
# ------------------------------------------------------------------------------
GAP = 1.2            # device to device in a row
RES_GAP = 0.9        # resistor body to body
PITCH = 0.6          # trunk pitch
WIRE = 0.26          # trunk and stub width
CLEAR = 1.0          # row extent to the nearest trunk
TAP_CLEAR = 1.6      # substrate bar to the row above

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal2.pin": (10, 2),
          "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
          "Metal5": (67, 0), "TopMetal1": (126, 0), "PolyRes": (128, 0)}


def um(value):
    return int(round(value * 1000))


def box(x1, y1, x2, y2):
    return db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))


class Layout:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def rect(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layer(name)).insert(box(x1, y1, x2, y2))

    def pcell(self, name, params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise SystemExit(f"readout.py: the kit has no PCell {name}")
        return cell

    def put(self, cell, trans):
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))

    def shapes(self, cell, name):
        return db.Region(cell.begin_shapes_rec(self.layer(name)))

    def via(self, bottom, top, x, y, columns=1, rows=1):
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows}
        self.put(self.pcell("via_stack", params), db.Trans(um(x), um(y)))


def size(value):
    return f"{value:g}u"


# ------------------------------------------------------------------------------
# devices in row coordinates
# ------------------------------------------------------------------------------
def series_nets(devices):
    """Resistor segments joined in series: (first, last) becomes each segment's own pair."""
    groups = {}
    for entry in devices:
        if "." in entry[0]:
            groups.setdefault(entry[0].split(".")[0], []).append(entry[0])
    nets = {}
    for group, names in groups.items():
        if group[2:] in "1234" and group.startswith("xr") and len(group) == 3:
            unit = int(group[2:])
            first, last = DIVIDER_NETS[unit - 1], DIVIDER_NETS[unit]
        else:
            first, last = next(entry[5] for entry in devices if entry[0] == names[0]).split()
        ends = [first] + [f"{group}_{k}" for k in range(1, len(names))] + [last]
        for k, name in enumerate(names):
            nets[name] = f"{ends[k]} {ends[k + 1]}" if k % 2 == 0 else f"{ends[k + 1]} {ends[k]}"
    return nets


def make(drawing, devices):
    """Cells, transforms from device to row coordinates, and pins as (net, x, y, side)."""
    chained = series_nets(devices)
    cursor, made = {}, []
    for name, kind, w, l, ng, nets, row, x, orient in devices:
        nets = chained.get(name, nets)
        if kind in "np":
            cell = drawing.pcell("nmosHV" if kind == "n" else "pmosHV", {"w": size(w), "l": size(l), "ng": str(ng)})
            body = drawing.shapes(cell, "Activ").bbox()
        elif kind in ("rh", "rp"):
            cell = drawing.pcell("rhigh" if kind == "rh" else "rppd", {"w": size(w), "l": size(l), "b": "0"})
            body = drawing.shapes(cell, "PolyRes").bbox()
        else:
            cell = drawing.pcell(kind + "1", {"w": size(w), "l": size(l)})
            body = drawing.shapes(cell, "Activ").bbox()

        mirror = db.Trans(db.Trans.M0) if orient == "MX" else db.Trans()
        shown = body.transformed(mirror)
        gap = RES_GAP if kind in ("rh", "rp") else GAP
        left = cursor[row] + gap if x is None else x
        cursor[row] = left + shown.width() / 1000
        trans = db.Trans(um(left) - shown.left, -shown.bottom) * mirror

        pins, extra = [], []
        if kind in "np":
            h = body.height() / 1000
            strips = sorted(drawing.shapes(cell, "Metal1").each(), key=lambda p: p.bbox().left)
            gates = drawing.shapes(cell, "GatPoly").bbox()
            drain, gate, source = nets.split()
            for k, strip in enumerate(strips):
                middle = strip.bbox().center().x / 1000
                pins.append((source, middle, 0.15, -1) if k % 2 == 0 else (drain, middle, h - 0.15, +1))
            top = gates.top / 1000
            extra.append(("GatPoly", box(-0.57, top, gates.right / 1000, top + 0.3)))
            extra.append(("contact", db.Point(um(-0.42), um(top + 0.15))))
            pins.append((gate, -0.42, top + 0.15, +1))
        elif kind in ("rh", "rp"):
            heads = sorted(drawing.shapes(cell, "Metal1").each(), key=lambda p: p.bbox().bottom)
            bottom, top = nets.split()
            for net, head, side in ((bottom, heads[0], -1), (top, heads[-1], +1)):
                middle = head.bbox().center()
                pins.append((net, middle.x / 1000, middle.y / 1000, side))
        else:
            metal = drawing.shapes(cell, "Metal1").bbox()
            pins.append((nets, metal.center().x / 1000, metal.top / 1000 - 0.2, +1))

        placed = []
        for net, px, py, side in pins:
            point = trans * db.Point(um(px), um(py))
            placed.append((net, point.x / 1000, point.y / 1000, -side if orient == "MX" else side))
        made.append({"name": name, "kind": kind, "row": row, "cell": cell, "trans": trans,
                     "pins": placed, "extra": extra, "nets": nets})
    return made


# ------------------------------------------------------------------------------
# build
# ------------------------------------------------------------------------------
def build(top_name, devices):
    drawing = Layout(top_name)
    made = make(drawing, devices)
    by_name = {device["name"]: device for device in made}

    # row extents around each base line
    extents = {row: [0.0, 0.0] for row in ROWS}
    for device in made:
        bbox = device["cell"].bbox().transformed(device["trans"])
        low, high = bbox.bottom / 1000 - 0.6, bbox.top / 1000 + 0.6
        extents[device["row"]][0] = min(extents[device["row"]][0], low)
        extents[device["row"]][1] = max(extents[device["row"]][1], high)

    # trunks: the span of each net in each channel, packed onto tracks
    spans = {}
    for device in made:
        index = ROWS.index(device["row"])
        for net, x, y, side in device["pins"]:
            key = (net, index + (1 if side > 0 else 0))
            low, high = spans.get(key, (x, x))
            spans[key] = (min(low, x), max(high, x))
    spine_x = dict(SPINES)
    for (net, c), (low, high) in spans.items():
        if net in spine_x:
            spans[(net, c)] = (min(low, spine_x[net]), max(high, spine_x[net]))
    for net, c in (CAP["top"], CAP["bottom"]):
        low, high = spans[(net, c)]
        spans[(net, c)] = (low, CAP["x"] - 2.6)
    for net in {net for net, c in spans}:
        channels = [c for n, c in spans if n == net]
        if len(channels) > 1 and net not in spine_x:
            raise SystemExit(f"readout.py: net {net} is in channels {channels} and has no spine")

    tracks = {c: [] for c in range(len(ROWS) + 1)}
    track = {}
    for (net, c), (low, high) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for k, end in enumerate(tracks[c]):
            if end + 0.9 < low:
                tracks[c][k] = high
                track[(net, c)] = k
                break
        else:
            tracks[c].append(high)
            track[(net, c)] = len(tracks[c]) - 1

    # vertical stack: channel 0, row A, channel 1, row B, ...
    y = 0.0
    base, channel_base, tap_y = {}, {}, {}
    taps_in = {c for c, *_ in TAPS}
    for c in range(len(ROWS) + 1):
        channel_base[c] = y + CLEAR
        y += 2 * CLEAR + max(len(tracks[c]) - 1, 0) * PITCH
        if c in taps_in:
            tap_y[c] = y
            y += 1.0 + TAP_CLEAR
        if c < len(ROWS):
            base[ROWS[c]] = y - extents[ROWS[c]][0]
            y = base[ROWS[c]] + extents[ROWS[c]][1]

    def trunk_y(net, c):
        return channel_base[c] + track[(net, c)] * PITCH

    # devices, gate bars and contacts
    for device in made:
        shift = db.Trans(0, um(base[device["row"]]))
        trans = shift * device["trans"]
        drawing.put(device["cell"], trans)
        for layer, shape in device["extra"]:
            if layer == "contact":
                point = trans * shape
                drawing.via("GatPoly", "Metal1", point.x / 1000, point.y / 1000)
            else:
                drawing.top.shapes(drawing.layer(layer)).insert(shape.transformed(trans))

    # stubs from pins to trunks
    half = WIRE / 2
    for device in made:
        index = ROWS.index(device["row"])
        for net, x, y_row, side in device["pins"]:
            y_pin = y_row + base[device["row"]]
            if side > 0:
                y_trunk = trunk_y(net, index + 1)
                drawing.rect("Metal1", x - half, y_pin - 0.1, x + half, y_trunk + 0.15)
                drawing.rect("Via1", x - 0.095, y_trunk - 0.095, x + 0.095, y_trunk + 0.095)
            else:
                y_trunk = trunk_y(net, index)
                drawing.rect("Metal1", x - half, y_pin - 0.2, x + half, y_pin + 0.2)
                drawing.rect("Via1", x - 0.095, y_pin - 0.095, x + 0.095, y_pin + 0.095)
                drawing.rect("Metal2", x - half, y_pin - 0.3, x + half, y_pin + 0.3)
                drawing.rect("Via2", x - 0.095, y_pin - 0.095, x + 0.095, y_pin + 0.095)
                drawing.rect("Metal3", x - half, y_trunk - 0.15, x + half, y_pin + 0.15)
                drawing.rect("Via2", x - 0.095, y_trunk - 0.095, x + 0.095, y_trunk + 0.095)

    # trunks and spines
    for (net, c), (low, high) in spans.items():
        y_trunk = trunk_y(net, c)
        drawing.rect("Metal2", min(low - 0.15, high - 0.45), y_trunk - half, high + 0.15, y_trunk + half)
    for net, x in SPINES:
        ys = [trunk_y(n, c) for n, c in spans if n == net]
        if len(ys) < 2:
            continue
        drawing.rect("Metal3", x - half, min(ys) - 0.15, x + half, max(ys) + 0.15)
        for y_trunk in ys:
            drawing.rect("Via2", x - 0.095, y_trunk - 0.095, x + 0.095, y_trunk + 0.095)

    # wells around their devices and taps
    for net, names in WELLS:
        if not all(name in by_name for name in names):
            continue
        well = db.Region()
        for name in names:
            device = by_name[name]
            trans = db.Trans(0, um(base[device["row"]])) * device["trans"]
            well += drawing.shapes(device["cell"], "NWell").transformed(trans)
            if device["kind"] == "ntap":
                well += drawing.shapes(device["cell"], "Activ").transformed(trans).sized(um(0.62))
        drawing.top.shapes(drawing.layer("NWell")).insert(well.bbox())

    # thick gate oxide over each row of transistors
    for row in ROWS:
        oxide = db.Region()
        for device in made:
            if device["row"] == row and device["kind"] in ("n", "p", "ntap"):
                trans = db.Trans(0, um(base[row])) * device["trans"]
                oxide += db.Region(device["cell"].bbox().transformed(trans)).sized(um(0.7))
        if not oxide.is_empty():
            drawing.top.shapes(drawing.layer("ThickGateOx")).insert(oxide.bbox())

    # substrate bars, guard ring sides, and their joins to the vss spine
    for c, x1, x2 in TAPS:
        bar = drawing.pcell("ptap1", {"w": size(round(x2 - x1, 3)), "l": "1u"})
        drawing.put(bar, db.Trans(um(x1), um(tap_y[c])))
        if x1 < spine_x["vss"] < x2:
            x, y = spine_x["vss"], tap_y[c] + 0.5
            drawing.rect("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            drawing.rect("Metal2", x - half, y - 0.3, x + half, y + 0.3)
            drawing.rect("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            ys = [trunk_y(n, k) for n, k in spans if n == "vss"] + [tap_y[c] + 0.5]
            drawing.rect("Metal3", spine_x["vss"] - half, min(ys) - 0.15, spine_x["vss"] + half, max(ys) + 0.15)
    ring_low, ring_high = tap_y[0] + 1.5, tap_y[2] - 0.5
    for x in (GUARD[0], GUARD[1] - 1):
        side = drawing.pcell("ptap1", {"w": "1u", "l": size(round(ring_high - ring_low, 3))})
        drawing.put(side, db.Trans(um(x), um(ring_low)))
        for c in (0, 1, 2):
            drawing.rect("Metal1", x + 0.08, tap_y[c] + 0.2, x + 0.92, tap_y[c] + 0.8)
        drawing.rect("Metal1", x + 0.08, tap_y[0] + 0.5, x + 0.92, tap_y[2] + 0.5)
    for c in taps_in:
        ends = [x for k, *span in TAPS if k == c for x in span]
        drawing.rect("Metal1", min(ends) + 0.08, tap_y[c] + 0.2, max(ends) - 0.08, tap_y[c] + 0.8)

    # Miller capacitor, plates tapped beside it onto their trunks
    cap = drawing.pcell("cmim", {"w": size(CAP["w"]), "l": size(CAP["l"])})
    drawing.put(cap, db.Trans(um(CAP["x"]), um(CAP["y"])))
    net, c = CAP["bottom"]
    y_b = trunk_y(net, c)
    drawing.rect("Metal5", CAP["x"] - 2.0, y_b - 0.5, CAP["x"] - 0.3, y_b + 0.5)
    drawing.via("Metal2", "Metal5", CAP["x"] - 2.6 + 0.35, y_b, 2, 2)
    drawing.rect("Metal2", CAP["x"] - 2.6, y_b - 0.3, CAP["x"] - 1.9, y_b + 0.3)
    net, c = CAP["top"]
    y_t = trunk_y(net, c)
    drawing.rect("TopMetal1", CAP["x"] - 4.0, y_t - 0.82, CAP["x"] + 1.0, y_t + 0.82)
    drawing.via("Metal2", "TopMetal1", CAP["x"] - 3.2, y_t, 2, 2)

    # port labels on their trunks
    for net in PORTS:
        keys = sorted(c for n, c in spans if n == net)
        if not keys:
            raise SystemExit(f"readout.py: port {net} has no trunk")
        low, high = spans[(net, keys[0])]
        y_trunk = trunk_y(net, keys[0])
        drawing.rect("Metal2.pin", low - 0.15, y_trunk - half, low + 0.35, y_trunk + half)
        drawing.top.shapes(drawing.layer("Metal2.pin")).insert(db.Text(net, um(low), um(y_trunk)))
    return drawing


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/readout.gds"
    drawing = build("readout", OTA + CORE)
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    drawing.layout.write(out)
    print(f"readout.py: wrote {out}")


if __name__ == "__main__":
    main()
