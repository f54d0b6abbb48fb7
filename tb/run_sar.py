#!/usr/bin/env python3
"""Mode logic bench in Verilator and reset test in Icarus for the sar bench of signoff."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
SOURCES = ("palisade_ctrl.sv", "sar_cal.sv")
BENCH = ROOT / "tb" / "palisade_ctrl_tb.sv"
RESET_TEST = ROOT / "tb" / "palisade_ctrl_reset_tb.sv"


class BenchError(RuntimeError):
    pass


def run(command, cwd, log_name):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    log = Path(cwd) / log_name
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def figure(text, name):
    """The one integer printed as 'name = N'."""
    values = re.findall(rf"^{name} = (\d+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(values)}")
    return int(values[0])


def sources(folder):
    """The RTL files of palisade_ctrl in folder; every one must be there."""
    files = [Path(folder) / name for name in SOURCES]
    for path in files:
        if not path.is_file():
            raise BenchError(f"missing RTL file {path}")
    return [str(path) for path in files]


def bench_failures(rtl, work):
    """Build the self-checking bench in Verilator, run it, return its failure count."""
    build = Path(work) / "verilator"
    shutil.rmtree(build, ignore_errors=True)
    build.mkdir(parents=True)
    run(["verilator", "--binary", "--timing", "--build-jobs", "2",
         "--top-module", "palisade_ctrl_tb", "-Mdir", str(build), "-o", "palisade_ctrl_tb",
         str(BENCH)] + rtl, work, "verilator_build.log")
    output = run([str(build / "palisade_ctrl_tb")], work, "palisade_ctrl_tb.log")
    for line in output.splitlines():
        if line.startswith("FAIL "):
            print(line)
    return figure(output, "failures")


def reset_unknowns(rtl, work):
    """Run the Icarus reset test, return the number of unknown output bits."""
    image = Path(work) / "palisade_ctrl_reset.vvp"
    image.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-o", str(image), str(RESET_TEST)] + rtl,
        work, "iverilog_build.log")
    output = run(["vvp", "-n", str(image)], work, "palisade_ctrl_reset.log")
    return figure(output, "unknown_outputs")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=RTL, help="folder of the RTL files")
    parser.add_argument("--work", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sar"))
    args = parser.parse_args()
    args.work = args.work.resolve()
    args.work.mkdir(parents=True, exist_ok=True)

    try:
        rtl = sources(args.rtl.resolve())
        failures = bench_failures(rtl, args.work)
        unknowns = reset_unknowns(rtl, args.work)
    except (BenchError, OSError) as error:
        print(f"sar bench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
