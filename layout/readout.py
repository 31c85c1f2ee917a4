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
# spacings
# ------------------------------------------------------------------------------
GAP = 1.2            # device to device in one well or in the substrate
WELL_GAP = 3.1       # device to device across two n-wells (NW.b1 and both enclosures)
RES_GAP = 0.9        # resistor body to body
SPINE_PITCH = 0.8    # spine to spine in a gutter
GUTTER_CLEAR = 2.0   # outer spines to the devices on either side
GUARD_CLEAR = 3.0    # guard ring sides to the devices inside
PITCH = 0.6          # trunk pitch
WIRE = 0.26          # trunk and stub width
CLEAR = 1.0          # row extent to the nearest trunk
TAP_CLEAR = 1.6      # substrate bar to the row above
WELL_TAP = 0.8       # device top to the well's tap bar
CAP_CLEAR = 6.0      # last section to the Miller capacitor

# Each joint between two segments adds two heads. A divider leg is shortened
# by their resistance (kit model at 27 C), so that it keeps the value of its
# schematic device and the taps keep their ratios.
HEADS = {"rh": 0.099, "rp": 0.276}


def leg(name, kind, length, count, nets, divider=False):
    body = round((length - (count - 1) * HEADS[kind] * divider) / count, 2)
    return [(f"{name}.{k}", kind, 0.5, body, 1, nets, "C") for k in range(1, count + 1)]


def interleave(*legs):
    """Segments of several legs spread evenly along one row."""
    spread = [((k + 0.5) / len(segments), order, segment)
              for order, segments in enumerate(legs) for k, segment in enumerate(segments)]
    return [segment for *_, segment in sorted(spread)]


def units(pattern, kinds, row, space=GAP):
    """One unit device for each letter of the pattern, numbered per letter."""
    count, made = {}, []
    for letter in pattern:
        name, kind, w, l, nets = kinds[letter]
        count[letter] = count.get(letter, 0) + 1
        made.append((f"{name}_{count[letter]}", kind, w, l, 1, nets, row, space if not made else GAP))
    return made


# ------------------------------------------------------------------------------
# devices
# ------------------------------------------------------------------------------
# Columns: instance, kind, w, l, ng, nets, row and an optional space before
# the device. Nets are "d g s" for a MOS and "bottom top" for a resistor. Row B
# is turned over (MX), so that the drains and gates of both transistor rows
# face the channel between them. A dummy carries the net of its well or the
# substrate on every terminal.
OTA = [
    # bias mirror and second stage
    ("xmnb",   "n",    2,    2,   1,  "nb nb vss",          "A"),
    ("xmnt",   "n",    2,    2,   1,  "pb nb vss",          "A"),
    ("xmno",   "n",    2,    2,   1,  "po nb vss",          "A"),
    ("xmcs",   "n",    20,   4,   5,  "outi x1 vss",        "A"),

    # tails around their bias diode, output source
    ("xmpt1",  "p",    10,   21,  1,  "sa pb vdd",          "B"),
    ("xmpbd",  "p",    10,   21,  1,  "pb pb vdd",          "B"),
    ("xmpt2",  "p",    10,   21,  1,  "sb pb vdd",          "B"),
    ("xmpbo",  "p",    4,    1,   1,  "po po vdd",          "B"),
    ("xmps",   "p",    56,   1,   14, "outi po vdd",        "B"),

    # bias, degeneration and zero resistors
    *leg("xrb", "rp", 440, 20, "vbias nb"),
    *leg("xrdeg", "rh", 120, 6, "sa sb"),
    ("xrz",    "rp",   0.5,  5,   1,  "x1 xc",              "C"),
]

PAIR = [
    # loads, common centroid
    *units("-ABBA-", {"A": ("xmla", "n", 8, 40, "xa xa vss"),
                      "B": ("xmlb", "n", 8, 40, "x1 xa vss"),
                      "-": ("dload", "n", 8, 4, "vss vss vss")}, "A"),

    # input pair, a well for each side
    ("dia",    "p",    4,    4,   1,  "sa sa sa",           "B"),
    ("xmia_1", "p",    4,    4,   1,  "xa sense sa",        "B"),
    ("xmib_1", "p",    4,    4,   1,  "x1 vdsref sb",       "B", WELL_GAP),
    ("xmib_2", "p",    4,    4,   1,  "x1 vdsref sb",       "B"),
    ("xmia_2", "p",    4,    4,   1,  "xa sense sa",        "B", WELL_GAP),
    ("dib",    "p",    4,    4,   1,  "sa sa sa",           "B"),
]

CORE = [
    # readout devices and replicas
    ("xm1",    "n",    2.4,  4,    1,  "vdd vbias m1s",      "A"),
    ("xkeep",  "n",    8,    0.5,  2,  "node vk outi",       "A"),
    ("xmr",    "n",    6,    7.79, 1,  "z vrg vss",          "A"),
    ("xmrd",   "n",    6,    25.7, 1,  "zd vh vss",          "A"),

    # VGP sink, interdigitated
    *units("-DEEDDEED-", {"D": ("xmnd", "n", 12, 4, "w w vss"),
                          "E": ("xmne", "n", 12, 4, "vgp w vss"),
                          "-": ("dsink", "n", 12, 4, "vss vss vss")}, "A"),

    # M2 and its copy, separate wells
    ("dm2",    "p",    0.6,  4,   1,  "outi outi outi",     "B"),
    *units("MMMMMMMM", {"M": ("xm2", "p", 0.6, 4, "node vgp outi")}, "B"),
    ("xmpr",   "p",    0.6,  4,   1,  "vgp vgp vbias",      "B", WELL_GAP),
    ("dpr",    "p",    0.6,  4,   1,  "vbias vbias vbias",  "B"),

    # replica and DAC reference mirrors, each group common centroid
    *units("-AABABAA-DEDEE-DEDDE-", {"A": ("xmpa", "p", 2, 4, "z z vbias"),
                                     "B": ("xmpb", "p", 2, 4, "w z vbias"),
                                     "D": ("xmpd", "p", 2, 4, "zd zd vbias"),
                                     "E": ("xmpe", "p", 2, 4, "iref zd vbias"),
                                     "-": ("dmir", "p", 2, 4, "vbias vbias vbias")}, "B", WELL_GAP),

    # reference divider
    *interleave(leg("xr1", "rh", 122.2, 6, "vbias vh", True),
                leg("xr1b", "rh", 34.9, 2, "vh vk", True),
                leg("xr2", "rh", 22.34, 1, "vk vrg", True),
                leg("xr3", "rh", 34.8, 2, "vrg vtc", True),
                leg("xr3t", "rp", 24, 1, "vtc vdsref", True),
                leg("xr4", "rh", 130.9, 6, "vdsref vss", True)),

    # M1 source resistor
    *leg("xrm1", "rh", 12, 1, "m1s node"),
]

# Sections side by side, each with the gutter of spines on its left
SECTIONS = [
    ("ota",  OTA,  ["vss", "vdd", "vbias"]),
    ("pair", PAIR, ["nb", "sa", "sb", "x1"]),
    ("core", CORE, ["outi", "node", "vdsref", "vk", "vrg", "vh", "m1s"]),
]
GUARDED = "pair"

# N-wells: tied net, first and last device. A tap bar runs along the top of
# each well, where it meets the source of every device inside.
WELLS = [
    ("sa",     "dia",    "xmia_1"),
    ("sb",     "xmib_1", "xmib_2"),
    ("sa",     "xmia_2", "dib"),
    ("vdd",    "xmpt1",  "xmps"),
    ("outi",   "dm2",    "xm2_8"),
    ("vbias",  "xmpr",   "dpr"),
    ("vbias",  "dmir_1", "dmir_4"),
]

# Miller capacitor: size, and the channel trunks of its plates
CAP = {"w": 70, "l": 70, "top": ("xc", 3), "bottom": ("outi", 1)}

PORTS = ["node", "sense", "outi", "iref", "vbias", "vdd", "vss"]

# Inner nets that the benches probe keep their flat names under a layout fault
# only when they are labelled.
PROBED = ["vdsref", "vk", "xcore_vgp"]

ROWS = ["A", "B", "C"]
LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "Metal2.pin":  (10, 2),
    "Metal2.text": (10, 25),
    "Via1":        (19, 0),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "ThickGateOx": (44, 0),
    "Metal5":      (67, 0),
    "TopMetal1":   (126, 0),
    "PolyRes":     (128, 0),
}


def um(value):
    return int(round(value * 1000))


def box(x1, y1, x2, y2):
    return db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))


def size(value):
    return f"{value:g}u"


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


# ------------------------------------------------------------------------------
# devices in row coordinates
# ------------------------------------------------------------------------------
def series_nets(devices):
    """Segments of a leg joined in series, turning every other one over."""
    legs = {}
    for entry in devices:
        if "." in entry[0]:
            legs.setdefault(entry[0].split(".")[0], []).append(entry)
    nets = {}
    for name, segments in legs.items():
        segments.sort(key=lambda entry: int(entry[0].split(".")[1]))
        first, last = segments[0][5].split()
        ends = [first] + [f"{name}_{k}" for k in range(1, len(segments))] + [last]
        for k, entry in enumerate(segments):
            nets[entry[0]] = f"{ends[k]} {ends[k + 1]}" if k % 2 == 0 else f"{ends[k + 1]} {ends[k]}"
    return nets


def make(drawing, devices):
    """Cells at their left edge, widths, and pins as (net, x, y, side)."""
    chained = series_nets(devices)
    made = []
    for name, kind, w, l, ng, nets, row, *gap in devices:
        nets = chained.get(name, nets)
        if kind in "np":
            cell = drawing.pcell("nmosHV" if kind == "n" else "pmosHV", {"w": size(w), "l": size(l), "ng": str(ng)})
            body = drawing.shapes(cell, "Activ").bbox()
        else:
            cell = drawing.pcell("rhigh" if kind == "rh" else "rppd", {"w": size(w), "l": size(l), "b": "0"})
            body = drawing.shapes(cell, "PolyRes").bbox()

        flip = kind == "p" and row == "B"
        mirror = db.Trans(db.Trans.M0) if flip else db.Trans()
        shown = body.transformed(mirror)
        trans = db.Trans(-shown.left, -shown.bottom) * mirror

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
        else:
            heads = sorted(drawing.shapes(cell, "Metal1").each(), key=lambda p: p.bbox().bottom)
            bottom, top = nets.split()
            for net, head, side in ((bottom, heads[0], -1), (top, heads[-1], +1)):
                middle = head.bbox().center()
                pins.append((net, middle.x / 1000, middle.y / 1000, side))

        placed = []
        for net, px, py, side in pins:
            point = trans * db.Point(um(px), um(py))
            placed.append((net, point.x / 1000, point.y / 1000, -side if flip else side))
        space = gap[0] if gap else (RES_GAP if kind in ("rh", "rp") else GAP)
        made.append({"name": name, "kind": kind, "row": row, "cell": cell, "trans": trans, "pins": placed,
                     "extra": extra, "nets": nets, "width": shown.width() / 1000, "space": space})
    return made


def place(made, left):
    """Rows of one section from x = left, each centred on the widest row."""
    ends, lefts = {}, {}
    for device in made:
        row = device["row"]
        lefts[device["name"]] = ends[row] + device["space"] if row in ends else 0.0
        ends[row] = lefts[device["name"]] + device["width"]
    width = max(ends.values())
    for device in made:
        dx = left + (width - ends[device["row"]]) / 2 + lefts[device["name"]]
        device["trans"] = db.Trans(um(dx), 0) * device["trans"]
        device["pins"] = [(net, x + um(dx) / 1000, y, side) for net, x, y, side in device["pins"]]
    return left + width


# ------------------------------------------------------------------------------
# build
# ------------------------------------------------------------------------------
def build(top_name):
    drawing = Layout(top_name)

    # sections and gutters from left to right
    made, spine_x, x = [], {}, 0.0
    for section, devices, spines in SECTIONS:
        for k, net in enumerate(spines):
            spine_x[net] = x + GUTTER_CLEAR + k * SPINE_PITCH
        x += 2 * GUTTER_CLEAR + (len(spines) - 1) * SPINE_PITCH
        pad = GUARD_CLEAR + 1 if section == GUARDED else 0
        group = make(drawing, devices)
        end = place(group, x + pad) + pad
        if section == GUARDED:
            guard = (x, end)
        made += group
        x = end
    right = x
    cap_x = right + CAP_CLEAR
    # wells and their tap bars in row coordinates
    names = [device["name"] for device in made]
    wells = []
    for net, first, last in WELLS:
        if first not in names or last not in names:
            raise SystemExit(f"readout.py: well {net} names an unknown device")
        inside = made[names.index(first):names.index(last) + 1]
        bodies = db.Region()
        for device in inside:
            bodies += drawing.shapes(device["cell"], "Activ").transformed(device["trans"])
        bodies = bodies.bbox()
        bar = box(bodies.left / 1000, bodies.top / 1000 + WELL_TAP, bodies.right / 1000, bodies.top / 1000 + WELL_TAP + 1)
        wells.append({"net": net, "row": inside[0]["row"], "inside": inside, "bar": bar})

    # row extents around each base line
    extents = {row: [0.0, 0.0] for row in ROWS}
    outlines = [(device["row"], device["cell"].bbox().transformed(device["trans"])) for device in made]
    for row, bbox in outlines + [(well["row"], well["bar"]) for well in wells]:
        extents[row][0] = min(extents[row][0], bbox.bottom / 1000 - 0.6)
        extents[row][1] = max(extents[row][1], bbox.top / 1000 + 0.6)

    # trunks: the span of each net in each channel, packed onto tracks
    spans = {}
    for device in made:
        index = ROWS.index(device["row"])
        for net, x, y, side in device["pins"]:
            key = (net, index + (1 if side > 0 else 0))
            low, high = spans.get(key, (x, x))
            spans[key] = (min(low, x), max(high, x))
    for (net, c), (low, high) in spans.items():
        if net in spine_x:
            spans[(net, c)] = (min(low, spine_x[net]), max(high, spine_x[net]))
    for net, c in (CAP["top"], CAP["bottom"]):
        low, high = spans[(net, c)]
        spans[(net, c)] = (low, cap_x - 2.6)
    for net in {net for net, c in spans}:
        channels = sorted(c for n, c in spans if n == net)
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

    # substrate bars at the top of channels 0 to 2: channel, x from, x to
    left = spine_x["vss"] - 0.6
    taps = [(0, left, right),
            (1, left, guard[0] - 0.5), (1, guard[0] + 1.5, guard[1] - 1.5), (1, guard[1] + 0.5, right),
            (2, guard[0], guard[1])]

    # vertical stack: channel 0, row A, channel 1, row B, ...
    y = 0.0
    base, channel_base, tap_y = {}, {}, {}
    for c in range(len(ROWS) + 1):
        channel_base[c] = y + CLEAR
        y += 2 * CLEAR + max(len(tracks[c]) - 1, 0) * PITCH
        if any(k == c for k, *_ in taps):
            tap_y[c] = y
            y += 1.0 + TAP_CLEAR
        if c < len(ROWS):
            base[ROWS[c]] = y - extents[ROWS[c]][0]
            y = base[ROWS[c]] + extents[ROWS[c]][1]

    def trunk_y(net, c):
        return channel_base[c] + track[(net, c)] * PITCH

    # devices, gate bars and contacts
    for device in made:
        device["trans"] = db.Trans(0, um(base[device["row"]])) * device["trans"]
        trans = device["trans"]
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
    for net, x in spine_x.items():
        ys = [trunk_y(n, c) for n, c in spans if n == net]
        if len(ys) < 2:
            continue
        drawing.rect("Metal3", x - half, min(ys) - 0.15, x + half, max(ys) + 0.15)
        for y_trunk in ys:
            drawing.rect("Via2", x - 0.095, y_trunk - 0.095, x + 0.095, y_trunk + 0.095)

    # wells around their devices and tap bars
    for well in wells:
        shift = db.Trans(0, um(base[well["row"]]))
        bar = well["bar"].transformed(shift)
        drawing.put(drawing.pcell("ntap1", {"w": size(bar.width() / 1000), "l": "1u"}), db.Trans(bar.left, bar.bottom))
        region = db.Region(bar).sized(um(0.62))
        for device in well["inside"]:
            region += drawing.shapes(device["cell"], "NWell").transformed(device["trans"])
        drawing.top.shapes(drawing.layer("NWell")).insert(region.bbox())
        well["bar"] = bar

    # thick gate oxide over each row of transistors
    for row in ROWS:
        oxide = db.Region()
        for device in made:
            if device["row"] == row and device["kind"] in "np":
                oxide += db.Region(device["cell"].bbox().transformed(device["trans"])).sized(um(0.7))
        for well in wells:
            if well["row"] == row:
                oxide += db.Region(well["bar"]).sized(um(0.7))
        if not oxide.is_empty():
            drawing.top.shapes(drawing.layer("ThickGateOx")).insert(oxide.bbox())

    # substrate bars, guard ring sides, and their joins to the vss spine
    for c, x1, x2 in taps:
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
    for x in (guard[0], guard[1] - 1):
        side = drawing.pcell("ptap1", {"w": "1u", "l": size(round(ring_high - ring_low, 3))})
        drawing.put(side, db.Trans(um(x), um(ring_low)))
        for c in (0, 1, 2):
            drawing.rect("Metal1", x + 0.08, tap_y[c] + 0.2, x + 0.92, tap_y[c] + 0.8)
        drawing.rect("Metal1", x + 0.08, tap_y[0] + 0.5, x + 0.92, tap_y[2] + 0.5)
    for c in tap_y:
        ends = [x for k, *span in taps if k == c for x in span]
        drawing.rect("Metal1", min(ends) + 0.08, tap_y[c] + 0.2, max(ends) - 0.08, tap_y[c] + 0.8)

    # Miller capacitor between its plate trunks, plates tapped beside it
    net, c = CAP["bottom"]
    y_b = trunk_y(net, c)
    net, c = CAP["top"]
    y_t = trunk_y(net, c)
    cap_y = (y_b + y_t - CAP["l"]) / 2
    if min(y_b, y_t) < cap_y + 2 or max(y_b, y_t) > cap_y + CAP["l"] - 2:
        raise SystemExit("readout.py: the capacitor plates do not reach their trunks")
    cap = drawing.pcell("cmim", {"w": size(CAP["w"]), "l": size(CAP["l"])})
    drawing.put(cap, db.Trans(um(cap_x), um(cap_y)))
    drawing.rect("Metal5", cap_x - 2.0, y_b - 0.5, cap_x - 0.3, y_b + 0.5)
    drawing.via("Metal2", "Metal5", cap_x - 2.6 + 0.35, y_b, 2, 2)
    drawing.rect("Metal2", cap_x - 2.6, y_b - 0.3, cap_x - 1.9, y_b + 0.3)
    drawing.rect("TopMetal1", cap_x - 4.0, y_t - 0.82, cap_x + 1.0, y_t + 0.82)
    drawing.via("Metal2", "TopMetal1", cap_x - 3.2, y_t, 2, 2)

    # port and probe labels on their trunks
    for label in PORTS + PROBED:
        net = label.split("_")[-1]
        keys = sorted(c for n, c in spans if n == net)
        if not keys:
            raise SystemExit(f"readout.py: label {label} has no trunk")
        low, high = spans[(net, keys[0])]
        y_trunk = trunk_y(net, keys[0])
        if label in PORTS:
            drawing.rect("Metal2.pin", low - 0.15, y_trunk - half, low + 0.35, y_trunk + half)
        drawing.top.shapes(drawing.layer("Metal2.pin" if label in PORTS else "Metal2.text")).insert(
            db.Text(label, um(low), um(y_trunk)))
    return drawing


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/readout.gds"
    drawing = build("readout")
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    drawing.layout.write(out)
    print(f"readout.py: wrote {out}")


if __name__ == "__main__":
    main()
