"""Layout of sr_latch: the set half drawn left of the axis and mirrored for the reset half.

Usage: python3 -m palisade.layout_sr_latch [--out build/sr_latch.gds] [--png doc/sr_latch.png]
"""

from .layout import METAL1, NWELL, POLY, Drawing, command, label, prepare, write
from .layout_strongarm import Wiring, climb, gate, place_device, place_tap

# kit devices, one variant each
DEVICES = {
    "n": ("nmos", {"w": "0.74u", "l": "0.13u", "ng": 1}),
    "buffer": ("pmos", {"w": "0.3u", "l": "0.13u", "ng": 1}),
    "p": ("pmos", {"w": "1.12u", "l": "0.13u", "ng": 1}),
    "ntap": ("ntap1", {"w": "1u", "l": "1u"}),
    "ptap": ("ptap1", {}),
}

# Set half from the outside in: each column is an NMOS under a PMOS on one poly line, as
# (PMOS variant, gate, NMOS stripes, PMOS stripes), left stripe first.
COLUMNS = [
    ("buffer", "s_b", ("vss", "s_mid"), ("vdd", "s_mid")),
    ("p", "s_mid", ("vss", "s_in"), ("vdd", "s_in")),
    ("p", "s_in", ("q", "set_mid"), ("vdd", "q")),
    ("p", "q_b", ("set_mid", "vss"), ("q", "vdd")),
]
OTHER = {"s_b": "r_b", "s_mid": "r_mid", "s_in": "r_in", "set_mid": "reset_mid", "q": "q_b", "q_b": "q"}

INNER = 0.6
PITCH = 1.81
WIDTH = 0.81
NMOS_Y = 0.0
TOP = NMOS_Y + 0.74

# Channel between the rows, from the bottom: the NMOS bridge between the NAND's series devices, the
# inverter outputs, q and q_b, which cross the axis on tracks of their own, and the PMOS bridge on the
# NAND output. A net's run reaches from its stripes to the column over the gate that it drives.
BRIDGE = {"n": (TOP + 0.2, TOP + 0.4)}
CHANNEL = {"s_mid": TOP + 0.8, "r_mid": TOP + 0.8, "s_in": TOP + 1.4, "r_in": TOP + 1.4, "q": TOP + 2.0,
           "q_b": TOP + 2.6}
PMOS_Y = TOP + 3.4
BRIDGE["p"] = (PMOS_Y - 0.4, PMOS_Y - 0.2)
GATE_Y = NMOS_Y - 1.1
VSS_Y = NMOS_Y + 0.37
VDD_Y = PMOS_Y + 1.12 + 0.5
TIE_X = INNER + len(COLUMNS) * WIDTH + (len(COLUMNS) - 1) * (PITCH - WIDTH) + 1.5
INPUT_END = TIE_X - 0.6
CROSS = len(COLUMNS) - 1

PORTS = ["vdd", "vss", "s_b", "r_b", "q", "q_b"]


def side_net(net, side):
    return net if side < 0 else OTHER.get(net, net)


def draw_column(drawing, cells, info, pmos, left, side, nets, index, taps):
    """One NMOS under its PMOS on one poly line, nets being (NMOS stripes, PMOS stripes); records each
    channel net's stripe x in taps and returns the x of the gate stub."""
    nmos_shape = place_device(drawing, cells, info, "n", left, NMOS_Y)
    pmos_shape = place_device(drawing, cells, info, pmos, left, PMOS_Y)
    poly_n, poly_p = nmos_shape["poly"][0], pmos_shape["poly"][0]
    drawing.box(POLY, poly_n[0], poly_n[3] - 0.05, poly_n[2], poly_p[1] + 0.05)

    for shape, stripe_nets, kind in ((nmos_shape, nets[0], "n"), (pmos_shape, nets[1], "p")):
        for stripe_x, net in zip(shape["stripes"], stripe_nets):
            net = side_net(net, side)
            edge = TOP if kind == "n" else PMOS_Y
            if net == "vss":
                drawing.via1(stripe_x, VSS_Y)
            elif net == "vdd":
                climb(drawing, stripe_x, shape["top"], VDD_Y)
            else:
                # The NAND's shared stripes are bridged to the neighbouring column, and its PMOS output
                # goes down to the channel from the cross-coupled column only.
                bridged = net in ("set_mid", "reset_mid") or (kind == "p" and net in ("q", "q_b"))
                if bridged:
                    low, high = BRIDGE[kind]
                    drawing.box(METAL1, stripe_x - 0.08, min(edge, low), stripe_x + 0.08, max(edge, high))
                    taps.setdefault(("bridge", kind, side), []).append(stripe_x)
                if not bridged or (kind == "p" and index == CROSS):
                    climb(drawing, stripe_x, edge, CHANNEL[net])
                    taps.setdefault(net, []).append(stripe_x)
    return gate(drawing, nmos_shape, NMOS_Y, GATE_Y, GATE_Y)


def build(out):
    info, _, cells = prepare(out, DEVICES, prefix="hold")
    drawing = Drawing("sr_latch")
    wiring = Wiring(drawing)
    taps, columns = {}, {}
    for side in (-1, 1):
        for index, (pmos, gate_net, nmos_nets, pmos_nets) in enumerate(COLUMNS):
            left = -INNER - WIDTH - (CROSS - index) * PITCH
            if side > 0:
                left = -left - WIDTH
                nmos_nets, pmos_nets = nmos_nets[::-1], pmos_nets[::-1]
            gate_net = side_net(gate_net, side)
            stub = draw_column(drawing, cells, info, pmos, left, side, (nmos_nets, pmos_nets), index, taps)

            # inputs on a run out to their label, the rest up on Metal3 to the channel
            if gate_net in ("s_b", "r_b"):
                wiring.run(stub, side * INPUT_END, GATE_Y)
            else:
                drawing.stack(gate_net, stub, GATE_Y)
                wiring.reach(gate_net, stub, GATE_Y)
                columns[gate_net] = stub

    # bridges, and each channel net from its stripes to its column
    for key, xs in taps.items():
        if key[0] == "bridge":
            low, high = BRIDGE[key[1]]
            drawing.box(METAL1, min(xs) - 0.08, low, max(xs) + 0.08, high)
            continue
        y = CHANNEL[key]
        for x in xs:
            wiring.run(x, columns[key], y)
        drawing.via2(columns[key], y)
        wiring.reach(key, columns[key], y)
    wiring.draw_columns()

    # rails and ties
    wiring.run(-TIE_X, TIE_X, VSS_Y)
    wiring.run(-TIE_X, TIE_X, VDD_Y)
    for side in (-1, 1):
        place_tap(drawing, cells, info, "ptap", side * TIE_X, VSS_Y)
        place_tap(drawing, cells, info, "ntap", side * TIE_X, VDD_Y)
    # The well stays under 3 um tall. The kit's deck grows an nBuLay of its own inside any well more
    # than 3 um wide, and in a 3.1 um well that left a strip narrower than NBL.a beside the ntap's.
    drawing.box(NWELL, -TIE_X - 0.9, PMOS_Y - 0.5, TIE_X + 0.9, VDD_Y + 0.75)

    places = {"vdd": (0.0, VDD_Y, 10), "vss": (0.0, VSS_Y, 10), "s_b": (-INPUT_END, GATE_Y, 10),
              "r_b": (INPUT_END, GATE_Y, 10), "q": (columns["q"], TOP + 1.0, 30), "q_b": (columns["q_b"], TOP + 1.0, 30)}
    for net in PORTS:
        label(drawing, net, *places[net])
    return write(drawing, out)


def main():
    command(build, __doc__, "sr_latch", "palisade/layout_sr_latch.py")


if __name__ == "__main__":
    main()
