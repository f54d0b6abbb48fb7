"""Layout of cal_switch: the four switches mirror-symmetric about the cell's axis, and the cal inverter.

Usage: python3 -m palisade.layout_cal_switch [--out build/cal_switch.gds] [--png doc/cal_switch.png]
"""

from .layout import NWELL, Drawing, command, draw_mixed_row, label_spines, left_spines, merge_tracks, prepare, write

# kit devices, one variant each
DEVICES = {
    "switch": ("nmos", {"w": "2u", "l": "0.13u", "ng": 1}),
    "inv_n": ("nmos", {"w": "0.74u", "l": "0.13u", "ng": 1}),
    "inv_p": ("pmos", {"w": "1.12u", "l": "0.13u", "ng": 1}),
    "ntap": ("ntap1", {"w": "1u", "l": "1u"}),
    "ptap": ("ptap1", {}),
}

# The negative side is the positive side mirrored, stripe for stripe, so that each output has the
# same junctions and gate overlaps on the same sides.
SWITCHES = [
    ("switch", ("inp", "in_p", "cal_b")), ("switch", ("in_p", "inn", "cal")),
    ("switch", ("inn", "in_n", "cal")), ("switch", ("in_n", "inn", "cal_b")),
]
ROWS = [([("inv_p", ("vdd", "cal_b", "cal"))], "vdd"), (SWITCHES, "vss"), ([("inv_n", ("vss", "cal_b", "cal"))], "vss")]
PORTS = ["vdd", "vss", "inp", "inn", "cal", "in_p", "in_n"]


def build(out):
    info, _, cells = prepare(out, DEVICES, prefix="cal_device")
    drawing = Drawing("cal_switch")

    widths = []
    for items, _ in ROWS:
        widths.append(sum(info[key]["activ"][0][2] - info[key]["activ"][0][0] + 1.0 for key, _ in items) + 3.0)
    top, extents = 0.0, []
    for (items, tie), width in zip(ROWS, widths):
        extent = draw_mixed_row(drawing, cells, info, items, tie, top, round((max(widths) - width) / 2, 2))
        extents.append(extent)
        top = extent["bottom"] - (2.0 if tie == "vdd" else 0.6)

    pmos = extents[0]
    drawing.box(NWELL, pmos["left"] - 0.5, pmos["bottom"] - 0.2, pmos["right"] + 0.5, pmos["y0"] + pmos["height"] + 0.6)
    merge_tracks(drawing)

    label_spines(drawing, left_spines(drawing, -0.8), PORTS)

    return write(drawing, out)


def main():
    command(build, __doc__, "cal_switch", "palisade/layout_cal_switch.py")


if __name__ == "__main__":
    main()
