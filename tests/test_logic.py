import importlib.util
from pathlib import Path

import pytest

from palisade import modes

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sar_flow"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


run_flow = load("run_flow", ROOT / "flow" / "run_flow.py")
run_sar = load("run_sar", ROOT / "tb" / "run_sar.py")

FILES = {
    "6_finish.rpt": "reports", "5_route_drc.rpt": "reports", "6_drc.lyrdb": "reports",
    "5_2_route.log": "logs", "6_report.log": "logs", "6_report.json": "logs", "6_final.sdc": "results",
}

# the metrics' hold slack, set above the report's so that the report's own worst shows
LOOSE_METRICS = {"6_report.json": lambda text: text.replace('"finish__timing__hold__ws": -0.0703',
                                                            '"finish__timing__hold__ws": 0.5')}


def flow_work(tmp_path, edit=None):
    """A flow work folder laid out as ORFS leaves it, from the cases."""
    for name, kind in FILES.items():
        folder = tmp_path / kind / "ihp-sg13g2" / run_flow.DESIGN / "base"
        folder.mkdir(parents=True, exist_ok=True)
        text = (CASES / name).read_text()
        if edit and name in edit:
            text = edit[name](text)
        if text is not None:
            (folder / name).write_text(text)
    return tmp_path


def swap(text, first, second):
    return text.replace(first, "@").replace(second, first).replace("@", second)


# Flow reports

def test_known_flow_figures(tmp_path):
    result = run_flow.figures(flow_work(tmp_path))
    assert result["parts"] == {"route": 2, "antenna": 3, "klayout_drc": 2,
                               "slew": 2, "fanout": 0, "capacitance": 1}
    assert result["violations"] == 10
    assert result["klayout_rules"] == {"M2.b": 2}
    assert result["density_rules"] == {"M1.j/k": 1, "M2Fil.h/k": 1}
    assert result["setup_slack_ns"] == pytest.approx(41.27)
    assert result["hold_slack_ns"] == pytest.approx(-0.0703)


@pytest.mark.parametrize("swapped", [False, True])
def test_worst_hold_in_either_order(tmp_path, swapped):
    edit = dict(LOOSE_METRICS)
    if swapped:
        edit["6_finish.rpt"] = lambda text: swap(text, "0.29   slack (MET)", "-0.07   slack (VIOLATED)")
    assert run_flow.figures(flow_work(tmp_path, edit))["hold_slack_ns"] == pytest.approx(-0.07)


def test_hold_violation_rounded_to_zero_stays_negative(tmp_path):
    edit = {
        "6_finish.rpt": lambda text: text.replace("-0.07   slack (VIOLATED)", "-0.00   slack (VIOLATED)"),
        "6_report.json": lambda text: text.replace("-0.0703", "-0.004"),
    }
    hold = run_flow.figures(flow_work(tmp_path, edit))["hold_slack_ns"]
    assert hold == pytest.approx(-0.004)
    assert run_flow.ns(hold) == "-0.0040"
    assert run_flow.ns(-0.00002) == "-0.0001"


def test_worst_setup_from_paths_below_the_summary(tmp_path):
    edit = {"6_finish.rpt": lambda text: text.replace("78.88   slack (MET)", "-1.50   slack (VIOLATED)")}
    assert run_flow.figures(flow_work(tmp_path, edit))["setup_slack_ns"] == pytest.approx(-1.5)


@pytest.mark.parametrize("name", sorted(FILES))
def test_missing_report_fails(tmp_path, name):
    with pytest.raises(run_flow.ReportError):
        run_flow.figures(flow_work(tmp_path, {name: lambda text: None}))


@pytest.mark.parametrize("name, edit", [
    ("6_finish.rpt", lambda text: text[:len(text) // 2]),
    ("6_finish.rpt", lambda text: text.replace("worst slack max 41.27", "worst slack max n/a")),
    ("6_finish.rpt", lambda text: text.replace("41.27   slack (MET)", "41.27   slack (unknown)")),
    ("6_finish.rpt", lambda text: text.replace("max cap violation count 1", "max cap violation count")),
    ("6_finish.rpt", lambda text: text.replace("finish report_checks -path_delay min\n", "finish\n")),
    ("5_route_drc.rpt", lambda text: text.replace("violation type", "violation")),
    ("5_2_route.log", lambda text: text.replace("ANT-0002", "ANT-2")),
    ("5_2_route.log", lambda text: text.replace("Number of violations = 2.", "Number of violations = 0.")),
    ("6_drc.lyrdb", lambda text: text[:len(text) // 2]),
    ("6_final.sdc", lambda text: text.replace("-late 1.0500", "-late 1.0200")),
    ("6_final.sdc", lambda text: text.replace("set_timing_derate -early 0.9500\n", "")),
    ("6_report.log", lambda text: text.replace("-corner fast", "-corner typ")),
    ("6_report.json", lambda text: text.replace("finish__timing__hold__ws", "hold")),
    ("6_report.json", lambda text: text[:len(text) // 2]),
])
def test_garbled_report_fails(tmp_path, name, edit):
    with pytest.raises(run_flow.ReportError):
        run_flow.figures(flow_work(tmp_path, {name: edit}))


def test_violated_path_with_clean_metrics_fails(tmp_path):
    edit = dict(LOOSE_METRICS)
    edit["6_finish.rpt"] = lambda text: text.replace("-0.07   slack (VIOLATED)", "-0.00   slack (VIOLATED)")
    with pytest.raises(run_flow.ReportError):
        run_flow.figures(flow_work(tmp_path, edit))


def test_clean_route_report_is_empty(tmp_path):
    edit = {
        "5_route_drc.rpt": lambda text: "",
        "5_2_route.log": lambda text: text.replace("Number of violations = 2.", "Number of violations = 0."),
    }
    assert run_flow.figures(flow_work(tmp_path, edit))["parts"]["route"] == 0


# SAR bench output

def test_bench_figure_needs_one_line():
    assert run_sar.figure("FAIL x: y\nfailures = 3\n", "failures") == 3
    with pytest.raises(run_sar.BenchError):
        run_sar.figure("FAIL x: y\n", "failures")
    with pytest.raises(run_sar.BenchError):
        run_sar.figure("failures = 1\nfailures = 0\n", "failures")


# Reset counter on a copy of the RTL whose base code register has no reset value

def test_reset_test_counts_unknown_code(tmp_path):
    text = (ROOT / "rtl" / "palisade_ctrl.sv").read_text()
    reset_line = "            trim_code <= 6'b100000;\n"
    assert text.count(reset_line) == 1
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    (rtl / "palisade_ctrl.sv").write_text(text.replace(reset_line, ""))
    (rtl / "sar_cal.sv").write_text((ROOT / "rtl" / "sar_cal.sv").read_text())
    assert run_sar.reset_unknowns(run_sar.sources(rtl), tmp_path) == 6


def test_missing_rtl_file_fails(tmp_path):
    (tmp_path / "palisade_ctrl.sv").write_text((ROOT / "rtl" / "palisade_ctrl.sv").read_text())
    with pytest.raises(run_sar.BenchError):
        run_sar.sources(tmp_path)


# power-down share

POWER_REPORT = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             0.00e+00   0.00e+00   1.09e-07   1.09e-07  24.8%
Clock                  1.28e-07   0.00e+00   4.23e-08   1.70e-07  38.5%
----------------------------------------------------------------
Total                  1.28e-07   0.00e+00   3.14e-07   4.42e-07 100.0%
"""


def test_power_total_read():
    assert run_flow.parse_power(POWER_REPORT) == pytest.approx(4.42e-07)


@pytest.mark.parametrize("edit", [lambda text: text.replace("Total  ", "Totals "),
                                  lambda text: text.replace("4.42e-07", "n/a"),
                                  lambda text: text + text.splitlines()[-1] + "\n",
                                  lambda text: text.replace("Total", "Sum")])
def test_garbled_power_report_fails(edit):
    with pytest.raises(run_flow.ReportError):
        run_flow.parse_power(edit(POWER_REPORT))


def test_committed_share_read(tmp_path):
    share = tmp_path / "share.toml"
    share.write_text("# generated\ntyp = 0.2000\nslow = 0.4700\nfast = 0.2800\n")
    assert modes.logic_share(share) == {"typ": 0.2, "slow": 0.47, "fast": 0.28}


@pytest.mark.parametrize("text", ["typ = 0.2\nslow = 0.47\n", "typ = 0.2\nslow = 0.47\nfast = 0.28\nnokit = 1.0\n",
                                  "typ = 0.2\nslow = 0.47\nfast = much\n"])
def test_garbled_share_fails(tmp_path, text):
    share = tmp_path / "share.toml"
    share.write_text(text)
    with pytest.raises(ValueError):
        modes.logic_share(share)


def test_missing_share_fails(tmp_path):
    with pytest.raises(ValueError):
        modes.logic_share(tmp_path / "none.toml")
