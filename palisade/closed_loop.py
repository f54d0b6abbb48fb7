"""Whole-circuit transients (palisade with its mode logic through d_cosim), run by ngspice.

Usage: python3 -m palisade.closed_loop function|current [--corner typ] [--seed N] [--residual V] [--out DIR]
Under signoff the corner, seed, conditions and netlist come from its SIGNOFF_ variables.
"""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from . import function, modes, offset, spice

LEAF_CELLS = ["bias_tree", "cal_switch", "preamp_core", "cmfb_amp", "trim_ref", "trim_dac", "strongarm", "sr_latch"]
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# In this circuit ngspice now and then cuts its timestep to nothing at a clock or logic edge, under
# any single integration setting (see the design note on the timestep collapse). The collapse is
# deterministic but moves with any small change of tolerance, so a run that stops that way is repeated
# with the next setting, and the output says so.
SETTINGS = [
    "method=trap reltol=1e-3 abstol=1e-10 chgtol=1e-13",
    "method=trap reltol=1e-3 abstol=1e-10 chgtol=2e-13",
    "method=gear reltol=1e-3 abstol=1e-10 chgtol=1e-13",
    "method=gear reltol=1e-3 abstol=1e-10 chgtol=2e-13",
    "method=gear reltol=1e-4 abstol=1e-10",
]


class Setup:
    """Header, leaf netlist, run folder and corner values: signoff's where it runs us, else our own."""

    def __init__(self, corner="typ", seed=0, out="build/closed_loop", name="run"):
        if os.environ.get("SIGNOFF_HEADER"):
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            return
        entry = spice.corner(corner)
        self.folder = (Path(out) / name).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        spice.spiceinit(self.folder)
        self.header = self.folder / "header.spice"
        self.header.write_text(spice.header(corner, mismatch=seed > 0) + f".option seed={max(seed, 1)}\n")
        self.netlist = self.folder / "cells.spice"
        self.netlist.write_text("".join((spice.ROOT / f"spice/{cell}.spice").read_text() for cell in LEAF_CELLS))
        self.vdd = entry["vdd"]

    def includes(self):
        return "\n".join(f".include {path}" for path in (self.header, self.netlist, spice.pdk_root() / STDCELLS)) + "\n"


def condition(name, default):
    """A row's condition under signoff, else the default."""
    return float(os.environ.get(f"SIGNOFF_{name.upper()}", default))


# KLU factors the extracted cells' coupling capacitances with far less fill-in than ngspice's own
# sparse solver. It took a function run from 97 to 57 CPU seconds with the same timepoints, iterations
# and measured figures (design note on the CPU time of the whole-circuit transients). ngspice has no
# noise analysis under KLU, so a deck with one keeps the default solver.
SOLVER = ".option klu\n"
NOISE_ANALYSIS = re.compile(r"(?im)^\s*noise\s")
OPERATING_POINT_FAILED = re.compile(r"(?i)transient op failed|operating point could not be simulated")


def simulate(setup, body, name):
    """Run title, includes, solver, integration setting and body; on a timestep collapse try the next setting.
    A deck whose operating point fails under KLU is run again with the default solver, which converged
    there (the model's latch deck at ss_cold_bcs)."""
    solvers = [""] if NOISE_ANALYSIS.search(body) else [SOLVER, ""]
    for setting in SETTINGS:
        for solver in solvers:
            deck = setup.folder / f"{name}.sp"
            deck.write_text(f"* palisade {name}\n{setup.includes()}{solver}.option {setting}\n{body}")
            before = resource.getrusage(resource.RUSAGE_CHILDREN)
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=setup.folder, capture_output=True, text=True)
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            log = result.stdout + result.stderr
            (setup.folder / f"{name}.log").write_text(log)
            cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
            if solver and OPERATING_POINT_FAILED.search(log):
                print(f"{name}: the operating point failed under KLU, so the run is repeated with the default solver")
                continue
            break
        collapse = re.search(r"Timestep too small; time = ([-+0-9.eE]+)", log)
        broken = re.search(r"(?im)^\s*(error|fatal)\b.*$|^.*(failed to load|cannot open).*$", log)
        if broken and not collapse:
            sys.exit(f"ngspice: {broken[0].strip()[:160]}; see {setup.folder / name}.log")
        if result.returncode == 0 and "simulation(s) aborted" not in log:
            return log, setting, cpu
        if not collapse:
            sys.exit(f"ngspice failed (exit code {result.returncode}); see {setup.folder / name}.log")
        print(f"{name}: with {setting} the timestep collapsed at {float(collapse[1]) * 1e6:.4f} us, so the run is repeated")
    sys.exit(f"ngspice stopped under every integration setting; see {setup.folder / name}.log")


def project_text(path):
    """A project file with $ROOT filled in and the project files that it includes written out."""
    text = (spice.ROOT / path).read_text()
    return re.sub(r"(?m)^\.include \$ROOT/(\S+)$", lambda match: project_text(match[1]), text).replace("$ROOT", str(spice.ROOT))


def deck_body(path, **values):
    """A bench deck without its title, and with the given parameters set last."""
    body = project_text(path).split("\n", 1)[1].rsplit(".end", 1)[0]
    return body + "".join(f".param {key}={value}\n" for key, value in values.items()) + ".end\n"


def measured(log, name):
    match = re.search(rf"(?m)^\s*{name}\s*=\s*(\S+)", log)
    if not match:
        raise RuntimeError(f"ngspice printed no {name}")
    return float(match[1])


# The function run's mode checks, from its start (the end of calibration); see benches/function.sp.
FLAG_WINDOW = (3.45e-6, 4.85e-6)
LAST_BLANKED_EDGE = 4.1e-6
ENABLE_RISE = 6.2015e-6
STOP = 8.65e-6


def run_function(setup, residual):
    log, setting, cpu = simulate(setup, deck_body("benches/function.sp", residual=residual), "function")
    start = measured(log, "start")
    if measured(log, "calibrated") < setup.vdd / 2:
        sys.exit("calibration had not finished when the pattern started")
    decisions, mode_log = setup.folder / "decisions.txt", setup.folder / "modes.txt"
    wrong = function.wrong_decisions(decisions, setup.vdd, start, 32, residual)
    for edge, why in wrong:
        print(f"wrong decision at {'-' if edge is None else f'{edge * 1e9:.1f} ns'}: {why}")
    try:
        flags = modes.flag_highs(decisions, mode_log, setup.vdd, start + FLAG_WINDOW[0], start + FLAG_WINDOW[1])
        disturbed = modes.disturbed_reads(decisions, setup.vdd, start + LAST_BLANKED_EDGE, steady=0)
        wake = modes.wake_time(decisions, setup.vdd, start + ENABLE_RISE, start + STOP)
    except offset.LogError as error:
        sys.exit(f"function: {error}")
    for edge in flags:
        print(f"false flag after the edge at {edge * 1e9:.1f} ns")
    print(f"function ran with {setting} in {cpu:.0f} CPU seconds")
    print(f"wrong_decisions = {len(wrong)}")
    print(f"false_flags = {len(flags)}")
    print(f"blank_recovery_clocks = {disturbed}")
    analog_down = -(measured(log, 'down_analog') + measured(log, 'down_logic')) * 1e6
    try:
        logic_down = max(modes.logic_share().values())
    except ValueError as error:
        sys.exit(f"function: {error}")
    print(f"analog_power_down_ua = {analog_down:.4f}")
    print(f"logic_power_down_ua = {logic_down:.4f}")
    print(f"power_down_ua = {analog_down + logic_down:.4f}")
    print(f"steered_bench_ua = {-measured(log, 'down_bench') * 1e6:.3f}")
    print(f"steered_ibias_mv = {measured(log, 'down_ibias') * 1e3:.2f}")
    print(f"wake_us = {wake * 1e6:.3f}")


def run_current(setup):
    log, setting, cpu = simulate(setup, deck_body("benches/current.sp"), "current")
    if measured(log, "calibrated") < setup.vdd / 2:
        sys.exit("calibration had not finished when the current was averaged")
    print(f"current ran with {setting} in {cpu:.0f} CPU seconds")
    print(f"supply_ua = {measured(log, 'supply_ua'):.3f}")
    print(f"analog_ua = {measured(log, 'analog_ua'):.3f}")
    print(f"bench_ua = {measured(log, 'bench_ua'):.3f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=["function", "current"])
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--seed", default="0", help="mismatch sample, 1 or more; 0 runs without mismatch")
    parser.add_argument("--residual", type=float, default=0.0, help="volts taken off the function pattern")
    parser.add_argument("--out", default="build/closed_loop")
    args = parser.parse_args()
    if not re.fullmatch(r"\d+", args.seed):
        parser.error(f"the seed must be a whole number, not {args.seed!r}")
    try:
        setup = Setup(args.corner, int(args.seed), args.out, f"{args.bench}_{args.corner}_seed{args.seed}")
    except ValueError as error:
        parser.error(str(error))
    if args.bench == "function":
        run_function(setup, condition("residual", args.residual))
    else:
        run_current(setup)


if __name__ == "__main__":
    main()
