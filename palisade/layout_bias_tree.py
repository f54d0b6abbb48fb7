"""Layout of bias_tree: the kit's PCells in rows of mixed sizes, wired with straight paths.

Usage: python3 -m palisade.layout_bias_tree [--out build/bias_tree.gds] [--png doc/bias_tree.png]
"""

import gdstk

from .layout import (GAP, METAL1, METAL3, NWELL, TAP, TRACK_PITCH, Drawing, command, draw_mixed_row, label_spines,
                     left_spines, merge_tracks, prepare, spine_middle, write)

# kit devices, one variant each
DEVICES = {
    "mirror": ("nmos", {"w": "8u", "l": "2u", "ng": 1}),
    "cascode": ("nmos", {"w": "8u", "l": "0.5u", "ng": 1}),
    "foot": ("nmos", {"w": "2u", "l": "0.13u", "ng": 1}),
    "switch": ("nmos", {"w": "1u", "l": "0.13u", "ng": 1}),
    "ncas": ("nmos", {"w": "2.6u", "l": "0.18u", "ng": 1}),
    "inv_n": ("nmos", {"w": "0.74u", "l": "0.13u", "ng": 1}),
    "park_n": ("nmos", {"w": "0.3u", "l": "0.13u", "ng": 1}),
    "tail": ("pmos", {"w": "8u", "l": "1u", "ng": 1}),
    "load": ("pmos", {"w": "4u", "l": "0.5u", "ng": 1}),
    "pcas": ("pmos", {"w": "1u", "l": "0.13u", "ng": 1}),
    "inv_p": ("pmos", {"w": "1.12u", "l": "0.13u", "ng": 1}),
    "park_p": ("pmos", {"w": "0.3u", "l": "0.13u", "ng": 1}),
    "divider": ("rppd", {"w": "0.5u", "l": "58.375u", "b": 0}),
    "pcas_r": ("rppd", {"w": "0.5u", "l": "48.5u", "b": 0}),
    "ncas_r": ("rppd", {"w": "0.5u", "l": "41u", "b": 0}),
    "ntap": ("ntap1", {"w": "1u", "l": "1u"}),
    "ptap": ("ptap1", {}),
}

# rows from top to bottom, each a list of (device, (source, drain, gate)); every mirror device sits in
# the column of its cascode and over its own footer
PMOS = [
    ("park_p", ("vdd", "vb_pcas", "enable")), ("pcas", ("pcas_s", "vb_pcas", "vb_pcas")),
    ("load", ("vdd", "vb_ncas", "vb_pload")), ("load", ("vdd", "vb_pload", "vb_pload")),
    ("park_p", ("vdd", "vb_pload", "enable")), ("park_p", ("vdd", "vb_tail", "enable")),
    ("tail", ("vdd", "vb_tail", "vb_tail")), ("park_p", ("vdd", "ib_ref", "enable")),
    ("load", ("vdd", "cm_top", "sleep")), ("inv_p", ("vdd", "sleep", "enable")),
]
FOOTERS = [
    ("foot", ("vss", "pcas_foot", "enable")), ("foot", ("vss", "load_foot", "enable")),
    ("foot", ("vss", "diode1_foot", "enable")), ("foot", ("vss", "tail_foot", "enable")),
    ("foot", ("vss", "ref_foot", "enable")), ("foot", ("vss", "diode2_foot", "enable")),
    ("foot", ("vss", "cmfb_foot", "enable")), ("switch", ("vss", "ibias", "sleep")),
    ("park_n", ("vss", "mirror_g", "sleep")), ("park_n", ("vss", "vb_ncas", "sleep")),
    ("inv_n", ("vss", "sleep", "enable")), ("ncas", ("ncas_s", "vb_ncas", "vb_ncas")),
]
CASCODES = [
    ("cascode", ("load_c", "vb_pload", "ibias")), ("cascode", ("mirror_g", "ibias", "ibias")),
    ("cascode", ("tail_c", "vb_tail", "ibias")), ("cascode", ("ref_c", "ib_ref", "ibias")),
    ("cascode", ("mirror_g", "ibias", "ibias")),
]
# the tail and reference sinks between the two diodes, each over its own footer
MIRRORS = [
    ("mirror", ("pcas_foot", "vb_pcas", "mirror_g")), ("mirror", ("load_foot", "load_c", "mirror_g")),
    ("mirror", ("diode1_foot", "mirror_g", "mirror_g")), ("mirror", ("tail_foot", "tail_c", "mirror_g")),
    ("mirror", ("ref_foot", "ref_c", "mirror_g")), ("mirror", ("diode2_foot", "mirror_g", "mirror_g")),
    ("mirror", ("cmfb_foot", "ib_cmfb", "mirror_g")),
]
ROWS = [(PMOS, "vdd"), (CASCODES, "vss"), (MIRRORS, "vss"), (FOOTERS, "vss")]

# resistor chains: (piece, first net, tap after the middle piece or None, last net, pieces)
CHAINS = [("pcas_r", "vdd", None, "pcas_s", 2), ("ncas_r", "ncas_s", None, "vss", 2),
          ("divider", "cm_top", "vcm_ref", "vss", 16)]
PIECE_PITCH = 1.4
CHAIN_GAP = 2.0

PORTS = ["vdd", "vss", "ibias", "enable", "sleep", "vb_tail", "vb_pcas", "vb_pload", "vb_ncas", "ib_cmfb", "ib_ref",
         "vcm_ref"]
# inner nets that the error model and the benches name
NAMED = ["mirror_g", "ref_c", "tail_c", "diode1_foot", "diode2_foot", "ref_foot", "tail_foot"]
GAP = 1.0


def draw_chains(drawing, cells, info, left, top):
    """Series rppd pieces side by side with their bottoms level, joined alternately at the top and the
    bottom on M1; chain ends and taps drop to M2 tracks. Returns the lowest height used."""
    tallest = max(info[kind]["metal"][-1][3] - info[kind]["metal"][0][1] for kind, *_ in CHAINS)
    x, ends = left, []
    for kind, first, tap, last, count in CHAINS:
        low, high = info[kind]["metal"][0], info[kind]["metal"][-1]
        heads = []
        for k in range(count):
            origin_x, origin_y = x - low[0], top - tallest - low[1]
            drawing.place(cells[info[kind]["name"]], origin_x, origin_y)
            heads.append({end: (box[0] + origin_x, box[1] + origin_y, box[2] + origin_x, box[3] + origin_y)
                          for end, box in (("low", low), ("high", high))})
            x += PIECE_PITCH
        for k in range(count - 1):
            end = "high" if k % 2 == 0 else "low"
            a, b = heads[k][end], heads[k + 1][end]
            drawing.box(METAL1, a[0], a[1], b[2], a[3])
        ends.append((first, heads[0]["low"]))
        ends.append((last, heads[-1]["low"]))
        if tap:
            ends.append((tap, heads[count // 2 - 1]["low"]))
        x += CHAIN_GAP - PIECE_PITCH

    lowest = min(head[1] for _, head in ends)
    levels = {}
    for net, head in ends:
        levels.setdefault(net, lowest - 0.8 - TRACK_PITCH * len(levels))
        middle = (head[0] + head[2]) / 2
        drawing.box(METAL1, middle - 0.15, levels[net] - 0.15, middle + 0.15, head[3])
        drawing.via1(middle, levels[net])
        drawing.track(net, levels[net], middle - 0.2, middle + 0.2)
    return min(levels.values()) - 0.8


def name_net(drawing, net, x, y):
    """A bare text on Metal3, which names an inner net in the extraction without making it a port."""
    drawing.cell.add(gdstk.Label(net, (x, y), layer=METAL3[0], texttype=25))


def build(out):
    info, _, cells = prepare(out, DEVICES, prefix="bias")
    drawing = Drawing("bias_tree")

    top, extents = 0.0, []
    for items, tie in ROWS:
        extent = draw_mixed_row(drawing, cells, info, items, tie, top, 0.0)
        extents.append(extent)
        top = extent["bottom"] - (2.0 if tie == "vdd" else 0.6)

    # the PMOS row's well, with a tie at both ends
    pmos = extents[0]
    drawing.box(NWELL, pmos["left"] - 0.5, pmos["bottom"] - 0.2, pmos["right"] + 0.5, pmos["y0"] + pmos["height"] + 0.6)

    draw_chains(drawing, cells, info, TAP, top - 0.6)
    merge_tracks(drawing)

    placed = left_spines(drawing, -0.8)
    label_spines(drawing, placed, PORTS)
    for net in NAMED:
        name_net(drawing, net, placed[net], spine_middle(drawing, net))

    return write(drawing, out)


def main():
    command(build, __doc__, "bias_tree", "palisade/layout_bias_tree.py")


if __name__ == "__main__":
    main()
