"""Power-up calibration of one palisade sample, then a staircase about zero for its residual offset.

Usage: python3 -m palisade.cal [--corner typ] [--seed N] [--vcm 0.3] [--out build/cal]
Under signoff the corner, seed, condition and netlist come from its SIGNOFF_ variables.
"""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from . import offset, spice

PERIOD = 100e-9
START = 10.55e-6
LEAF_CELLS = ["bias_tree", "cal_switch", "preamp_core", "cmfb_amp", "trim_ref", "trim_dac", "strongarm", "sr_latch"]
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def staircase_mv():
    """Coarse 0.5 mV steps outside +-1 mV and 0.1 mV steps inside, up and back down."""
    fine = [round(-1.0 + 0.1 * k, 1) for k in range(21)]
    up = [-3.0, -2.5, -2.0, -1.5] + fine + [1.5, 2.0, 2.5, 3.0]
    return up + up[::-1][1:]


def stimulus(levels):
    points = ["0 {vcm}"]
    for k, level in enumerate(levels):
        before = "{vcm}" if k == 0 else f"{{vcm+{levels[k - 1]}m}}"
        at = START + k * PERIOD
        points += [f"{at + 1e-9:.5e} {before}", f"{at + 2e-9:.5e} {{vcm+{level}m}}"]
    lines = [" ".join(points[k:k + 4]) for k in range(0, len(points), 4)]
    return "vinp inp_source 0 pwl(\n+ " + "\n+ ".join(lines) + ")\n"


def deck(header, netlist, vcm):
    levels = staircase_mv()
    stop = START + (len(levels) + 1.5) * PERIOD
    harness = (spice.ROOT / "benches/harness.spice").read_text().replace("$ROOT", str(spice.ROOT))
    code_meas = "\n".join(f".meas tran code{k}_level find v(code{k}) at={START:.5e}" for k in range(6))
    return f"""* palisade calibration and staircase
.include {header}
.include {netlist}
.include {spice.pdk_root() / STDCELLS}
.include {spice.ROOT / 'spice/preamp.spice'}
.include {spice.ROOT / 'spice/palisade.spice'}
{harness}
.option reltol=1e-3 abstol=1e-10 method=trap
.param vcm={vcm}
vinn inn_source 0 {{vcm}}
rinn inn_source inn 1k
{stimulus(levels)}rinp inp_source inp 1k

.tran 5n {stop:.5e}
.meas tran done_level find v(done) at={START:.5e}
{code_meas}
.control
save v(inp) v(inn) v(out) v(clk) v(done) v(cal) v(round) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
run
wrdata decisions.txt v(inp)-v(inn) v(out) v(clk)
wrdata search.txt v(cal) v(round) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
""", stop


def measured(log, name):
    match = re.search(rf"(?m)^\s*{name}\s*=\s*(\S+)", log)
    if not match:
        raise RuntimeError(f"ngspice printed no {name}")
    return float(match[1])


def setup(args):
    """Header, netlist, folder, vdd and vcm: signoff's where it runs us, else our own."""
    if os.environ.get("SIGNOFF_HEADER"):
        folder = Path(os.environ["SIGNOFF_DIR"])
        vcm = float(os.environ.get("SIGNOFF_VCM", args.vcm))
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), folder, float(os.environ["SIGNOFF_VDD"]), vcm
    entry = spice.corner(args.corner)
    folder = (Path(args.out) / f"{args.corner}_seed{args.seed}_vcm{args.vcm}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spice.spiceinit(folder)
    header = folder / "header.spice"
    header.write_text(spice.header(args.corner, mismatch=args.seed > 0) + f".option seed={max(args.seed, 1)}\n")
    netlist = folder / "cells.spice"
    netlist.write_text("".join((spice.ROOT / f"spice/{cell}.spice").read_text() for cell in LEAF_CELLS))
    return header, netlist, folder, entry["vdd"], args.vcm


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--seed", default="1", help="mismatch sample, 1 or more; 0 runs without mismatch")
    parser.add_argument("--vcm", type=float, default=0.3)
    parser.add_argument("--out", default="build/cal")
    args = parser.parse_args()
    if not re.fullmatch(r"\d+", str(args.seed)):
        parser.error(f"SEED must be a whole number, not {args.seed!r}")
    args.seed = int(args.seed)
    try:
        header, netlist, folder, vdd, vcm = setup(args)
    except ValueError as error:
        parser.error(str(error))

    text, stop = deck(header, netlist, vcm)
    (folder / "cal.sp").write_text(text)
    (folder / "decisions.txt").unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "cal.sp"], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (folder / "cal.log").write_text(log)
    if result.returncode != 0 or "simulation(s) aborted" in log:
        sys.exit(f"ngspice failed (exit code {result.returncode}); see {folder / 'cal.log'}")

    if measured(log, "done_level") < vdd / 2:
        sys.exit(f"calibration had not finished at {START * 1e6:.2f} us; see {folder / 'cal.log'}")
    code = sum(int(measured(log, f"code{k}_level") > vdd / 2) << k for k in range(6))
    trip = offset.measure(folder / "decisions.txt", vdd, first=START + PERIOD / 2, until=stop)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    print(f"cal at vcm {vcm} V: trim code {code}, trip points {trip.up * 1e3:+.3f} mV rising and {trip.down * 1e3:+.3f} mV falling, "
          f"residual {trip.residual * 1e3:+.3f} mV; ngspice CPU time {cpu:.0f} s")
    print(f"trim_code = {code}")
    print(f"residual_mv = {abs(trip.residual) * 1e3:.4f}")
    print(f"hysteresis_mv = {abs(trip.hysteresis) * 1e3:.4f}")


if __name__ == "__main__":
    main()
