"""Layout of trim_ref: the kit's PCells in matched rows, wired with straight paths.

Usage: python3 -m palisade.layout_ref [--out build/trim_ref.gds] [--png doc/trim_ref.png]
"""

from .layout import (METAL1, NWELL, TAP, TRACK_PITCH, Drawing, clear_spine, command, draw_gate, draw_row, draw_spines,
                     label_spines, merge_tracks, prepare, write)

# kit devices, one variant each
DEVICES = {
    "mirror": ("pmos", {"w": "3.9u", "l": "4u", "ng": 1}),
    "replica": ("pmos", {"w": "20.8u", "l": "2u", "ng": 1}),
    "unit": ("pmos", {"w": "0.5u", "l": "4u", "ng": 1}),
    "subtract": ("nmos", {"w": "7u", "l": "9u", "ng": 1}),
    "copy": ("nmos", {"w": "9u", "l": "9u", "ng": 1}),
    "cascode": ("nmos", {"w": "7.8u", "l": "1u", "ng": 1}),
    "step": ("rppd", {"w": "0.5u", "l": "12.425u", "b": 0}),
    "level": ("rhigh", {"w": "0.5u", "l": "17u", "b": 0}),
    "ntap": ("ntap1", {"w": "1u", "l": "1u"}),
    "ptap": ("ptap1", {}),
}

# reference mirror fingers of 1 uA: R the diode, T the replica's tail, D the step's drive, B the cascode's bias
R = ("vdd", "ib_ref", "ib_ref")
T = ("vdd", "common", "ib_ref")
D = ("vdd", "g2", "ib_ref")
B = ("vdd", "cas_g", "ib_ref")
# replica pair: P the plus side (gate g1, drain y), M the minus side
P = ("common", "y", "g1")
M = ("common", "x", "g2")
# NMOS mirrors: S the subtraction diode, C its copy, F the difference diode, O the copy into the unit diode
S = ("vss", "x", "x")
C = ("vss", "y", "x")
F = ("vss", "y", "y")
O = ("vss", "out_low", "y")
# cascode row: K the copy's cascode, G a finger of its bias diode
K = ("out_low", "vb_dac", "cas_g")
G = ("bias0", "cas_g", "cas_g")

# rows from top to bottom; None is a dummy tied to the row's tie net
ROWS = [
    dict(device="mirror", tie="vdd", upper=["vdd", "ib_ref", "common", "g2"], lower=["ib_ref"],
         order=[T, R, T, D, T, R, T]),
    dict(device="mirror", tie="vdd", upper=["vdd", "ib_ref", "common", "cas_g"], lower=["ib_ref"],
         order=[B, T, R, T, R, T, R, T, B]),
    dict(device="replica", tie="vdd", upper=["y", "common", "x"], lower=["g1", "g2"],
         order=[None, P, M, M, P, P, M, M, P, None]),
    "units",
    dict(device="subtract", tie="vss", upper=["x", "vss", "y"], lower=["x", "y"],
         order=[None, S, C, F, None]),
    dict(device="copy", tie="vss", upper=["vss", "out_low"], lower=["y"], order=[O], centre=True),
    dict(device="subtract", tie="vss", upper=["x", "vss", "y"], lower=["x", "y"],
         order=[None, F, C, S, None]),
    dict(device="cascode", tie="vss", upper=["out_low", "vb_dac", "cas_g", "bias0"], lower=["cas_g"],
         order=[G, K, G], centre=True),
]
UNITS = 5
WELL_ROWS = 4
WELL_TIES = [11.0, 22.0, 33.0]
WELL_TIE_Y = 1.0
MIDDLE_TIES = [4, 6]

# resistor pieces left to right: (device, net at the bottom, joined to the next piece at the top or bottom)
PIECES = [("step", "g2", "top"), ("step", None, "bottom"), ("step", None, "top"), ("step", "g1", "bottom"),
          ("level", "g1", "top"), ("level", None, "bottom"), ("level", None, "top"), ("level", "vss", None),
          ("step", "bias0", "top")] + [("step", None, "bottom" if k % 2 == 0 else "top") for k in range(18)] + [("step", "vss", None)]
PIECE_PITCH = {"step": 1.4, "level": 1.4}
KIND_GAP = 2.0

PORTS = ["vdd", "vss", "ib_ref", "vb_dac"]
NETS = ["vdd", "ib_ref", "common", "cas_g", "g2", "g1", "y", "x", "vb_dac", "out_low", "bias0", "vss"]


def draw_units(drawing, cells, info, top, left):
    """Diode-connected units too short for two tracks over them: each stripe climbs on M1 to its
    net's track above the row. Returns the row's extent."""
    device = info["unit"]
    activ = device["activ"][0]
    width, height = activ[2] - activ[0], activ[3] - activ[1]
    drain_y = top - 0.4
    source_y = drain_y - TRACK_PITCH
    y0 = source_y - 0.6 - height
    gate_y = y0 - 1.1
    tie_y = gate_y - TRACK_PITCH
    x = left + TAP + 1.0
    for _ in range(UNITS):
        origin = x - activ[0]
        drawing.place(cells[device["name"]], origin, y0 - activ[1])
        poly = [(p[0] + origin, p[1], p[2] + origin, p[3]) for p in device["poly"]]
        metal = [(m[0] + origin, m[1] + y0 - activ[1], m[2] + origin, m[3] + y0 - activ[1]) for m in device["metal"]]
        draw_gate(drawing, poly, metal, y0, "vb_dac", gate_y, dummy=False)
        for k, stripe in enumerate(metal):
            net, track_y = ("vdd", source_y) if k % 2 == 0 else ("vb_dac", drain_y)
            middle = (stripe[0] + stripe[2]) / 2
            drawing.box(METAL1, middle - 0.08, stripe[1], middle + 0.08, track_y + 0.1)
            drawing.via1(middle, track_y)
            drawing.track(net, track_y, middle - 0.2, middle + 0.2)
        x += width + 1.0
    right = x - 1.0 + 1.0 + TAP
    for tap_x in (left, right - TAP):
        metal = info["ntap"]["metal"][0]
        drawing.place(cells[info["ntap"]["name"]], tap_x + TAP / 2 - (metal[0] + metal[2]) / 2, tie_y - (metal[1] + metal[3]) / 2)
        drawing.via1(tap_x + TAP / 2, tie_y)
        drawing.track("vdd", tie_y, tap_x + TAP / 2 - 0.2, tap_x + TAP / 2 + 0.2)
    return dict(left=left, right=right, top=top, bottom=tie_y - 0.8)


def ties(drawing, cells, info, tap, net, y, xs):
    """Extra well or substrate ties on a track at height y."""
    metal = info[tap]["metal"][0]
    for x in xs:
        drawing.place(cells[info[tap]["name"]], x - (metal[0] + metal[2]) / 2, y - (metal[1] + metal[3]) / 2)
        drawing.via1(x, y)
        drawing.track(net, y, x - 0.2, x + 0.2)


def row_span(info, row):
    device = info[row["device"]]
    activ = device["activ"][0]
    count = len(row["order"])
    return 2 * (TAP + 1.0) + count * (activ[2] - activ[0]) + (count - 1) * 1.0


def draw_resistors(drawing, cells, info, left, top):
    """Series pieces side by side under the rows, their bottoms level, heads joined on M1 and the
    ends taken down to M2 tracks."""
    tallest = max(info[kind]["metal"][-1][3] - info[kind]["metal"][0][1] for kind, _, _ in PIECES)
    pieces, x, previous = [], left, None
    for kind, _, _ in PIECES:
        if previous is not None:
            x += PIECE_PITCH[kind] if kind == previous else KIND_GAP
        # the two M1 boxes are the heads, and the body runs between them
        low, high = info[kind]["metal"][0], info[kind]["metal"][-1]
        origin_x, origin_y = x - low[0], top - tallest - low[1]
        drawing.place(cells[info[kind]["name"]], origin_x, origin_y)
        pieces.append({end: [box[0] + origin_x, box[1] + origin_y, box[2] + origin_x, box[3] + origin_y]
                       for end, box in (("low", low), ("high", high))})
        previous = kind
        x = pieces[-1]["low"][2]

    # joins
    for index, (_, _, join) in enumerate(PIECES[:-1]):
        a, b = pieces[index], pieces[index + 1]
        if join == "top":
            if abs(a["high"][1] - b["high"][1]) > 1e-6:
                raise ValueError("pieces joined at the top must have their heads level")
            drawing.box(METAL1, a["high"][0], a["high"][1], b["high"][2], a["high"][3])
        elif join == "bottom":
            drawing.box(METAL1, a["low"][0], a["low"][1], b["low"][2], a["low"][3])

    # chain ends down to tracks, one height per net
    lowest = min(piece["low"][1] for piece in pieces)
    levels = {}
    for index, (_, net, _) in enumerate(PIECES):
        if net is None or (index > 0 and PIECES[index - 1][1] == net):
            continue
        levels.setdefault(net, lowest - 0.8 - TRACK_PITCH * len(levels))
        head = pieces[index]["low"]
        middle = (head[0] + head[2]) / 2
        drawing.box(METAL1, middle - 0.15, levels[net] - 0.15, middle + 0.15, head[3])
        drawing.via1(middle, levels[net])
        drawing.track(net, levels[net], middle - 0.2, middle + 0.2)
    return min(levels.values()) - 0.8


def spines(drawing, left):
    """An M3 spine per net left of the rows, clear of the others, with every track drawn out to it."""
    placed, taken = {}, []
    for net in NETS:
        ys = [track[0] for track in drawing.tracks[net]]
        low, high = min(ys), max(ys)
        x = clear_spine(left - 0.8, low, high, taken)
        taken.append((x, low, high))
        placed[net] = x
    draw_spines(drawing, placed)
    return placed


def build(out):
    info, _, cells = prepare(out, DEVICES, prefix="ref")
    drawing = Drawing("trim_ref")

    # rows left-aligned at x = 0, or centred on the widest
    width = max(row_span(info, row) for row in ROWS if row != "units")
    top = 0.0
    placed_rows = []
    for index, row in enumerate(ROWS):
        if row == "units":
            extent = draw_units(drawing, cells, info, top, 0.0)
        else:
            left = round((width - row_span(info, row)) / 2, 2) if row.get("centre") else 0.0
            extent = draw_row(drawing, cells, info, row, top, left=left)
        placed_rows.append(extent)
        top = extent["bottom"] - (0.6 if index + 1 < WELL_ROWS else 2.0 if index + 1 == WELL_ROWS else 0.8)

    # one well over the PMOS rows, with ties along its top edge, as the mirror rows are too long
    # for LU.a with ties at their ends alone
    wells = placed_rows[:WELL_ROWS]
    ties(drawing, cells, info, "ntap", "vdd", WELL_TIE_Y, WELL_TIES)

    # the mirror rows are too long for LU.b with ties at their ends alone
    for index in MIDDLE_TIES:
        row, extent = ROWS[index], placed_rows[index]
        activ = info[row["device"]]["activ"][0]
        pitch = activ[2] - activ[0] + 1.0
        gaps = [extent["left"] + TAP + 1.0 + (k + 1) * pitch - 0.5 for k in (1, 2)]
        ties(drawing, cells, info, "ptap", "vss", extent["bottom"] + 0.8, [round(x, 2) for x in gaps])
    drawing.box(NWELL, min(r["left"] for r in wells) - 0.5, wells[-1]["bottom"] - 0.2,
                max(r["right"] for r in wells) + 0.5, WELL_TIE_Y + 1.0)

    draw_resistors(drawing, cells, info, 1.0, top - 0.6)
    merge_tracks(drawing)
    placed = spines(drawing, 0.0)
    label_spines(drawing, placed, PORTS)

    return write(drawing, out)


def main():
    command(build, __doc__, "trim_ref", "palisade/layout_ref.py")


if __name__ == "__main__":
    main()
