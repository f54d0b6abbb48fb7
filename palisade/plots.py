"""Datasheet plots from a calibration run and a gain run.

Usage: python3 -m palisade.plots cal RUN_FOLDER OUT.png
       python3 -m palisade.plots gain GAIN_TXT OUT.png
"""

import argparse

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import cal, offset


def calibration(folder, png, vdd):
    time, lines = offset.read_waveforms(f"{folder}/cal_search.txt", 8)
    bits = [line > vdd / 2 for line in lines]
    code = sum(bit.astype(int) << (5 - k) for k, bit in enumerate(bits[2:]))
    steps, (vin, out, clock) = offset.read_waveforms(f"{folder}/cal_decisions.txt", 3)
    log = offset.decisions(steps, vin, out, clock, vdd, first=cal.START + cal.PERIOD / 2)
    trip = offset.trip_points(log)

    figure, (search, stair) = plt.subplots(1, 2, figsize=(9, 3.4))
    search.step(time * 1e6, code, where="post", color="tab:blue", label="code")
    search.step(time * 1e6, bits[0] * 4, where="post", color="tab:gray", label="cal (high)")
    search.step(time * 1e6, bits[1] * 2, where="post", color="tab:orange", label="round (high)")
    search.set_xlim(1.0, cal.START * 1e6)
    search.set_xlabel("time (us)")
    search.set_ylabel("trim code")
    search.set_title("calibration search")
    search.legend(loc="center right", fontsize=8)

    top = max(range(len(log)), key=lambda k: log[k].vin)
    for part, marker, name in ((log[:top + 1], "^", "rising"), (log[top:], "v", "falling")):
        stair.plot([d.vin * 1e3 for d in part], [d.bit for d in part], marker, linestyle="none", label=name)
    stair.axvline(trip.residual * 1e3, color="tab:red", linewidth=1, label=f"residual {trip.residual * 1e3:+.2f} mV")
    stair.set_xlabel("inp - inn at the clock edge (mV)")
    stair.set_ylabel("out")
    stair.set_title("staircase after calibration")
    stair.legend(loc="center right", fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=90)


def gain(path, png):
    data = np.loadtxt(path)
    frequency, decibels = data[:, 0], data[:, 1]
    figure, axis = plt.subplots(figsize=(5, 3.4))
    axis.semilogx(frequency, decibels)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("differential gain (dB)")
    axis.set_title("preamp with its latch load")
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("kind", choices=["cal", "gain"])
    parser.add_argument("source")
    parser.add_argument("png")
    parser.add_argument("--vdd", type=float, default=1.2)
    args = parser.parse_args()
    if args.kind == "cal":
        calibration(args.source, args.png, args.vdd)
    else:
        gain(args.source, args.png)


if __name__ == "__main__":
    main()
