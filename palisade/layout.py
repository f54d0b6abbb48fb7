"""Layout of preamp_core: the kit's PCells in matched rows, wired with straight paths.

Usage: python3 -m palisade.layout [--out build/preamp_core.gds] [--png doc/preamp_core.png]
"""

import argparse
import os
import shutil
import sys
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

# layers
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
PSD = (14, 0)
NWELL = (31, 0)

# kit devices, one variant each
DEVICES = {
    "tail": ("pmos", {"w": "8u", "l": "1u", "ng": 1}),
    "pair": ("pmos", {"w": "26u", "l": "0.5u", "ng": 4}),
    "sink": ("nmos", {"w": "30u", "l": "1u", "ng": 2}),
    "ncas": ("nmos", {"w": "4u", "l": "0.18u", "ng": 1}),
    "load": ("pmos", {"w": "4u", "l": "0.5u", "ng": 1}),
    "pcas": ("pmos", {"w": "2u", "l": "0.13u", "ng": 1}),
    "ntap": ("ntap1", {"w": "1u", "l": "1u"}),
    "ptap": ("ptap1", {}),
    "bypass": ("cmim", {"w": "4.2u", "l": "4.2u"}),
    "miller": ("cmim", {"w": "2.64u", "l": "2.64u"}),
}

# rows from top to bottom; a device is (source, drain, gate), None is a dummy tied to the row's tie net.
# The first four rows stand left of the spines, right-aligned or, for the tail, centred on the pair's
# axis. The cascodes and loads sit in a column under the resistor array, so that each output climbs on
# M3 to its first resistor piece; two dummies between the cascodes keep the two climbs 4.2 um apart.
A = ("tail", "fold_n", "in_p")
B = ("tail", "fold_p", "in_n")
T = ("vdd", "tail", "vb_tail")
ROWS = [
    dict(device="tail", tie="vdd", upper=["vdd", "tail"], lower=["vb_tail"], order=[T] * 8, centre=True),
    dict(device="pair", tie="vdd", upper=["fold_n", "tail", "fold_p"], lower=["in_p", "in_n"],
         order=[None, A, B, B, A, None]),
    dict(device="pair", tie="vdd", upper=["fold_p", "tail", "fold_n"], lower=["in_n", "in_p"],
         order=[None, B, A, A, B, None]),
    dict(device="sink", tie="vss", upper=["fold_p", "vss", "fold_n"], lower=["vcmfb"],
         order=[None, ("vss", "fold_p", "vcmfb"), ("vss", "fold_n", "vcmfb"), None]),
    dict(device="ncas", tie="vss", upper=["out", "fold_p", "fold_n"], lower=["vb_ncas"],
         order=[None, ("fold_p", "out_p", "vb_ncas"), None, None, ("fold_n", "out_n", "vb_ncas"), None]),
    dict(device="pcas", tie="vdd", upper=["load_p", "load_n", "out"], lower=["vb_pcas"],
         order=[None, ("load_p", "out_p", "vb_pcas"), None, None, ("load_n", "out_n", "vb_pcas"), None]),
    dict(device="load", tie="vdd", upper=["vdd", "load_p", "load_n"], lower=["vb_pload"],
         order=[None, ("vdd", "load_p", "vb_pload"), ("vdd", "load_n", "vb_pload"),
                ("vdd", "load_n", "vb_pload"), ("vdd", "load_p", "vb_pload"), None]),
]
WELLS = [(0, 2), (5, 6)]

# summing resistors: segments left to right, each (first net, last net) of four pieces in series;
# xrp1 runs right to left so that out_p and out_n enter side by side
SEGMENTS = [
    ("sum_p1", "out_p"), ("out_n", "sum_n1"), ("sum_n1", "sum_n2"), ("sum_p1", "sum_p2"),
    ("sum_p2", "sum_p3"), ("sum_n2", "sum_n3"), ("sum_n3", "cm_sense"), ("sum_p3", "cm_sense"),
]
PIECES = 4
PIECE_LENGTH = [73.25] * (PIECES * len(SEGMENTS))

PORTS = ["vdd", "vss", "vb_tail", "in_p", "in_n", "fold_p", "fold_n", "out_p", "out_n", "cm_sense",
         "vb_pcas", "vb_pload", "vb_ncas", "vcmfb"]
# nets labelled for the error model's roles, not ports
INNER = ["tail"]
RIGHT = ["fold_p", "vss", "fold_n"]
STACKED = ["out_p", "out_n"]
COLUMN = 4
LEFT = ["load_p", "load_n", "in_p", "in_n", "tail", "vb_tail", "vb_pcas", "vb_pload", "vb_ncas", "vcmfb", "vdd"]

# capacitor pairs from the top: (device, net on the top plates, side of the pair where that net lands)
CAPACITORS = [("bypass", "cm_sense", 1), ("miller", "vcmfb", -1)]
MIM_MARGIN = 0.6
PAIR_GAP = 2.6
ROW_GAP = 2.2

GAP = 1.0
TAP = 1.0
TRACK = 0.24
TRACK_PITCH = 0.6
SPINE = 0.3
SPINE_PITCH = 0.8
# how far a spine reaches past its last track, pad and spacing included
SPINE_END = 0.8
STRIP_PITCH = 1.4
VIA = 0.19
GRID = 0.005


def make_devices(path, devices, lengths=(), prefix="core"):
    """Writes each PCell variant of `devices` and each rhigh piece length to path, one at a time.

    Returns the cell name and the shapes (um) of every variant, and the rhigh cell of every length.
    """
    kit = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
    sys.path[:0] = [kit, kit + "/pycell4klayout-api/source/python"]
    import klayout.db as db

    # The kit's library writes its preprocessed modules under fixed names in the temporary folder
    # and deletes them again, so two drawings that start together delete each other's files. Each
    # process gets a folder of its own.
    tempfile.tempdir = tempfile.mkdtemp(prefix="palisade_pycells_")
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    finally:
        shutil.rmtree(tempfile.tempdir, ignore_errors=True)
        tempfile.tempdir = None

    layout = db.Layout()
    layout.dbu = 0.001

    # static copies, because the GDS writer dropped all but one library proxy
    def static(device, params, name):
        cell = layout.create_cell(name)
        cell.copy_tree(layout.create_cell(device, "SG13_dev", params))
        return cell

    found = {}
    for key, (device, params) in devices.items():
        cell = static(device, params, f"{prefix}_{key}")

        def boxes(layer):
            region = db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
            return sorted((b.left / 1e3, b.bottom / 1e3, b.right / 1e3, b.top / 1e3)
                          for b in (polygon.bbox() for polygon in region.each()))

        found[key] = dict(name=cell.name, activ=boxes(ACTIV), poly=boxes(POLY), metal=boxes(METAL1), plate=boxes(METAL5),
                          top=boxes(TOPMETAL1))
    pieces = {}
    for length in sorted(set(lengths)):
        pieces[length] = static("rhigh", {"w": "0.5u", "l": f"{length}u"}, f"{prefix}_rhigh_{round(length * 1000)}").name
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)
    return found, pieces


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.tracks = {}
        self.row_left = {}
        self.stacks = {}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                      layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y):
        self.square(VIA1, x, y, VIA)
        self.box(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)

    def via2(self, x, y):
        self.square(VIA2, x, y, VIA)

    def stack(self, net, x, y):
        """Via1 and Via2 from a stripe up to an M3 line."""
        self.via1(x, y)
        self.box(METAL2, x - 0.15, y - 0.25, x + 0.15, y + 0.25)
        self.via2(x, y)
        self.stacks.setdefault(net, []).append((x, y))

    def track(self, net, y, x0, x1):
        """An M2 track; its x ends grow to reach a spine later."""
        self.tracks.setdefault(net, []).append([y, min(x0, x1), max(x0, x1)])

    def place(self, cell, x, y):
        self.cell.add(gdstk.Reference(cell, (x, y)))


def draw_gate(drawing, poly, metal, y0, net, track_y, dummy):
    """Poly bar under the fingers, contacts, an M1 bar and a stub down to the gate's track."""
    left, right = poly[0][0], poly[-1][2]
    if right - left < 0.4:
        middle = (left + right) / 2
        left, right = middle - 0.2, middle + 0.2
    drawing.box(POLY, left, y0 - 0.60, right, y0 - 0.14)
    centers = [(finger[0] + finger[2]) / 2 for finger in poly]
    for x in centers:
        drawing.square(CONT, x, y0 - 0.40, 0.16)
    drawing.box(METAL1, centers[0] - 0.13, y0 - 0.53, centers[-1] + 0.13, y0 - 0.27)
    if dummy:
        drawing.box(METAL1, metal[0][0], y0 - 0.53, metal[-1][2], y0 + 0.12)
    stub = (centers[0] + centers[-1]) / 2
    drawing.box(METAL1, stub - 0.15, y0 - 0.5, stub + 0.15, track_y - 0.15)
    drawing.via1(stub, track_y)
    drawing.track(net, track_y, stub - 0.2, stub + 0.2)


def draw_row(drawing, cells, info, row, top, right=None, left=None, gap=GAP, stacked=()):
    """Places one row with its top at y = top and one end at x = left or right; returns its extent.

    Source and drain stripes of the nets in `stacked` get a via stack up to M3 at the row's
    "out" track instead of an M2 track."""
    device = info[row["device"]]
    activ = device["activ"][0]
    width, height = activ[2] - activ[0], activ[3] - activ[1]
    tap = "ntap" if row["tie"] == "vdd" else "ptap"
    tap_width = TAP
    count = len(row["order"])
    span = 2 * (tap_width + GAP) + count * width + (count - 1) * gap
    if left is None:
        left = right - span
    right = left + span
    y0 = top - 0.5 - height
    lower = row["lower"] + [row["tie"]]
    lower_y = [y0 - 1.1 - TRACK_PITCH * k for k in range(len(lower))]
    tie_y = lower_y[-1]

    # tracks over the fingers
    upper = row["upper"]
    margin = 0.3 if height > 3 else 0.25
    pitch = (height - 2 * margin) / max(len(upper) - 1, 1)
    upper_y = {net: y0 + margin + pitch * k for k, net in enumerate(upper)}

    # devices
    x = left + tap_width + GAP
    for nets in row["order"]:
        origin = x - activ[0]
        drawing.place(cells[device["name"]], origin, y0 - activ[1])
        poly = [(p[0] + origin, p[1], p[2] + origin, p[3]) for p in device["poly"]]
        metal = [(m[0] + origin, m[1], m[2] + origin, m[3]) for m in device["metal"]]
        if nets is None:
            draw_gate(drawing, poly, metal, y0, row["tie"], tie_y, dummy=True)
        else:
            source, drain, gate = nets
            draw_gate(drawing, poly, metal, y0, gate, lower_y[lower.index(gate)], dummy=False)
            for k, stripe in enumerate(metal):
                net = source if k % 2 == 0 else drain
                middle = (stripe[0] + stripe[2]) / 2
                if net in stacked:
                    drawing.stack(net, middle, upper_y["out"])
                    continue
                drawing.via1(middle, upper_y[net])
                drawing.track(net, upper_y[net], middle - 0.2, middle + 0.2)
        x += width + gap

    # one pSD over closely spaced PMOS, whose own implants would leave narrow gaps
    if tap == "ntap" and gap < 0.7:
        first = left + tap_width + GAP
        drawing.box(PSD, first - 0.18, y0 - 0.3, x - gap + 0.18, y0 + height + 0.3)

    # taps at both ends, on the tie track
    for tap_x in (left, right - tap_width):
        metal = info[tap]["metal"][0]
        middle_x = (metal[0] + metal[2]) / 2
        middle_y = (metal[1] + metal[3]) / 2
        drawing.place(cells[info[tap]["name"]], tap_x + tap_width / 2 - middle_x, tie_y - middle_y)
        drawing.via1(tap_x + tap_width / 2, tie_y)
        drawing.track(row["tie"], tie_y, tap_x + tap_width / 2 - 0.2, tap_x + tap_width / 2 + 0.2)
    for net in upper + lower:
        drawing.row_left[net] = min(left, drawing.row_left.get(net, left))
    return dict(left=left, right=right, top=top, bottom=tie_y - 0.8, y0=y0, height=height)


def draw_resistors(drawing, piece_cells, left, body_y):
    """Segments of four series pieces side by side, a dummy at each end; returns the lowest free height."""
    strips = PIECES * len(SEGMENTS) + 2
    xs = [left + STRIP_PITCH * k for k in range(strips)]
    top_y = body_y + max(PIECE_LENGTH)
    bottom = {}
    for k, x in enumerate(xs):
        length = PIECE_LENGTH[k - 1] if 0 < k < strips - 1 else 73.25
        drawing.place(piece_cells[length], x, body_y)

    # series pieces, joined alternately at the top and the bottom
    def head(k, at_top):
        x = xs[k]
        if at_top:
            length = PIECE_LENGTH[k - 1]
            return x + 0.02, body_y + length + 0.15, x + 0.48, body_y + length + 0.41
        return x + 0.02, body_y - 0.41, x + 0.48, body_y - 0.15

    for number, (first, last) in enumerate(SEGMENTS):
        series = [1 + PIECES * number + k for k in range(PIECES)]
        if last.startswith("out"):
            series.reverse()
            first, last = last, first
        for k in range(PIECES - 1):
            at_top = k % 2 == 0
            a, b = head(series[k], at_top), head(series[k + 1], at_top)
            if at_top and a[1] != b[1]:
                raise ValueError("pieces joined at the top must be equally long")
            drawing.box(METAL1, min(a[0], b[0]), a[1], max(a[2], b[2]), a[3])
        bottom.setdefault(first, []).append(series[0])
        bottom.setdefault(last, []).append(series[-1])

    # segment ends: neighbours by M1, the rest by stubs down to M2 tracks
    far = [net for net in bottom if not (len(bottom[net]) == 2 and abs(bottom[net][0] - bottom[net][1]) == 1)]
    for net, ends in bottom.items():
        if net not in far:
            a, b = head(ends[0], False), head(ends[1], False)
            drawing.box(METAL1, min(a[0], b[0]), a[1], max(a[2], b[2]), a[3])
    # tracks that don't overlap share a height, to keep the outputs' climb short
    track_y, used = {}, []
    for net in far:
        if net in STACKED:
            continue
        low, high = min(bottom[net]) - 1, max(bottom[net]) + 1
        level = 0
        while any(level == other and low <= other_high and other_low <= high for other, other_low, other_high in used):
            level += 1
        used.append((level, low, high))
        track_y[net] = body_y - 1.0 - TRACK_PITCH * level
    for net in far:
        for k in bottom[net]:
            x = xs[k] + 0.25
            if net in STACKED:
                drawing.stack(net, x, body_y - 0.28)
                continue
            drawing.box(METAL1, x - 0.15, body_y - 0.3, x + 0.15, track_y[net] - 0.15)
            drawing.via1(x, track_y[net])
            drawing.track(net, track_y[net], x - 0.2, x + 0.2)

    # dummies: M3 over each body joins its heads, a line along the top joins the two,
    # and the left one's bottom head reaches the vss spine on M2
    low, high = body_y - 0.28, top_y + 0.28
    for k in (0, strips - 1):
        x = xs[k] + 0.25
        for y in (low, high):
            drawing.via1(x, y)
            drawing.box(METAL2, x - 0.15, y - 0.25, x + 0.15, y + 0.25)
            drawing.via2(x, y)
        drawing.box(METAL3, x - 0.15, low - 0.3, x + 0.15, high + 0.3)
    drawing.box(METAL3, xs[0] + 0.1, high - 0.15, xs[-1] + 0.4, high + 0.15)
    drawing.track("vss", low, xs[0] + 0.05, xs[0] + 0.45)
    return min(track_y.values()) - 0.4


def clear_spine(x, low, high, taken):
    """The first x at or left of x where a spine from low to high keeps its pitch from every spine in taken."""
    while any(abs(x - other) < SPINE_PITCH - 1e-6 and low <= other_high + SPINE_END and other_low <= high + SPINE_END
              for other, other_low, other_high in taken):
        x -= SPINE_PITCH
    return x


def draw_spines(drawing, placed):
    """An M3 spine at each placed net's x over the height of its tracks, and every track on M2, run out to its
    net's spine."""
    for net, x in placed.items():
        ys = [t[0] for t in drawing.tracks[net]]
        drawing.box(METAL3, x - SPINE / 2, min(ys) - 0.3, x + SPINE / 2, max(ys) + 0.3)
        for y in ys:
            drawing.via2(x, y)
    for net, pieces in drawing.tracks.items():
        for y, x0, x1 in pieces:
            if net in placed:
                x0, x1 = min(x0, placed[net] - 0.2), max(x1, placed[net] + 0.2)
            drawing.box(METAL2, x0, y - TRACK / 2, x1, y + TRACK / 2)


def spines(drawing):
    """Places an M3 spine per net clear of the others, and draws the tracks out to it; returns the spine x."""
    placed = {}
    for k, net in enumerate(RIGHT):
        placed[net] = 1.0 + SPINE_PITCH * k
    taken = []
    for net, x in placed.items():
        ys = [t[0] for t in drawing.tracks[net]]
        taken.append((x, min(ys), max(ys)))
    for net in STACKED:
        xs = [x for x, _ in drawing.stacks[net]]
        ys = [y for _, y in drawing.stacks[net]]
        for x in xs:
            taken.append((x, min(ys), max(ys)))
    for net in LEFT:
        ys = [t[0] for t in drawing.tracks[net]]
        low, high = min(ys), max(ys)
        x = clear_spine(drawing.row_left[net] - 0.8, low, high, taken)
        taken.append((x, low, high))
        placed[net] = x
    draw_spines(drawing, placed)
    return placed


def climb(drawing, net, body_y):
    """M3 from the cascode drains up to the output's first resistor piece, with one jog under the array."""
    head = max(drawing.stacks[net], key=lambda stack: stack[1])
    drains = [stack for stack in drawing.stacks[net] if stack is not head]
    if len({round(x, 4) for x, _ in drains}) != 1:
        raise ValueError(f"the {net} drains are not lined up")
    x, jog = drains[0][0], body_y - 0.6
    drawing.box(METAL3, x - SPINE / 2, min(y for _, y in drains) - 0.3, x + SPINE / 2, jog + SPINE / 2)
    drawing.box(METAL3, min(x, head[0]) - SPINE / 2, jog - SPINE / 2, max(x, head[0]) + SPINE / 2, jog + SPINE / 2)
    drawing.box(METAL3, head[0] - SPINE / 2, jog - SPINE / 2, head[0] + SPINE / 2, head[1] + 0.3)
    return x, (min(y for _, y in drains) + jog) / 2


def merge_tracks(drawing):
    """Joins the pieces of each net's track at the same height into one span."""
    for net, pieces in drawing.tracks.items():
        spans = {}
        for y, x0, x1 in pieces:
            key = round(y, 4)
            low, high = spans.get(key, (x0, x1))
            spans[key] = (min(low, x0), max(high, x1))
        drawing.tracks[net] = [[y, x0, x1] for y, (x0, x1) in spans.items()]


def on_grid(value):
    """A coordinate on the kit's 5 nm drawing grid; the middle of a span between grid points can fall off it."""
    return round(round(value / GRID) * GRID, 3)


def label(drawing, net, x, y, layer, pin=True):
    x, y = on_grid(x), on_grid(y)
    if pin:
        drawing.box((layer, 2), x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    drawing.cell.add(gdstk.Label(net, (x, y), layer=layer, texttype=25))


def draw_mixed_row(drawing, cells, info, items, tie, top, left, clearance=0.8):
    """A row of devices of any size with their bottoms level. Every source and drain stripe climbs on M1 to
    its net's M2 track above the row, and every gate drops to its track below; clearance is the gap from the
    lowest upper track down to the tallest device. Returns the row's extent."""
    nets = []
    for _, (source, drain, _) in items:
        nets += [net for net in (source, drain) if net not in nets]
    upper_y = {net: top - 0.4 - TRACK_PITCH * k for k, net in enumerate(nets)}
    tallest = max(info[key]["activ"][0][3] - info[key]["activ"][0][1] for key, _ in items)
    y0 = min(upper_y.values()) - clearance - tallest
    gates = []
    for _, (_, _, gate) in items:
        if gate not in gates:
            gates.append(gate)
    lower = gates + [tie]
    lower_y = {net: y0 - 1.1 - TRACK_PITCH * k for k, net in enumerate(lower)}
    tie_y = lower_y[tie]

    x = left + TAP + GAP
    for key, (source, drain, gate) in items:
        device = info[key]
        activ = device["activ"][0]
        origin_x, origin_y = x - activ[0], y0 - activ[1]
        drawing.place(cells[device["name"]], origin_x, origin_y)
        poly = [(p[0] + origin_x, p[1], p[2] + origin_x, p[3]) for p in device["poly"]]
        metal = [(m[0] + origin_x, m[1] + origin_y, m[2] + origin_x, m[3] + origin_y) for m in device["metal"]]
        draw_gate(drawing, poly, metal, y0, gate, lower_y[gate], dummy=False)
        for k, stripe in enumerate(metal):
            net = source if k % 2 == 0 else drain
            middle = (stripe[0] + stripe[2]) / 2
            drawing.box(METAL1, middle - 0.08, stripe[1], middle + 0.08, upper_y[net] + 0.1)
            drawing.via1(middle, upper_y[net])
            drawing.track(net, upper_y[net], middle - 0.2, middle + 0.2)
        x += activ[2] - activ[0] + GAP
    right = x + TAP

    tap = "ntap" if tie == "vdd" else "ptap"
    metal = info[tap]["metal"][0]
    for tap_x in (left, right - TAP):
        drawing.place(cells[info[tap]["name"]], tap_x + TAP / 2 - (metal[0] + metal[2]) / 2, tie_y - (metal[1] + metal[3]) / 2)
        drawing.via1(tap_x + TAP / 2, tie_y)
        drawing.track(tie, tie_y, tap_x + TAP / 2 - 0.2, tap_x + TAP / 2 + 0.2)
    return dict(left=left, right=right, top=top, bottom=tie_y - 0.8, y0=y0, height=tallest)


def spine_middle(drawing, net):
    ys = [track[0] for track in drawing.tracks[net]]
    return round((min(ys) + max(ys)) / 2, 2)


def label_spines(drawing, placed, nets):
    """A port label on Metal3 halfway along each net's spine."""
    for net in nets:
        label(drawing, net, placed[net], spine_middle(drawing, net), 30)


def left_spines(drawing, x):
    """A spine for every net, each at the first x at or left of x that is clear of the ones before it."""
    placed, taken = {}, []
    for net in drawing.tracks:
        ys = [track[0] for track in drawing.tracks[net]]
        low, high = min(ys), max(ys)
        placed[net] = clear_spine(x, low, high, taken)
        taken.append((placed[net], low, high))
    draw_spines(drawing, placed)
    return placed


def row_span(info, row, gap=GAP):
    activ = info[row["device"]]["activ"][0]
    count = len(row["order"])
    return 2 * (TAP + GAP) + count * (activ[2] - activ[0]) + (count - 1) * gap


def one_well(index):
    """Whether rows index and index + 1 share a well."""
    return any(first <= index < last for first, last in WELLS)


def via_stack(drawing, x, y, layers):
    """Vias at one point between the metals named, each metal with a pad round its vias."""
    pads = {METAL1: 0.3, METAL2: 0.5, METAL3: 0.5, METAL4: 0.5, METAL5: 0.8, TOPMETAL1: 1.64}
    cuts = {(METAL2, METAL3): (VIA2, VIA), (METAL3, METAL4): (VIA3, VIA), (METAL4, METAL5): (VIA4, VIA),
            (METAL5, TOPMETAL1): (TOPVIA1, 0.42)}
    for lower, upper in zip(layers, layers[1:]):
        cut, size = cuts[(lower, upper)]
        drawing.square(cut, x, y, size)
    for layer in layers:
        drawing.square(layer, x, y, pads[layer])


def draw_capacitors(drawing, cells, info, drains, body_y):
    """The bypass pair and under it the Miller pair, each side by side over the outputs' climbs. The
    outputs reach their Metal5 bottom plates by vias straight up from the climbs, and each pair's top
    plates are joined on TopMetal1 with a tab out to a TopVia1 beside the pair. Returns where each tab
    lands on M4."""
    middle_x = (drains["out_p"][0] + drains["out_n"][0]) / 2
    lowest = min(y for _, y in drains.values())
    mim_top = body_y - 1.0 - MIM_MARGIN
    landed = {}
    for key, net, side in CAPACITORS:
        plate, top = info[key]["plate"][0], info[key]["top"][0]
        mim = plate[2] - plate[0] - 2 * MIM_MARGIN
        y = mim_top - mim / 2
        if y < lowest:
            raise ValueError(f"the {key} capacitors sit below the outputs' climbs")
        origins = {"out_p": middle_x - PAIR_GAP / 2 - MIM_MARGIN - mim, "out_n": middle_x + PAIR_GAP / 2 + MIM_MARGIN}
        for out, origin_x in origins.items():
            drawing.place(cells[info[key]["name"]], origin_x, mim_top - mim)
            via_stack(drawing, drains[out][0], y, [METAL3, METAL4, METAL5])

        # top plates joined across the gap, and a tab out to a TopVia1 beside the pair
        left, right = origins["out_p"] + top[0], origins["out_n"] + top[2]
        drawing.box(TOPMETAL1, left, mim_top - mim + top[1], right, mim_top - mim + top[3])
        outer = origins["out_p"] - MIM_MARGIN - 0.9 if side < 0 else origins["out_n"] + mim + MIM_MARGIN + 0.9
        drawing.box(TOPMETAL1, min(outer, left), y - 0.82, max(outer, right), y + 0.82)
        via_stack(drawing, outer, y, [METAL4, METAL5, TOPMETAL1])
        landed[net] = (outer, y)
        mim_top -= mim + ROW_GAP
    return landed


def build(out):
    info, piece_cells, cells = prepare(out, DEVICES, PIECE_LENGTH + [73.25])
    drawing = Drawing("preamp_core")

    # tail, input pair and sinks, right-aligned at x = 0 or centred on the pair's axis
    top = 0.0
    placed_rows = []
    axis = -row_span(info, ROWS[1]) / 2
    for index, row in enumerate(ROWS[:COLUMN]):
        if row.get("centre"):
            extent = draw_row(drawing, cells, info, row, top, left=round(axis - row_span(info, row) / 2, 2), stacked=STACKED)
        else:
            extent = draw_row(drawing, cells, info, row, top, right=0.0, stacked=STACKED)
        placed_rows.append(extent)
        top = extent["bottom"] - (0.6 if one_well(index) else 2.0)

    # cascodes and loads under the array, the cascode drains under the outputs' first pieces
    array_left = 1.0 + SPINE_PITCH * len(RIGHT) + 0.6
    body_y = placed_rows[-1]["bottom"] - 0.5
    top = draw_resistors(drawing, piece_cells, array_left, body_y) - 0.4
    out_x = array_left + STRIP_PITCH * (PIECES - 1) + 0.25
    column_left = None
    for index, row in enumerate(ROWS[COLUMN:], COLUMN):
        device = info[row["device"]]
        activ, drain = device["activ"][0], device["metal"][1]
        width = activ[2] - activ[0]
        if row["order"][1] and row["order"][1][1] in STACKED:
            gap = STRIP_PITCH - width
            column_left = out_x - (TAP + GAP + width + gap + (drain[0] + drain[2]) / 2 - activ[0])
            placed_rows.append(draw_row(drawing, cells, info, row, top, left=column_left, gap=gap, stacked=STACKED))
        else:
            placed_rows.append(draw_row(drawing, cells, info, row, top, left=column_left, stacked=STACKED))
        top = placed_rows[-1]["bottom"] - (0.6 if one_well(index) else 0.8)

    # wells
    for first, last in WELLS:
        rows = placed_rows[first:last + 1]
        drawing.box(NWELL, min(r["left"] for r in rows) - 0.5, rows[-1]["bottom"] - 0.2,
                    max(r["right"] for r in rows) + 0.5, rows[0]["top"] + 0.1)

    # capacitors over the climbs, above each output's lowest drain; vcmfb joins its spine on an M2
    # track left of the column, and cm_sense its track under the array by an M3 drop
    drains = {net: min(drawing.stacks[net], key=lambda stack: stack[1]) for net in STACKED}
    landed = draw_capacitors(drawing, cells, info, drains, body_y)
    x, y = landed["vcmfb"]
    joint = -0.5
    drawing.box(METAL4, joint - 0.25, y - 0.15, x, y + 0.15)
    via_stack(drawing, joint, y, [METAL3, METAL4])
    drawing.via2(joint, y)
    drawing.track("vcmfb", y, joint - 0.2, joint + 0.2)
    x, y = landed["cm_sense"]
    track_y, track_x0, _ = drawing.tracks["cm_sense"][0]
    drop = track_x0 + 0.75
    drawing.box(METAL4, x - 0.25, y - 0.15, drop + 0.15, y + 0.15)
    drawing.square(VIA3, drop, y, VIA)
    drawing.box(METAL3, drop - 0.15, y - 0.15, drop + 0.15, track_y + 0.25)
    drawing.via2(drop, track_y)
    drawing.track("cm_sense", track_y, drop - 0.2, drop + 0.2)

    merge_tracks(drawing)
    placed = spines(drawing)
    outputs = {net: climb(drawing, net, body_y) for net in STACKED}

    # port labels on the spines, and on the cm_sense track
    for net in PORTS:
        if net in outputs:
            label(drawing, net, *outputs[net], 30)
        elif net in placed:
            ys = [t[0] for t in drawing.tracks[net]]
            label(drawing, net, placed[net], (min(ys) + max(ys)) / 2, 30)
        else:
            y, x0, x1 = drawing.tracks[net][0]
            label(drawing, net, (x0 + x1) / 2, y, 10)
    for net in INNER:
        ys = [t[0] for t in drawing.tracks[net]]
        label(drawing, net, placed[net], (min(ys) + max(ys)) / 2, 30, pin=False)

    return write(drawing, out)


COLOURS = {NWELL: ("NWell", "#bcbd22"), ACTIV: ("Activ", "#2a9d2a"), POLY: ("GatPoly", "#d62728"),
           (128, 0): ("PolyRes", "#8c564b"), METAL1: ("Metal1", "#1f77b4"), METAL2: ("Metal2", "#9467bd"),
           METAL3: ("Metal3", "#ff7f0e"), METAL4: ("Metal4", "#17becf"), (36, 0): ("MIM", "#e377c2"),
           TOPMETAL1: ("TopMetal1", "#7f7f7f")}


def draw_cell(axes, cell, title):
    """The cell's layers, flattened, on one set of axes."""
    from matplotlib.collections import PolyCollection

    flat = cell.copy("flat").flatten()
    (x0, y0), (x1, y1) = flat.bounding_box()
    for layer, (name, colour) in COLOURS.items():
        shapes = [p.points for p in flat.polygons if (p.layer, p.datatype) == layer]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.45, label=name))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{cell.name}, {x1 - x0:.1f} x {y1 - y0:.1f} um ({title})", fontsize=9)
    return x1 - x0, y1 - y0


def picture(cell, png, script="palisade/layout.py"):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, axes = plt.subplots(figsize=(6.4, 6.4 * (y1 - y0) / (x1 - x0) + 0.3))
    draw_cell(axes, cell, script)
    axes.legend(loc="lower right", fontsize=7)
    figure.tight_layout()
    figure.savefig(png, dpi=110)


def prepare(out, devices, lengths=(), prefix="core"):
    """Makes the output's folder and the block's kit devices beside it; returns the devices' shapes, the
    rhigh piece cells by length and every device cell by name."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    devices_gds = out.with_name(out.stem + "_devices.gds")
    info, piece_names = make_devices(devices_gds, devices, lengths, prefix)
    cells = {cell.name: cell for cell in gdstk.read_gds(str(devices_gds)).cells}
    return info, {length: cells[name] for length, name in piece_names.items()}, cells


def write(drawing, out):
    """Writes the drawing's cell and every cell under it to a GDS file named out; returns the cell."""
    library = gdstk.Library(drawing.cell.name)
    library.add(drawing.cell, *drawing.cell.dependencies(True))
    library.write_gds(str(out))
    return drawing.cell


def command(build, doc, block, script):
    """Command line of a block's layout script: the GDS, its size and, with --png, its picture."""
    parser = argparse.ArgumentParser(description=doc.splitlines()[0])
    parser.add_argument("--out", default=str(ROOT / f"build/{block}.gds"))
    parser.add_argument("--png")
    args = parser.parse_args()
    cell = build(args.out)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{args.out}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
    if args.png:
        picture(cell, args.png, script=script)


def main():
    command(build, __doc__, "preamp_core", "palisade/layout.py")


if __name__ == "__main__":
    main()
