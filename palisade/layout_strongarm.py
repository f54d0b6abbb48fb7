"""Layout of strongarm: one half drawn left of the axis and mirrored, the clock devices on the axis.

Usage: python3 -m palisade.layout_strongarm [--out build/strongarm.gds] [--png doc/strongarm.png]
"""

from .layout import METAL1, METAL2, METAL3, NWELL, TRACK, Drawing, command, draw_gate, label, prepare, write

# kit devices, one variant each
DEVICES = {
    "tail": ("nmos", {"w": "2u", "l": "0.13u", "ng": 1}),
    "pair": ("nmos", {"w": "2u", "l": "0.5u", "ng": 1}),
    "ncross": ("nmos", {"w": "1u", "l": "0.13u", "ng": 1}),
    "pcross": ("pmos", {"w": "2u", "l": "0.13u", "ng": 1}),
    "precharge": ("pmos", {"w": "0.5u", "l": "0.13u", "ng": 1}),
    "ntap": ("ntap1", {"w": "1u", "l": "1u"}),
    "ptap": ("ptap1", {}),
}

# Left half: (device, active area's left edge, its bottom, (left stripe, right stripe, gate), via heights of
# the two stripes, gate track of the left and of the right device). The right half is this turned about
# x = 0 with _p and _n exchanged. A stripe with no via height climbs to the vdd rail.
# The cross-coupled gates cross the axis on two tracks, one for each side, so every stub runs down to the
# lower one and both output columns reach it, which keeps the two outputs' wiring alike.
INNER = 1.3
HALF = [
    ("pair", -INNER - 1.18, 3.0, ("x_p", "tail", "in_p"), (4.0, 4.0), (1.9, 1.9)),
    ("ncross", -INNER - 0.81, 7.7, ("x_p", "out_p", "out_n"), (7.95, 8.45), (6.6, 6.0)),
    ("pcross", -INNER - 0.81, 11.1, ("vdd", "out_p", "out_n"), (11.6, 12.6), (9.4, 10.0)),
    ("precharge", -INNER - 0.81, 14.7, ("vdd", "out_p", "clk"), (None, 14.95), (13.6, 13.6)),
    ("precharge", -INNER - 2.62, 14.7, ("x_p", "vdd", "clk"), (14.95, None), (13.6, 13.6)),
]
TAIL = ("tail", -0.405, 0.0, ("vss", "tail", "clk"), (1.0, 4.0), -1.1)

# Vertical Metal3 lines and the rails. The clock has a column on each side, clear of the outputs. With one
# column on the axis it coupled 0.07 fF more to out_p than to out_n, which shifted the latch's trip point
# by 2.4 mV at slow.
COLUMN = {"x_p": -4.3, "x_n": 4.3, "out_p": -0.8, "out_n": 0.8, "clk": 3.0}
VSS_Y = 1.0
VDD_Y = 16.0
TIE_X = 5.1
NTAP_Y = 11.6
WELL_BOTTOM = 9.1
INPUT_END = 4.4

PORTS = {"vdd": (0.0, VDD_Y, 10), "vss": (-4.6, VSS_Y, 10), "clk": (-3.0, 0.4, 30), "in_p": (-INPUT_END, 1.9, 10),
         "in_n": (INPUT_END, 1.9, 10), "out_p": (-0.8, 11.0, 30), "out_n": (0.8, 11.0, 30)}
INTERNAL = {"x_p": (-4.3, 9.0, 30), "x_n": (4.3, 9.0, 30), "tail": (-0.8, 4.0, 10)}

VIA_REACH = 0.15


def mirrored(net):
    """The other side's net: every _p becomes _n and every _n becomes _p."""
    if net.endswith("_p"):
        return net[:-2] + "_n"
    return net[:-2] + "_p" if net.endswith("_n") else net


def place_device(drawing, cells, info, key, left, bottom):
    """Places a device with its active area's lower left corner at (left, bottom); returns the x of its two
    stripes, its poly and Metal1 in place, and its top."""
    device = info[key]
    activ = device["activ"][0]
    x, y = left - activ[0], bottom - activ[1]
    drawing.place(cells[device["name"]], x, y)
    poly = [(p[0] + x, p[1] + y, p[2] + x, p[3] + y) for p in device["poly"]]
    metal = [(m[0] + x, m[1] + y, m[2] + x, m[3] + y) for m in device["metal"]]
    return dict(stripes=[(m[0] + m[2]) / 2 for m in metal], poly=poly, metal=metal,
                top=bottom + activ[3] - activ[1])


def place_tap(drawing, cells, info, key, x, y):
    """A tie centred at (x, y), with a via up to Metal2."""
    metal = info[key]["metal"][0]
    drawing.place(cells[info[key]["name"]], x - (metal[0] + metal[2]) / 2, y - (metal[1] + metal[3]) / 2)
    drawing.via1(x, y)


class Wiring:
    """Metal2 runs between two x at one height and Metal3 columns joining the runs of a net."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.columns = {}

    def run(self, x0, x1, y):
        low, high = min(x0, x1) - VIA_REACH, max(x0, x1) + VIA_REACH
        # minimum area
        if high - low < 0.6:
            middle = (low + high) / 2
            low, high = middle - 0.3, middle + 0.3
        self.drawing.box(METAL2, low, y - TRACK / 2, high, y + TRACK / 2)

    def to_column(self, net, x, y, column_x):
        """From a via at (x, y) on Metal2 to the net's column."""
        self.run(x, column_x, y)
        self.drawing.via2(column_x, y)
        self.columns.setdefault((net, column_x), []).append(y)

    def reach(self, net, column_x, y):
        """Runs the net's column on to height y, with no via there."""
        self.columns.setdefault((net, column_x), []).append(y)

    def draw_columns(self):
        for (_, x), ys in self.columns.items():
            self.drawing.box(METAL3, x - 0.15, min(ys) - 0.3, x + 0.15, max(ys) + 0.3)


def gate(drawing, shape, bottom, track_y, stub_bottom):
    """The kit gate contact under the fingers, with a stub down to stub_bottom and a via at track_y; returns
    the stub's x."""
    draw_gate(drawing, shape["poly"], shape["metal"], bottom, None, track_y, dummy=False)
    stub = (shape["poly"][0][0] + shape["poly"][-1][2]) / 2
    drawing.box(METAL1, stub - 0.15, stub_bottom - 0.15, stub + 0.15, track_y)
    return stub


def climb(drawing, x, y0, y1):
    """Metal1 up a stripe to a via."""
    drawing.box(METAL1, x - 0.08, min(y0, y1), x + 0.08, max(y0, y1))
    drawing.via1(x, y1)


def draw_half(drawing, wiring, cells, info, side):
    """One half of the latch; side is -1 for the left half as listed and 1 for its mirror."""
    for key, left, bottom, nets, vias, gate_y in HALF:
        if side > 0:
            activ = info[key]["activ"][0]
            left = -left - (activ[2] - activ[0])
            nets = (mirrored(nets[1]), mirrored(nets[0]), mirrored(nets[2]))
            vias = vias[::-1]
        shape = place_device(drawing, cells, info, key, left, bottom)

        # stripes to their columns, or up to the vdd rail; the tail stripes meet on one run later
        for stripe_x, net, via_y in zip(shape["stripes"], nets[:2], vias):
            if via_y is None:
                climb(drawing, stripe_x, shape["top"], VDD_Y)
                continue
            drawing.via1(stripe_x, via_y)
            if net != "tail":
                wiring.to_column(net, stripe_x, via_y, side * TIE_X if net == "vdd" else COLUMN[net])

        # gate: the inputs end on a run of their own, the rest go to a column
        track_y = gate_y[0] if side < 0 else gate_y[1]
        stub = gate(drawing, shape, bottom, track_y, min(gate_y))
        if nets[2].startswith("in"):
            wiring.run(stub, side * INPUT_END, track_y)
        elif nets[2] == "clk":
            wiring.to_column("clk", stub, track_y, side * COLUMN["clk"])
        else:
            wiring.to_column(nets[2], stub, track_y, COLUMN[nets[2]])
            wiring.reach(nets[2], COLUMN[nets[2]], min(gate_y))


def build(out):
    info, _, cells = prepare(out, DEVICES, prefix="latch")
    drawing = Drawing("strongarm")
    wiring = Wiring(drawing)
    for side in (-1, 1):
        draw_half(drawing, wiring, cells, info, side)

    # tail switch on the axis: its drain climbs to the pair's common run
    key, left, bottom, nets, vias, gate_y = TAIL
    shape = place_device(drawing, cells, info, key, left, bottom)
    source_x, drain_x = shape["stripes"]
    drawing.via1(source_x, vias[0])
    climb(drawing, drain_x, shape["top"], vias[1])
    wiring.run(-INNER - 0.15, INNER + 0.15, vias[1])
    stub = gate(drawing, shape, bottom, gate_y, gate_y)
    for side in (-1, 1):
        wiring.to_column("clk", stub, gate_y, side * COLUMN["clk"])

    # rails and ties
    wiring.run(-TIE_X, TIE_X, VSS_Y)
    wiring.run(-TIE_X, TIE_X, VDD_Y)
    for side in (-1, 1):
        place_tap(drawing, cells, info, "ptap", side * TIE_X, VSS_Y)
        place_tap(drawing, cells, info, "ntap", side * TIE_X, NTAP_Y)
        wiring.columns[("vdd", side * TIE_X)].append(VDD_Y)
        drawing.via2(side * TIE_X, VDD_Y)
    wiring.draw_columns()
    drawing.box(NWELL, -TIE_X - 0.9, WELL_BOTTOM, TIE_X + 0.9, VDD_Y + 0.8)

    for net, (x, y, layer) in {**PORTS, **INTERNAL}.items():
        label(drawing, net, x, y, layer)
    return write(drawing, out)


def main():
    command(build, __doc__, "strongarm", "palisade/layout_strongarm.py")


if __name__ == "__main__":
    main()
