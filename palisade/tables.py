"""gm/ID, latch regeneration and summing resistor tables for the palisade devices, swept in ngspice.

Usage: python3 -m palisade.tables [--corner typ] [--out build/tables]
"""

import argparse
import math
from pathlib import Path

import numpy as np

from . import spice

LENGTHS_UM = [0.13, 0.26, 0.5, 1.0, 2.0, 4.0]
WIDTH_UM = 4.0
VDS = 0.3
LATCH_WIDTHS_UM = [0.5, 1.0, 2.0, 4.0]
LATCH_LOAD_F = 5e-15
GMID_POINTS = [8, 12, 16, 20]
SUMMING_SEGMENTS = 4
SUMMING_TEMPS = [-40, 27, 125]


def gmid_deck(corner, device, length):
    sign = 1 if device == "nmos" else -1
    name = f"n.xm1.nsg13_lv_{device}"
    return f"""* gm/ID sweep {device} L={length}u
{spice.header(corner)}
vd d 0 {sign * VDS}
vg g 0 0
xm1 d g 0 0 sg13_lv_{device} w={WIDTH_UM}u l={length}u as={WIDTH_UM * 0.34}p ad={WIDTH_UM * 0.34}p ps={2 * WIDTH_UM + 0.68}u pd={2 * WIDTH_UM + 0.68}u
.control
save @{name}[ids] @{name}[gm] @{name}[gds] @{name}[cgg]
dc vg 0 {sign * 1.1} {sign * 0.005}
wrdata sweep.txt abs(@{name}[ids]) @{name}[gm] @{name}[gds] @{name}[cgg]
.endc
.end
"""


def sweep(corner, out):
    rows = []
    for device in ("nmos", "pmos"):
        for length in LENGTHS_UM:
            folder = out / "runs" / corner / f"{device}_{length}"
            spice.run(gmid_deck(corner, device, length), folder, "gmid")
            data = np.loadtxt(folder / "sweep.txt")
            vgs, ids, gm, gds, cgg = np.abs(data[:, 0]), data[:, 1], data[:, 3], data[:, 5], data[:, 7]
            keep = ids > 1e-10
            for v, i, g, o, c in zip(vgs[keep], ids[keep], gm[keep], gds[keep], cgg[keep]):
                rows.append((device, length, v, i / WIDTH_UM, g / i, g / o, g / (2 * math.pi * c)))
    return rows


def latch_deck(corner, width):
    return f"""* regeneration of a cross-coupled inverter pair, Wn={width}u
{spice.header(corner)}
vdd vdd 0 {{vdd}}
xn1 a b 0 0 sg13_lv_nmos w={width}u l=0.13u as={width * 0.34}p ad={width * 0.34}p ps={2 * width + 0.68}u pd={2 * width + 0.68}u
xp1 a b vdd vdd sg13_lv_pmos w={2 * width}u l=0.13u as={2 * width * 0.34}p ad={2 * width * 0.34}p ps={4 * width + 0.68}u pd={4 * width + 0.68}u
xn2 b a 0 0 sg13_lv_nmos w={width}u l=0.13u as={width * 0.34}p ad={width * 0.34}p ps={2 * width + 0.68}u pd={2 * width + 0.68}u
xp2 b a vdd vdd sg13_lv_pmos w={2 * width}u l=0.13u as={2 * width * 0.34}p ad={2 * width * 0.34}p ps={4 * width + 0.68}u pd={4 * width + 0.68}u
ca a 0 {LATCH_LOAD_F}
cb b 0 {LATCH_LOAD_F}
.ic v(a)={{vdd/2+0.005}} v(b)={{vdd/2-0.005}}
.tran 1p 2n uic
.meas tran tsplit when v(a)={{vdd/2+vdd/4}} rise=1
.end
"""


def regeneration(corner, out):
    rows = []
    vdd = spice.corner(corner)["vdd"]
    for width in LATCH_WIDTHS_UM:
        log = spice.run(latch_deck(corner, width), out / "runs" / corner / f"latch_{width}", "latch")
        line = next(line for line in log.splitlines() if line.strip().startswith("tsplit"))
        t = float(line.split("=")[1].split()[0])
        rows.append((width, t, t / math.log((vdd / 4) / 0.005)))
    return rows


def summing_deck(corner, temp):
    process = spice.corner(corner)
    segments = "\n".join(f"xr{k} n{k} n{k + 1} 0 rhigh w=0.5u l=293u" for k in range(SUMMING_SEGMENTS))
    return f"""* summing resistor chain at {temp} C
.lib {spice.pdk_root()}/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_{process.get('res', 'typ')}
.temp {temp}
vtest n0 0 0.1
{segments}
vend n{SUMMING_SEGMENTS} 0 0
.control
op
print 0.1 / i(vend)
.endc
.end
"""


def summing(corner, out):
    """One summing resistor (four rhigh segments in series) at the corner's passives and each temperature end."""
    rows = []
    for temp in SUMMING_TEMPS:
        log = spice.run(summing_deck(corner, temp), out / "runs" / corner / f"summing_{temp}", "summing")
        line = next(line for line in log.splitlines() if "0.1 / i(vend)" in line or line.strip().startswith("0.1/i(vend)"))
        rows.append((temp, float(line.split("=")[1].split()[0])))
    return rows


def summary(rows, latch, resistors, corner):
    lines = [f"# sg13_lv gm/ID table, corner {corner}, W={WIDTH_UM} um, |VDS|={VDS} V, VSB=0", "",
             "| device | L (um) | gm/ID (1/V) | ID/W (uA/um) | gm/gds | fT (MHz) | |VGS| (V) |", "|---|---|---|---|---|---|---|"]
    for device in ("nmos", "pmos"):
        for length in LENGTHS_UM:
            series = [row for row in rows if row[0] == device and row[1] == length]
            gmid = np.array([row[4] for row in series])
            for target in GMID_POINTS:
                # gm/ID falls as VGS rises above weak inversion, so search the strong-inversion side of the peak
                peak = int(np.argmax(gmid))
                above = [k for k in range(peak, len(series)) if gmid[k] <= target]
                if not above:
                    continue
                row = series[above[0]]
                lines.append(f"| {device} | {length} | {target} | {row[3] * 1e6:.3g} | {row[5]:.3g} | {row[6] / 1e6:.4g} | {row[2]:.3f} |")
    lines += ["", f"# StrongARM-style regeneration, cross-coupled pair, PMOS 2x NMOS, L=0.13 um, {LATCH_LOAD_F * 1e15:.0f} fF load", "",
              "| Wn (um) | 5 mV to vdd/4 (ps) | tau (ps) |", "|---|---|---|"]
    lines += [f"| {width} | {t * 1e12:.1f} | {tau * 1e12:.1f} |" for width, t, tau in latch]
    res = spice.corner(corner).get("res", "typ")
    lines += ["", f"# Summing resistor, {SUMMING_SEGMENTS} x 293 um / 0.5 um rhigh in series, passives {res}", "",
              "| temperature (C) | resistance (MOhm) |", "|---|---|"]
    lines += [f"| {temp} | {ohms / 1e6:.3f} |" for temp, ohms in resistors]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", action="append", help="corner name (repeatable); default every corner")
    parser.add_argument("--out", default="build/tables")
    args = parser.parse_args()
    out = Path(args.out)
    for corner in args.corner or list(spice.corners()):
        spice.corner(corner)
        rows = sweep(corner, out)
        latch = regeneration(corner, out)
        resistors = summing(corner, out)
        with open(out / f"gmid_{corner}.csv", "w") as handle:
            handle.write("device,l_um,vgs,id_per_w_a_um,gm_id,gm_gds,ft_hz\n")
            for row in rows:
                handle.write(",".join(str(value) if isinstance(value, str) else f"{value:.6g}" for value in row) + "\n")
        (out / f"tables_{corner}.md").write_text(summary(rows, latch, resistors, corner))
        print(f"wrote {out}/gmid_{corner}.csv and {out}/tables_{corner}.md")


if __name__ == "__main__":
    main()
