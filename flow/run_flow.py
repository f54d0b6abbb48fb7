#!/usr/bin/env python3
"""Stock ORFS flow of palisade_ctrl on ihp-sg13g2, then its violations and worst slack."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from palisade import modes  # noqa: E402
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "palisade_ctrl"
CORNERS = ("slow", "fast")
EARLY_DERATE = 0.95
LATE_DERATE = 1.05


class ReportError(RuntimeError):
    pass


# Finish report

def sections(text):
    """Sections of an ORFS metrics report, keyed by title without the stage word."""
    found = {}
    blocks = re.split(r"^=+\n", text, flags=re.MULTILINE)
    for block in blocks[1:]:
        match = re.match(r"(\w+) (.+)\n-+\n", block)
        if not match:
            raise ReportError(f"unparsed section head: {block.splitlines()[:1]}")
        found[match.group(2).strip()] = block[match.end():]
    return found


def lines(body):
    return [line.strip() for line in body.splitlines() if line.strip()]


def single(found, title, pattern):
    if title not in found:
        raise ReportError(f"section '{title}' missing")
    body = lines(found[title])
    if len(body) != 1:
        raise ReportError(f"section '{title}' has {len(body)} lines, expected one")
    match = re.fullmatch(pattern, body[0])
    if not match:
        raise ReportError(f"unparsed line in '{title}': {body[0]}")
    return match.group(1)


def path_slacks(found, title):
    """Slack of every path in a report_checks section; at least one must be there."""
    if title not in found:
        raise ReportError(f"section '{title}' missing")
    slacks = []
    for line in lines(found[title]):
        if "slack" not in line:
            continue
        match = re.fullmatch(r"(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)", line)
        if not match:
            raise ReportError(f"unparsed slack line in '{title}': {line}")
        slacks.append((float(match.group(1)), match.group(2) == "VIOLATED"))
    if not slacks:
        raise ReportError(f"no timed path in '{title}'")
    return slacks


def worst(text_slacks, precise, kind):
    """Worst of the report's two-digit slacks and the metrics' precise one."""
    value = min([slack for slack, _ in text_slacks] + [precise])
    if value >= 0 and any(violated for _, violated in text_slacks):
        raise ReportError(f"a {kind} path is VIOLATED but the worst slack reads {value}")
    return value


def parse_finish(text, metrics_text):
    """Worst setup and hold slack (ns) and electrical violations from 6_finish.rpt and
    the final stage's metrics, which carry the same slacks unrounded."""
    found = sections(text)
    try:
        metrics = json.loads(metrics_text)
        precise_setup = float(metrics["finish__timing__setup__ws"])
        precise_hold = float(metrics["finish__timing__hold__ws"])
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"final metrics unreadable: {error!r}") from None
    worst_max = float(single(found, "report_worst_slack", r"worst slack max (-?\d+\.\d+)"))
    setup = worst([(worst_max, False)] + path_slacks(found, "report_checks -path_delay max"),
                  precise_setup, "setup")
    hold = worst(path_slacks(found, "report_checks -path_delay min"), precise_hold, "hold")
    electrical = {}
    for kind, title in (("slew", "max_slew_violation_count"),
                        ("fanout", "max_fanout_violation_count"),
                        ("capacitance", "max_cap_violation_count")):
        word = {"capacitance": "cap"}.get(kind, kind)
        electrical[kind] = int(single(found, title, rf"max {word} violation count (\d+)"))
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "electrical": electrical}


# Routing and DRC

def parse_route_drc(text):
    """Violations left in the detailed router's DRC report (empty when clean)."""
    count = 0
    for line in text.splitlines():
        if re.match(r"\s*violation type:", line):
            count += 1
    if count == 0 and text.strip():
        raise ReportError("route DRC report is not empty but lists no violation")
    return count


def parse_route_log(text):
    """Antenna net violations from the last check in the routing log."""
    counts = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", text, re.MULTILINE)
    if not counts:
        raise ReportError("routing log has no antenna check")
    routed = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", text, re.MULTILINE)
    if not routed:
        raise ReportError("routing log has no detailed route violation count")
    return int(counts[-1]), int(routed[-1])


def parse_klayout_drc(text):
    """Violations by rule from the kit's KLayout DRC report database, split into the
    block's own rules and the density rules."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"KLayout DRC report unreadable: {error}") from None
    if root.tag != "report-database" or root.find("items") is None or root.find("categories") is None:
        raise ReportError("KLayout DRC report has no rule or item list")

    # Global and 800 um window density is judged on the filled chip, not on one block.
    density = set()
    for category in root.find("categories").iter("category"):
        description = category.findtext("description") or ""
        if re.search(r"density|coverage", description, re.IGNORECASE):
            density.add((category.findtext("name") or "").strip("'"))

    block, chip = {}, {}
    for item in root.find("items").iter("item"):
        rule = (item.findtext("category") or "").strip("'")
        if not rule:
            raise ReportError("KLayout DRC item without a rule")
        multiplicity = int(item.findtext("multiplicity") or 1)
        counts = chip if rule in density else block
        counts[rule] = counts.get(rule, 0) + multiplicity
    return block, chip


def check_setup(sdc_text, report_log):
    """The report stage read both corners and the derate."""
    for corner in CORNERS:
        if not re.search(rf"^read_liberty -corner {corner} ", report_log, re.MULTILINE):
            raise ReportError(f"report stage did not read the {corner} corner")
    early = re.findall(r"^set_timing_derate -early (\d+\.\d+)$", sdc_text, re.MULTILINE)
    late = re.findall(r"^set_timing_derate -late (\d+\.\d+)$", sdc_text, re.MULTILINE)
    if not early or not late:
        raise ReportError("final SDC has no early and late derate")
    if float(early[-1]) > EARLY_DERATE or float(late[-1]) < LATE_DERATE:
        raise ReportError(f"final SDC derates {early[-1]} and {late[-1]}, "
                          f"expected {EARLY_DERATE} and {LATE_DERATE}")


def read(path):
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def figures(work):
    """All figures of a finished flow in work (WORK_HOME)."""
    tail = Path(PLATFORM) / DESIGN / "base"
    reports = work / "reports" / tail
    logs = work / "logs" / tail
    results = work / "results" / tail

    check_setup(read(results / "6_final.sdc"), read(logs / "6_report.log"))
    timing = parse_finish(read(reports / "6_finish.rpt"), read(logs / "6_report.json"))
    route = parse_route_drc(read(reports / "5_route_drc.rpt"))
    antenna, routed = parse_route_log(read(logs / "5_2_route.log"))
    if routed != route:
        raise ReportError(f"router log ends with {routed} violations, its report lists {route}")
    klayout, density = parse_klayout_drc(read(reports / "6_drc.lyrdb"))

    parts = {"route": route, "antenna": antenna, "klayout_drc": sum(klayout.values())}
    parts.update(timing["electrical"])
    return {
        "violations": sum(parts.values()),
        "parts": parts,
        "klayout_rules": klayout,
        "density_rules": density,
        "setup_slack_ns": timing["setup_slack_ns"],
        "hold_slack_ns": timing["hold_slack_ns"],
    }


# Power-down share

# Liberty corners of the kit and their supplies; the flow's own two plus typical
LIBERTY = {"typ": ("sg13g2_stdcell_typ_1p20V_25C.lib", 1.2),
           "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.08),
           "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 1.32)}
SHARE = modes.LOGIC_SHARE
SHARE_HEAD = ("# Generated by flow/run_flow.py --write-share (make flow) from the routed palisade_ctrl; do not edit.\n"
              "# The logic's supply current in uA with enable low, every input still and the 10 MHz clock running.\n")

# With enable low only the first gating cell sees the free clock, so the report counts its internal
# power and every cell's leakage.
# Each corner gets a session of its own, because a second Liberty corner in one session moved the
# first one's leakage.
POWER_SCRIPT = """\
read_liberty {liberty}
read_verilog {netlist}
link_design {design}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
set_power_activity -input -activity 0
set_power_activity -pins [get_pins sync_gate.cell/GCLK] -activity 0
report_power
"""


def parse_power(text):
    """Total power (W) of a report_power."""
    totals = []
    for line in text.splitlines():
        if line.startswith("Total"):
            if not re.fullmatch(r"Total(?:\s+\d\.\d+e[-+]\d+){4}\s+100\.0%", line.strip()):
                raise ReportError(f"unparsed power total: {line}")
            totals.append(float(line.split()[4]))
    if len(totals) != 1:
        raise ReportError(f"OpenSTA printed {len(totals)} power totals, expected one")
    return totals[0]


def power_down_share(work):
    """The logic's power-down supply current (uA) at each Liberty corner, from OpenSTA on the routed netlist."""
    results = work / "results" / PLATFORM / DESIGN / "base"
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
    share = {}
    for name, (liberty, volts) in LIBERTY.items():
        if not (library / liberty).is_file():
            raise ReportError(f"missing Liberty {library / liberty}")
        script, log = work / f"power_down_{name}.tcl", work / f"power_down_{name}.log"
        script.write_text(POWER_SCRIPT.format(liberty=library / liberty, netlist=results / "6_final.v", design=DESIGN,
                                              sdc=results / "6_final.sdc", spef=results / "6_final.spef"))
        result = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=300)
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, re.MULTILINE):
            raise ReportError(f"OpenSTA power report failed, see {log}")
        share[name] = parse_power(result.stdout) / volts * 1e6
    return share


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise ReportError("FLOW_HOME does not point at the ORFS flow")
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               "NUM_CORES=2", "finish", "drc"]
    start = time.monotonic()
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise ReportError(f"flow exited with {result.returncode}, see {work / 'flow.log'}")
    return time.monotonic() - start


def ns(value):
    """Four decimals, and never a negative slack that prints as zero."""
    text = f"{value:.4f}"
    if value < 0 and float(text) == 0:
        text = "-0.0001"
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow"))
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of an earlier run in --work")
    parser.add_argument("--write-share", action="store_true",
                        help=f"write the power-down share to {SHARE.relative_to(ROOT)}")
    args = parser.parse_args()
    work = args.work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        if not args.reports_only:
            seconds = run_flow(work)
            print(f"flow took {seconds:.0f} s")
        result = figures(work)
        share = power_down_share(work)
        if args.write_share:
            SHARE.write_text(SHARE_HEAD + "".join(f"{name} = {value:.4f}\n" for name, value in share.items()))
        committed = modes.logic_share()
    except (ReportError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"sar_flow: {error}", file=sys.stderr)
        return 1

    print("violations by kind: " + ", ".join(f"{name} {count}" for name, count in result["parts"].items()))
    for rule, count in sorted(result["klayout_rules"].items()):
        print(f"KLayout DRC {rule}: {count}")
    if result["density_rules"]:
        print("density rules left to chip-level fill, not counted: "
              + ", ".join(sorted(result["density_rules"])))
    print(f"violations = {result['violations']}")
    print(f"setup_slack_ns = {ns(result['setup_slack_ns'])}")
    print(f"hold_slack_ns = {ns(result['hold_slack_ns'])}")
    for name, value in share.items():
        print(f"power-down share at {name}: {value:.4f} uA, {committed[name]:.4f} uA committed")
    print(f"logic_power_down_ua = {max(share.values()):.4f}")
    print(f"logic_power_down_change_ua = {max(abs(share[name] - committed[name]) for name in share):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
