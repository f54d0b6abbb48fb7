"""Layout of cmfb_amp: the kit's PCells in matched rows, wired with straight paths.

Usage: python3 -m palisade.layout_cmfb_amp [--out build/cmfb_amp.gds] [--png doc/cmfb_amp.png]
"""

from .layout import (NWELL, SPINE_PITCH, Drawing, command, draw_mixed_row, draw_row, draw_spines, label_spines,
                     merge_tracks, prepare, write)

# kit devices, one variant each
DEVICES = {
    "diode": ("pmos", {"w": "6u", "l": "1u", "ng": 3}),
    "output": ("pmos", {"w": "1u", "l": "1u", "ng": 1}),
    "pair": ("nmos", {"w": "4u", "l": "1u", "ng": 1}),
    "mirror": ("nmos", {"w": "0.3u", "l": "3u", "ng": 1}),
    "park": ("nmos", {"w": "0.3u", "l": "0.13u", "ng": 1}),
    "ntap": ("ntap1", {"w": "1u", "l": "1u"}),
    "ptap": ("ptap1", {}),
}

# a device is (source, drain, gate); S the sense side, R the reference side
ROWS = [
    dict(device="diode", tie="vdd", upper=["ref_d", "vdd", "sense_d"], lower=["ref_d", "sense_d"],
         order=[("vdd", "ref_d", "ref_d"), ("vdd", "sense_d", "sense_d"), ("vdd", "sense_d", "sense_d"),
                ("vdd", "ref_d", "ref_d")]),
    dict(short=[("output", ("vdd", "vcmfb", "sense_d")), ("output", ("vdd", "mirror_n", "ref_d"))], tie="vdd"),
    dict(short=[("park", ("vss", "vcmfb", "sleep")), ("mirror", ("vss", "vcmfb", "mirror_n")),
                ("mirror", ("vss", "mirror_n", "mirror_n"))], tie="vss"),
    dict(device="pair", tie="vss", upper=["sense_d", "ib_cmfb", "ref_d"], lower=["cm_sense", "vcm_ref"],
         order=[None, ("ib_cmfb", "sense_d", "cm_sense"), ("ib_cmfb", "ref_d", "vcm_ref"),
                ("ib_cmfb", "ref_d", "vcm_ref"), ("ib_cmfb", "sense_d", "cm_sense"), None]),
]
WELL_ROWS = 2

PORTS = ["vdd", "vss", "cm_sense", "vcm_ref", "ib_cmfb", "sleep", "vcmfb"]
# spines from the rows outward; the reference side's nodes go right, away from the sense side's, and
# mirror_n, whose pole costs the most phase, right beside its two short rows
LEFT = ["sense_d", "vcmfb", "sleep", "ib_cmfb", "cm_sense", "vcm_ref", "vdd", "vss"]
RIGHT = ["mirror_n", "ref_d"]


def spines(drawing, left):
    """An M3 spine per net left of the rows, or right of the net's own tracks, clear of the others, with
    every track drawn out to it."""
    placed, taken = {}, []
    for nets, step in ((LEFT, -SPINE_PITCH), (RIGHT, SPINE_PITCH)):
        for net in nets:
            # a spine reaches 0.3 um past its last track, so two one-track spines on neighbouring
            # tracks would meet on one line without the extra 0.4 um a side
            ys = [track[0] for track in drawing.tracks[net]]
            low, high = min(ys) - 0.4, max(ys) + 0.4
            x = left - 0.8 if step < 0 else max(track[2] for track in drawing.tracks[net]) + 0.8
            while any(abs(x - other) < SPINE_PITCH - 1e-6 and low <= other_high + 0.5 and other_low <= high + 0.5
                      for other, other_low, other_high in taken):
                x += step
            taken.append((x, low, high))
            placed[net] = x
    draw_spines(drawing, placed)
    return placed


def build(out):
    info, _, cells = prepare(out, DEVICES, prefix="cmfb")
    drawing = Drawing("cmfb_amp")

    # rows left-aligned at x = 0, the PMOS rows in one well
    top = 0.0
    placed_rows = []
    for index, row in enumerate(ROWS):
        if "short" in row:
            extent = draw_mixed_row(drawing, cells, info, row["short"], row["tie"], top, 0.0, clearance=0.6)
        else:
            extent = draw_row(drawing, cells, info, row, top, left=0.0)
        placed_rows.append(extent)
        top = extent["bottom"] - (0.6 if index + 1 < WELL_ROWS else 2.0 if index + 1 == WELL_ROWS else 0.8)
    wells = placed_rows[:WELL_ROWS]
    drawing.box(NWELL, min(r["left"] for r in wells) - 0.5, wells[-1]["bottom"] - 0.2,
                max(r["right"] for r in wells) + 0.5, wells[0]["top"] + 0.1)

    merge_tracks(drawing)
    placed = spines(drawing, 0.0)
    label_spines(drawing, placed, PORTS)

    return write(drawing, out)


def main():
    command(build, __doc__, "cmfb_amp", "palisade/layout_cmfb_amp.py")


if __name__ == "__main__":
    main()
