"""Layout of trim_dac: the unit sources in one common-centroid array, the switches and inverters below it.

Usage: python3 -m palisade.layout_dac [--out build/trim_dac.gds] [--png doc/trim_dac.png]
"""

from .layout import (METAL1, NWELL, POLY, SPINE_PITCH, Drawing, command, draw_gate, draw_spines, label, merge_tracks, prepare,
                     write)

BITS = 6

# kit devices: unit groups of one to four fingers, switches of each width, inverter halves
DEVICES = {
    **{f"unit{count}": ("pmos", {"w": f"{0.5 * count:g}u", "l": "4u", "ng": count}) for count in (1, 2, 3, 4)},
    **{f"switch{width}": ("pmos", {"w": f"{width / 10:g}u", "l": "0.13u", "ng": 1}) for width in (3, 6, 12, 24, 48)},
    "ninv": ("nmos", {"w": "0.3u", "l": "0.13u", "ng": 1}),
    "pinv": ("pmos", {"w": "0.6u", "l": "0.13u", "ng": 1}),
    "ntap": ("ntap1", {"w": "1u", "l": "1u"}),
    "ptap": ("ptap1", {}),
}

# Unit array, five rows of 13 units. Digits are bits, "a" and "b" the rounding pair (xpuh1 and
# xpuh2), and runs of one bit are one PCell. The bottom two rows are the top two turned about the
# centre, so every bit's units, and the rounding pair, are centred on the bit 0 unit.
TOP_ROWS = ["5555 44 3 2 3 4 555", "44 555 3 4 2 4 5555"]
MIDDLE_ROW = "55 4 3 1 a 0 b 1 3 4 55"


def rotated(row):
    return " ".join(group[::-1] for group in reversed(row.split()))


ARRAY = TOP_ROWS + [MIDDLE_ROW] + [rotated(row) for row in reversed(TOP_ROWS)]

# switch widths in units of 0.1 um, and the inverters' inputs
SWITCH_WIDTH = {5: 48, 4: 24, 3: 12, 2: 6, 1: 3, 0: 3, "h": 3}
INPUTS = [f"code{k}" for k in range(BITS)] + ["round"]

PORTS = ["vdd", "vss", "vb_dac", *[f"code{k}" for k in reversed(range(BITS))], "round", "fold_p", "fold_n"]

GAP = 1.0
DUMMY_SPACE = 0.1
EDGE = 1.0
PITCH = 0.6
ROW_PITCH = 8.6


def groups(row):
    """(net of the drain stripes, net of the source stripes, fingers) of each PCell in a row."""
    found = []
    for group in row.split():
        if group == "a":
            found.append(("stack", "vdd", 1))
        elif group == "b":
            found.append(("sourceh", "stack", 1))
        else:
            found.append((f"source{group[0]}", "vdd", len(group)))
    return found


def draw_strip(drawing, cells, info, items, x, y0, upper, gates, tie):
    """Places devices left to right from x with their active areas' bottom at y0, a tap and
    one gap beyond each end. An item is (device, source, drain, gate), or ("poly", None) for a
    dummy gate on field at either end, tied to `tie`. Stripes climb on Metal1 to their net's
    track in `upper`, gates reach theirs in `gates` below the row."""
    tie_y = min(gates.values()) - 0.9
    tap = "ntap" if tie == "vdd" else "ptap"
    taps = [x + EDGE / 2]
    x += EDGE + GAP
    for index, (key, *nets) in enumerate(items):
        if key == "poly":
            # A dummy gate needs no diffusion of its own. On field it sits as close to the end
            # finger as the gate pitch inside a PCell, and Magic extracts no device from it.
            if index:
                x -= GAP - DUMMY_SPACE
            gate = info["unit1"]["poly"][0]
            poly = [(x, y0 + gate[1], x + gate[2] - gate[0], y0 + gate[3])]
            drawing.box(POLY, *poly[0])
            draw_gate(drawing, poly, [], y0, tie, tie_y, dummy=False)
            x += gate[2] - gate[0] + (GAP if index else DUMMY_SPACE)
            continue
        device = info[key]
        activ = device["activ"][0]
        origin = x - activ[0]
        drawing.place(cells[device["name"]], origin, y0 - activ[1])
        poly = [(p[0] + origin, p[1] + y0, p[2] + origin, p[3] + y0) for p in device["poly"]]
        metal = [(m[0] + origin, m[1] + y0, m[2] + origin, m[3] + y0) for m in device["metal"]]
        source, drain, gate = nets
        draw_gate(drawing, poly, metal, y0, gate, gates[gate], dummy=False)
        for k, stripe in enumerate(metal):
            net = source if k % 2 == 0 else drain
            middle = (stripe[0] + stripe[2]) / 2
            drawing.box(METAL1, stripe[0], stripe[3] - 0.1, stripe[2], upper[net] + 0.1)
            drawing.via1(middle, upper[net])
            drawing.track(net, upper[net], middle - 0.2, middle + 0.2)
        x += activ[2] - activ[0] + GAP
        taps.append(x - GAP / 2)
    taps[-1] = x + EDGE / 2

    # taps at both ends and under the gaps, kept apart for the n-taps' buried layer (NBL.b)
    metal = info[tap]["metal"][0]
    kept = [taps[0]]
    for middle in taps[1:-1]:
        if middle - kept[-1] >= 3.5 and taps[-1] - middle >= 3.5:
            kept.append(middle)
    for middle in kept + taps[-1:]:
        drawing.place(cells[info[tap]["name"]], middle - (metal[0] + metal[2]) / 2, tie_y - (metal[1] + metal[3]) / 2)
        drawing.via1(middle, tie_y)
        drawing.track(tie, tie_y, middle - 0.2, middle + 0.2)


def tracks_above(y, nets):
    return {net: y + PITCH * (k + 1) for k, net in enumerate(nets)}


def tracks_below(y, nets):
    return {net: y - 1.1 - PITCH * k for k, net in enumerate(nets)}


def spines(drawing, left):
    """An M3 spine for every net with tracks at more than one height, left of x = left; the
    tracks run out to their spine. Returns the spine x of each net."""
    placed = {}
    for net, pieces in sorted(drawing.tracks.items()):
        if len({round(y, 4) for y, _, _ in pieces}) > 1 or net in PORTS:
            placed[net] = left - 1.0 - SPINE_PITCH * len(placed)
    draw_spines(drawing, placed)
    return placed


def build(out):
    info, _, cells = prepare(out, DEVICES, prefix="dac")
    drawing = Drawing("trim_dac")

    # unit array, every row centred on x = 0, a dummy gate at each end
    gate = info["unit1"]["poly"][0]

    def width(row):
        found = groups(row)
        devices = sum(info[f"unit{count}"]["activ"][0][2] for _, _, count in found)
        return 2 * (EDGE + GAP + gate[2] - gate[0] + DUMMY_SPACE) + devices + GAP * (len(found) - 1)

    y0 = 0.0
    bottoms = []
    for row in ARRAY:
        items = [("poly", None)]
        nets = ["vdd"]
        for drain, source, count in groups(row):
            items.append((f"unit{count}", source, drain, "vb_dac"))
            nets += [net for net in (drain, source) if net not in nets]
        items.append(("poly", None))
        upper = tracks_above(y0 + 0.5, nets)
        draw_strip(drawing, cells, info, items, -width(row) / 2, y0, upper, tracks_below(y0, ["vb_dac"]), "vdd")
        bottoms.append(y0)
        y0 -= ROW_PITCH
    array_left = -max(width(row) for row in ARRAY) / 2

    # switch pairs, bit 5 first; the rounding pair steers to fold_p when round is high
    pairs = [(f"source{k}", "fold_p", f"code{k}", "fold_n", f"code{k}_b", SWITCH_WIDTH[k]) for k in reversed(range(BITS))]
    pairs.append(("sourceh", "fold_p", "round_b", "fold_n", "round", SWITCH_WIDTH["h"]))
    items, gate_nets = [], []
    for source, plus, plus_gate, minus, minus_gate, size in pairs:
        items += [(f"switch{size}", source, plus, plus_gate), (f"switch{size}", source, minus, minus_gate)]
        gate_nets += [plus_gate, minus_gate]
    tallest = max(info[f"switch{size}"]["activ"][0][3] for *_, size in pairs)
    sources = [source for source, *_ in pairs]
    y0 = bottoms[-1] - 2.0 - 1.2 - PITCH * (len(sources) + 2) - tallest
    upper = tracks_above(y0 + tallest, ["fold_p", "fold_n"] + sources)
    gates = tracks_below(y0, gate_nets)
    draw_strip(drawing, cells, info, items, array_left, y0, upper, gates, "vdd")

    # inverters, PMOS then NMOS, one for each code line and the round line
    outputs = [f"{net}_b" for net in INPUTS]
    y0 = min(gates.values()) - 0.9 - 1.2 - PITCH * (len(outputs) + 1) - 0.6
    upper = tracks_above(y0 + 0.6, ["vdd"] + outputs)
    gates = tracks_below(y0, INPUTS)
    draw_strip(drawing, cells, info, [("pinv", "vdd", out, net) for net, out in zip(INPUTS, outputs)],
               array_left, y0, upper, gates, "vdd")
    well_bottom = min(gates.values()) - 0.9 - 1.0
    y0 = min(gates.values()) - 0.9 - 0.6 - PITCH * (len(outputs) + 1) - 0.3
    upper = tracks_above(y0 + 0.3, ["vss"] + outputs)
    gates = tracks_below(y0, INPUTS)
    draw_strip(drawing, cells, info, [("ninv", "vss", out, net) for net, out in zip(INPUTS, outputs)],
               array_left, y0, upper, gates, "vss")

    merge_tracks(drawing)
    well_top = max(y for pieces in drawing.tracks.values() for y, _, _ in pieces) + 0.5
    drawing.box(NWELL, array_left - 0.5, well_bottom, -array_left + 0.5, well_top)
    placed = spines(drawing, array_left)

    # port labels on the spines
    for net in PORTS:
        ys = [y for y, _, _ in drawing.tracks[net]]
        label(drawing, net, placed[net], (min(ys) + max(ys)) / 2, 30)

    return write(drawing, out)


def main():
    command(build, __doc__, "trim_dac", "palisade/layout_dac.py")


if __name__ == "__main__":
    main()
