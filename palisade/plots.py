"""Datasheet plots from the runs that `make plots` makes.

Usage: python3 -m palisade.plots cal RUN_FOLDER OUT.png
       python3 -m palisade.plots gain RUN_FOLDER OUT.png
       python3 -m palisade.plots cmfb RUN_FOLDER OUT.png
       python3 -m palisade.plots startup COLD_RUN_FOLDER HOT_RUN_FOLDER OUT.png
       python3 -m palisade.plots trip_code RUN_FOLDER [RUN_FOLDER ...] OUT.png
       python3 -m palisade.plots modes RUN_FOLDER OUT.png
A run folder is one that `python3 -m palisade.cal` or `signoff sim` leaves for a single run.
"""

import argparse
import dataclasses
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import cal, closed_loop, layout, offset

ROW_SIZE = (9, 3.4)
DPI = 100
SETTLE_BAND = 0.01


class PlotDataError(ValueError):
    """A run folder or data file is missing, cut short or not what its bench writes."""


@dataclasses.dataclass(frozen=True)
class Run:
    corner: str
    process: str
    vdd: str
    temp: str
    netlist: str
    passives: str | None = None
    vcm: str | None = None
    seed: str | None = None

    def conditions(self, temperature=True):
        words = [self.process, f"{self.vdd} V"] + ([f"{self.temp} C"] if temperature else [])
        return ", ".join(words + ([f"passives {self.passives}"] if self.passives else []))

    def title(self, temperature=True):
        conditions = self.conditions(temperature)
        words = [f"{self.corner} ({conditions})"]
        if self.vcm is not None:
            words.append(f"vcm {self.vcm} V")
        if self.seed is not None:
            words.append(f"mismatch sample {self.seed}")
        return ", ".join(words + [self.netlist])


def read_run(folder):
    """Corner, supply, temperature and netlist of one run, from the files that the run left."""
    folder = Path(folder)
    if not folder.is_dir():
        raise PlotDataError(f"{folder}: no run folder")
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise PlotDataError(f"{cells}: missing, so the netlist of the run is unknown")
    text = cells.read_text(errors="replace")
    if not re.search(r"(?im)^\.subckt preamp_core\b", text):
        raise PlotDataError(f"{cells}: holds no preamp_core")
    netlist = "extracted preamp core" if "extracted by Magic" in text else "schematic"

    deck, header = folder / "run.sp", folder / "header.spice"
    if deck.is_file():
        first = deck.read_text(errors="replace").split("\n", 1)[0]
        match = re.fullmatch(r"\* run at (\w+), ([-+\d.]+) V, ([-+\d.]+) C((?:, \w+ \w+)*)\s*", first)
        if not match:
            raise PlotDataError(f"{deck}: first line {first[:60]!r} names no corner")
        process, vdd, temp = match.groups()[:3]
        passives = {part.split()[1] for part in match[4].split(",") if part.strip()}
        params = re.findall(r"(?m)^\.param vcm=(\S+)", deck.read_text(errors="replace"))
        vcm = params[-1] if params else None
    elif header.is_file():
        text = header.read_text(errors="replace")
        found = [re.search(pattern, text, re.M) for pattern in (r"mos_([a-z]+)", r"^\.param vdd=(\S+)", r"^\.temp (\S+)")]
        if not all(found):
            raise PlotDataError(f"{header}: no process, supply or temperature")
        process, vdd, temp = (match[1] for match in found)
        passives = set(re.findall(r"(?m)(?:res|cap)_([a-z]+)", text)) - {"typ"}
        vcm = None
    else:
        raise PlotDataError(f"{folder}: neither run.sp nor header.spice, so the corner is unknown")

    name = re.search(r"vcm_?([-+\d.]+)", folder.name)
    seed = re.search(r"seed(\d+)", folder.name)
    passives = passives - {"typ"}
    if len(passives) > 1:
        raise PlotDataError(f"{folder}: passives at mixed corners {sorted(passives)}")
    return Run(folder.name.split("_")[0], process, vdd, temp, netlist, passives.pop() if passives else None,
               name[1] if name else vcm, seed[1] if seed else None)


def read_wrdata(path, vectors, least=2):
    """Scale and vectors of an ngspice wrdata file of real vectors."""
    try:
        scale, columns = offset.read_waveforms(path, vectors)
    except offset.LogError as error:
        raise PlotDataError(str(error).replace("no decision log", "no data file")) from None
    if len(scale) < least:
        raise PlotDataError(f"{path}: {len(scale)} rows, at least {least} expected")
    return scale, columns


def last_crossing(x, y, level, logarithmic=False):
    """x where y last crosses level, by linear interpolation (in log x if asked); None if it never does."""
    above = y > level
    index = np.flatnonzero(above[:-1] != above[1:])
    if len(index) == 0:
        return None
    k = index[-1]
    share = (level - y[k]) / (y[k + 1] - y[k])
    if logarithmic:
        return float(10 ** (math.log10(x[k]) + share * (math.log10(x[k + 1]) - math.log10(x[k]))))
    return float(x[k] + share * (x[k + 1] - x[k]))


def save(figure, png):
    figure.tight_layout()
    figure.savefig(png, dpi=DPI)
    plt.close(figure)


def calibration(folder, png):
    run = read_run(folder)
    vdd = float(run.vdd)
    time, lines = offset.read_waveforms(Path(folder, "cal_search.txt"), 8)

    # The six code lines switch a few ps apart after each clock edge, which draws a one-sample
    # spike at every bit change. Sampling on a 10 ns grid placed 5 ns off the edges hides it.
    grid = np.arange(time[0] + 5e-9, time[-1], 10e-9)
    lines = [np.interp(grid, time, line) for line in lines]
    time = grid
    bits = [line > vdd / 2 for line in lines]
    code = sum(bit.astype(int) << (5 - k) for k, bit in enumerate(bits[2:]))
    steps, (vin, out, clock) = offset.read_waveforms(Path(folder, "cal_decisions.txt"), 3)
    log = offset.decisions(steps, vin, out, clock, vdd, first=cal.START + cal.PERIOD / 2)
    trip = offset.trip_points(log)

    figure, (search, stair) = plt.subplots(1, 2, figsize=ROW_SIZE)
    search.step(time * 1e6, code, where="post", color="tab:blue", label="code")
    search.step(time * 1e6, bits[0] * 4, where="post", color="tab:gray", label="cal (high)")
    search.step(time * 1e6, bits[1] * 2, where="post", color="tab:orange", label="round (high)")
    search.set_xlim(1.0, cal.START * 1e6)
    search.set_xlabel("time (us)")
    search.set_ylabel("trim code")
    search.set_title("calibration search", fontsize=10)
    search.legend(loc="center right", fontsize=8)

    top = max(range(len(log)), key=lambda k: log[k].vin)
    for part, marker, name in ((log[:top + 1], "^", "rising"), (log[top:], "v", "falling")):
        stair.plot([d.vin * 1e3 for d in part], [d.bit for d in part], marker, linestyle="none", label=name)
    stair.axvline(trip.residual * 1e3, color="tab:red", linewidth=1, label=f"residual {trip.residual * 1e3:+.2f} mV")
    stair.set_xlabel("inp - inn at the clock edge (mV)")
    stair.set_ylabel("out")
    stair.set_title("staircase after calibration", fontsize=10)
    stair.legend(loc="center right", fontsize=8)
    figure.suptitle(f"power-up calibration, {run.title()}", fontsize=9)
    save(figure, png)


def gain(folder, png):
    run = read_run(folder)
    frequency, (decibels,) = read_wrdata(Path(folder, "gain.txt"), 1, least=10)
    dc_gain = decibels[0]
    corner = last_crossing(frequency, decibels, dc_gain - 3, logarithmic=True)

    figure, axis = plt.subplots(figsize=ROW_SIZE)
    axis.semilogx(frequency, decibels, color="tab:blue")
    axis.axhline(dc_gain, color="tab:gray", linewidth=0.8, linestyle=":", label=f"DC gain {dc_gain:.1f} dB")
    if corner is not None:
        axis.axvline(corner, color="tab:red", linewidth=0.8, label=f"-3 dB at {corner / 1e6:.2f} MHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("differential gain (dB)")
    axis.set_title(f"preamp gain with its latch load, {run.title()}", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(loc="lower left", fontsize=8)
    save(figure, png)


def cmfb(folder, png):
    run = read_run(folder)
    frequency, (magnitude, phase) = read_wrdata(Path(folder, "cmfb_loop.txt"), 2, least=10)
    if np.any(magnitude <= 0):
        raise PlotDataError(f"{Path(folder, 'cmfb_loop.txt')}: a loop magnitude is not positive")
    decibels = 20 * np.log10(magnitude)
    crossover = last_crossing(frequency, decibels, 0.0, logarithmic=True)

    figure, (upper, lower) = plt.subplots(1, 2, figsize=ROW_SIZE)
    upper.semilogx(frequency, decibels, color="tab:blue")
    upper.axhline(0, color="tab:gray", linewidth=0.8)
    upper.set_ylabel("loop gain (dB)")
    upper.set_title("magnitude", fontsize=10)
    lower.semilogx(frequency, phase, color="tab:blue")
    lower.axhline(-180, color="tab:gray", linewidth=0.8)
    lower.set_ylabel("loop phase (deg)")
    lower.set_title("phase", fontsize=10)
    for axis in (upper, lower):
        axis.set_xlabel("frequency (Hz)")
        axis.grid(True, which="both", linewidth=0.3)

    if crossover is None:
        summary = "no unity-gain crossover"
    else:
        at_crossover = float(np.interp(math.log10(crossover), np.log10(frequency), phase))
        margin = 180 + at_crossover
        summary = f"crossover {crossover / 1e6:.1f} MHz, phase margin {margin:.1f} deg"
        upper.axvline(crossover, color="tab:red", linewidth=0.8, label=f"crossover {crossover / 1e6:.1f} MHz")
        lower.axvline(crossover, color="tab:red", linewidth=0.8)
        lower.annotate("", xy=(crossover, at_crossover), xytext=(crossover, -180),
                       arrowprops=dict(arrowstyle="<->", color="tab:red"))
        lower.plot([], [], color="tab:red", label=f"phase margin {margin:.1f} deg")
        upper.legend(loc="lower left", fontsize=8)
        lower.legend(loc="lower left", fontsize=8)
    figure.suptitle(f"CMFB loop gain, {run.title()}: {summary}", fontsize=9)
    save(figure, png)


def settle_time(time, common_mode, reference):
    """Time after which the output common mode stays within the band about vcm_ref; None if it never enters it."""
    error = np.abs(common_mode - reference)
    if error[-1] > SETTLE_BAND:
        return None
    crossing = last_crossing(time, error, SETTLE_BAND)
    return 0.0 if crossing is None else crossing


def startup(folders, png):
    figure, (whole, close) = plt.subplots(1, 2, figsize=ROW_SIZE)
    runs = []
    for folder, color in zip(folders, ("tab:blue", "tab:red", "tab:green")):
        run = read_run(folder)
        time, (common_mode, reference, supply) = read_wrdata(Path(folder, "startup_cm.txt"), 3, least=10)
        settle = settle_time(time, common_mode, reference)
        label = f"{run.temp} C, settles at {settle * 1e6:.2f} us" if settle is not None else f"{run.temp} C, never settles"
        if not runs:
            whole.plot(time * 1e6, supply, color="tab:gray", linewidth=0.8, linestyle=":", label="supply")
        runs.append(run)
        whole.plot(time * 1e6, common_mode, color=color, label=f"output common mode, {run.temp} C")
        close.plot(time * 1e6, (common_mode - reference) * 1e3, color=color, label=label)
        if settle is not None:
            close.axvline(settle * 1e6, color=color, linewidth=0.8, linestyle="--")

    close.axhspan(-SETTLE_BAND * 1e3, SETTLE_BAND * 1e3, color="tab:gray", alpha=0.2, label="10 mV band")
    close.set_ylim(-5 * SETTLE_BAND * 1e3, 5 * SETTLE_BAND * 1e3)
    close.set_xlim(0, 3)
    close.set_ylabel("common mode - vcm_ref (mV)")
    close.set_title("about vcm_ref", fontsize=10)
    whole.set_ylabel("voltage (V)")
    whole.set_title("supply ramp and output common mode", fontsize=10)
    for axis in (whole, close):
        axis.set_xlabel("time from the start of the supply ramp (us)")
        axis.legend(loc="lower right", fontsize=7)
    names = sorted({run.title(temperature=False) for run in runs})
    figure.suptitle(f"preamp start-up, {'; '.join(names)}", fontsize=9)
    save(figure, png)


def trip_code(folders, png):
    figure, (whole, middle) = plt.subplots(1, 2, figsize=ROW_SIZE)
    colors = ("tab:blue", "tab:red", "tab:green", "tab:purple")
    netlists, conditions = set(), set()
    for folder, color in zip(folders, colors):
        run = read_run(folder)
        netlists.add(run.netlist)
        conditions.add(f"vcm {run.vcm} V")
        code, (trip_off, trip_round) = read_wrdata(Path(folder, "trip_code.txt"), 2, least=64)
        if not np.array_equal(code, np.arange(64)):
            raise PlotDataError(f"{Path(folder, 'trip_code.txt')}: the codes are not 0 to 63")
        step = (trip_off[-1] - trip_off[0]) / 63
        name = f"{run.corner} ({run.conditions()})"
        whole.plot(code, trip_off, color=color, linewidth=1, label=f"{name}, mean step {step:.2f} mV")
        whole.plot(code, trip_round, color=color, linewidth=0.8, linestyle="--")
        near = (code >= 26) & (code <= 37)
        middle.plot(code[near], trip_off[near], "o-", color=color, markersize=3, linewidth=0.8, label=f"{run.corner}, round off")
        middle.plot(code[near], trip_round[near], "s--", color=color, markersize=3, linewidth=0.8, label=f"{run.corner}, round on")

    whole.set_xlabel("trim code")
    whole.set_ylabel("trip point (mV)")
    whole.set_title("every code (dashed: round on)", fontsize=10)
    whole.legend(loc="upper left", fontsize=7)
    middle.axhline(0, color="tab:gray", linewidth=0.8)
    middle.set_xlabel("trim code")
    middle.set_ylabel("trip point (mV)")
    middle.set_title("codes 26 to 37", fontsize=10)
    middle.legend(loc="upper left", fontsize=6, ncol=2)
    for axis in (whole, middle):
        axis.grid(True, linewidth=0.3)
    figure.suptitle(f"DC trip point against trim code, {', '.join(sorted(conditions))}, {', '.join(sorted(netlists))}", fontsize=9)
    save(figure, png)


def modes(folder, png):
    """The end of a function run: the blanked spike with hysteresis on, the power-down and the wake-up."""
    run = read_run(folder)
    vdd = float(run.vdd)
    begin = cal.START + 3.2e-6
    time, (vin, out, _) = read_wrdata(Path(folder, "decisions.txt"), 3)
    logic, (flag, ready, enable) = read_wrdata(Path(folder, "modes.txt"), 3)
    if time[-1] < cal.START + closed_loop.STOP * 0.999:
        raise PlotDataError(f"{folder}: the run stops at {time[-1] * 1e6:.2f} us, before the wake-up ends")
    shown = time >= begin
    shown_logic = logic >= begin

    figure, (signal, decision, state) = plt.subplots(3, 1, figsize=(9, 5.4), sharex=True)
    signal.plot((time[shown] - cal.START) * 1e6, vin[shown] * 1e3, color="tab:blue")
    signal.axvspan((closed_loop.LAST_BLANKED_EDGE - 0.3e-6) * 1e6,
                   (closed_loop.LAST_BLANKED_EDGE + 1e-9) * 1e6, color="tab:gray", alpha=0.3, label="blank")
    signal.set_ylabel("inp - inn (mV)")
    signal.legend(loc="upper right", fontsize=8)
    decision.plot((time[shown] - cal.START) * 1e6, out[shown] / vdd + 0.05, color="tab:orange", label="out")
    decision.plot((logic[shown_logic] - cal.START) * 1e6, flag[shown_logic] / vdd - 0.05, color="tab:green", label="flag")
    decision.set_ylabel("logic level")
    decision.legend(loc="upper right", fontsize=8)
    state.plot((logic[shown_logic] - cal.START) * 1e6, enable[shown_logic] / vdd + 0.05, color="tab:red", label="power (analog enable)")
    state.plot((logic[shown_logic] - cal.START) * 1e6, ready[shown_logic] / vdd - 0.05, color="tab:purple", label="ready")
    state.set_ylabel("logic level")
    state.set_xlabel("time after calibration (us)")
    state.legend(loc="center right", fontsize=8)
    signal.set_title(f"blanked spike with hysteresis of four steps, power-down and wake-up, {run.title()}", fontsize=9)
    save(figure, png)


def cells(paths, png):
    """Small drawn cells side by side, each at the same scale."""
    import gdstk

    drawn = []
    for path in paths:
        if not Path(path).is_file():
            raise PlotDataError(f"{path}: no such GDS file")
        drawn.append(gdstk.read_gds(str(path)).top_level()[0])
    widths = [cell.bounding_box()[1][0] - cell.bounding_box()[0][0] for cell in drawn]
    heights = [cell.bounding_box()[1][1] - cell.bounding_box()[0][1] for cell in drawn]
    scale = 7.5 / max(widths)
    figure, axes = plt.subplots(1, len(drawn), figsize=(sum(widths) * scale + 0.8 * len(drawn), max(heights) * scale + 1.0),
                                gridspec_kw={"width_ratios": widths}, squeeze=False)
    for panel, cell in zip(axes[0], drawn):
        layout.draw_cell(panel, cell, f"palisade/layout_{cell.name}.py")
        panel.title.set_fontsize(7)
    axes[0][-1].legend(loc="lower right", fontsize=6)
    save(figure, png)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("kind", choices=["cal", "gain", "cmfb", "startup", "trip_code", "modes", "cells"])
    parser.add_argument("folders", nargs="+", metavar="RUN_FOLDER", help="run folders, or GDS files for cells")
    parser.add_argument("png")
    args = parser.parse_args()
    single = args.kind in ("cal", "gain", "cmfb", "modes")
    if single and len(args.folders) != 1:
        parser.error(f"{args.kind} takes one run folder")
    if args.kind == "startup" and len(args.folders) != 2:
        parser.error("startup takes the cold and the hot run folders")
    if args.kind == "trip_code" and len(args.folders) > 4:
        parser.error("trip_code takes at most four run folders")
    try:
        if args.kind == "cal":
            calibration(args.folders[0], args.png)
        elif args.kind == "gain":
            gain(args.folders[0], args.png)
        elif args.kind == "cmfb":
            cmfb(args.folders[0], args.png)
        elif args.kind == "startup":
            startup(args.folders, args.png)
        elif args.kind == "modes":
            modes(args.folders[0], args.png)
        elif args.kind == "cells":
            cells(args.folders, args.png)
        else:
            trip_code(args.folders, args.png)
    except (PlotDataError, offset.LogError) as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
