import math
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from palisade import rules

from cases import rule_layouts as layouts

ROOT = Path(__file__).resolve().parents[1]

# rule, layer, width above, run above, least space, neighbour width
WIDE_METAL = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22, 0.2),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6, 0.2),
    *[(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24, 0.2) for n in range(2, 6)],
    *[(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6, 0.2) for n in range(2, 6)],
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0, 2.0),
]


def run_check(tmp_path, shapes, cell=None):
    return rules.check(layouts.write(tmp_path / "case.gds", shapes), cell)


def run_script(*arguments):
    return subprocess.run([sys.executable, "-m", "palisade.rules", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


# clean layout

def test_clean_layout_passes(tmp_path):
    result = run_script(layouts.write(tmp_path / "clean.gds", layouts.clean()))
    assert result.returncode == 0, result.stdout + result.stderr
    assert len(result.stdout.strip().splitlines()) == 1
    assert result.stdout.startswith("rules: PASS, 0 violations in top")
    assert "Metal1, Metal2, TopMetal2" in result.stdout


def test_violation_exits_non_zero(tmp_path):
    result = run_script(layouts.write(tmp_path / "far.gds", layouts.tie_straight(20.1)))
    assert result.returncode == 1
    first, last = result.stdout.strip().splitlines()
    assert first.startswith("LU.b at (20.100, 1.000) um: 20.1")
    assert "limit 20 um" in first
    assert last.startswith("rules: FAIL, 1 violations in top (LU.b 1, worst 20.1")


# LU.b

def test_tie_just_too_far(tmp_path):
    _, violations, _ = run_check(tmp_path, layouts.tie_straight(20.1))
    assert [violation.rule for violation in violations] == ["LU.b"]
    assert violations[0].value == pytest.approx(20.1, abs=2e-3)
    assert (violations[0].x, violations[0].y) == pytest.approx((20.1, 1.0), abs=0.01)


@pytest.mark.parametrize("distance", [19.9, 20.0])
def test_tie_within_reach(tmp_path, distance):
    _, violations, summary = run_check(tmp_path, layouts.tie_straight(distance))
    assert violations == []
    assert "checked 1 N+ areas against 1 ties" in summary


def test_tie_too_far_on_the_diagonal(tmp_path):
    _, violations, _ = run_check(tmp_path, layouts.tie_diagonal(14.215))
    assert len(violations) == 1
    assert violations[0].value == pytest.approx(14.215 * math.sqrt(2), abs=2e-3)
    assert (violations[0].x, violations[0].y) == pytest.approx((14.215, 14.215), abs=0.01)


def test_tie_within_reach_on_the_diagonal(tmp_path):
    _, violations, _ = run_check(tmp_path, layouts.tie_diagonal(14.14))
    assert violations == []


@pytest.mark.parametrize("left_first", [True, False])
@pytest.mark.parametrize("left, right", [(20.3, 20.6), (20.6, 20.3)])
def test_worst_of_two_areas(tmp_path, left, right, left_first):
    _, violations, summary = run_check(tmp_path, layouts.tie_two_areas(left, right, left_first))
    assert sorted(violation.value for violation in violations) == pytest.approx([20.3, 20.6], abs=2e-3)
    worst = rules.worst(violations)["LU.b"]
    assert worst.value == pytest.approx(20.6, abs=2e-3)
    assert worst.x == pytest.approx(-21.1 if left > right else 21.1, abs=0.01)
    assert "LU.b 2, worst 20.6" in summary


@pytest.mark.parametrize("left, right", [(20.7, 21.0), (21.0, 20.7)])
def test_worst_point_of_one_area(tmp_path, left, right):
    _, violations, _ = run_check(tmp_path, layouts.tie_one_area(left, right))
    assert len(violations) == 1
    assert violations[0].value == pytest.approx(math.hypot(20.5, 2), abs=2e-3)
    assert (violations[0].x, violations[0].y) == pytest.approx((-21.0 if left > right else 21.0, 3.0), abs=0.01)


# wide-metal spacing

@pytest.mark.parametrize("rule, layer, width, run, space, neighbour", WIDE_METAL)
def test_space_just_under_the_limit(tmp_path, rule, layer, width, run, space, neighbour):
    shapes = layouts.metal_pair(layer, width + 0.01, run + 0.01, space - 0.01, neighbour) + layouts.BASE
    _, violations, _ = run_check(tmp_path, shapes)
    assert [violation.rule for violation in violations] == [rule]
    assert violations[0].value == pytest.approx(space - 0.01, abs=1e-4)
    assert violations[0].limit == space
    assert (violations[0].x, violations[0].y) == pytest.approx((width + 0.01 + (space - 0.01) / 2, 2 + (run + 0.01) / 2), abs=1e-3)


@pytest.mark.parametrize("case", ["width under", "width at", "run under", "run at", "space at"])
@pytest.mark.parametrize("rule, layer, width, run, space, neighbour", WIDE_METAL)
def test_just_inside_a_threshold(tmp_path, case, rule, layer, width, run, space, neighbour):
    drawn = {"width under": (width - 0.01, run + 0.01, space - 0.01), "width at": (width, run + 0.01, space - 0.01),
             "run under": (width + 0.01, run - 0.01, space - 0.01), "run at": (width + 0.01, run, space - 0.01),
             "space at": (width + 0.01, run + 0.01, space)}[case]
    _, violations, _ = run_check(tmp_path, layouts.metal_pair(layer, *drawn, neighbour) + layouts.BASE)
    assert violations == []


@pytest.mark.parametrize("first, second", [(0.20, 0.21), (0.21, 0.20)])
def test_narrowest_of_two_spaces(tmp_path, first, second):
    shapes = (layouts.metal_pair("Metal1", 0.31, 2.0, first, 0.2) + layouts.metal_pair("Metal1", 0.31, 2.0, second, 0.2, origin=(20, 0))
              + layouts.BASE)
    _, violations, summary = run_check(tmp_path, shapes)
    assert sorted(violation.value for violation in violations) == pytest.approx([0.20, 0.21], abs=1e-4)
    worst = rules.worst(violations)["M1.e"]
    assert worst.value == pytest.approx(0.20, abs=1e-4)
    assert worst.x == pytest.approx(0.41 if first < second else 20.41, abs=1e-3)
    assert "M1.e 2, worst 0.200 um" in summary


def test_notch_in_one_shape(tmp_path):
    _, violations, _ = run_check(tmp_path, layouts.metal_notch(0.4, 5.0, 0.21) + layouts.BASE)
    assert [(violation.rule, round(violation.value, 3)) for violation in violations] == [("M1.e", 0.21)]


def test_line_behind_a_nearer_line(tmp_path):
    _, violations, _ = run_check(tmp_path, layouts.metal_shielded() + layouts.BASE)
    assert [(violation.rule, round(violation.value, 3)) for violation in violations] == [("M1.f", 0.22)]


# inputs that can't be checked

def test_missing_file(tmp_path):
    result = run_script(tmp_path / "none.gds")
    assert result.returncode == 2
    assert "none.gds: no such GDS file" in result.stderr


def test_garbled_file(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(layouts.write(tmp_path / "clean.gds", layouts.clean()).read_bytes()[:300])
    result = run_script(garbled)
    assert result.returncode == 2
    assert "not a readable GDS file" in result.stderr


def test_no_top_cell(tmp_path):
    empty = tmp_path / "empty.gds"
    gdstk.Library().write_gds(str(empty))
    result = run_script(empty)
    assert result.returncode == 2
    assert "expected one top cell, found 0" in result.stderr


def test_named_cell_missing(tmp_path):
    with pytest.raises(rules.RuleError, match="no cell named preamp_core"):
        run_check(tmp_path, layouts.clean(), cell="preamp_core")


@pytest.mark.parametrize("shapes, message", [
    (layouts.tie_missing(), "no substrate tie"),
    (layouts.nplus_missing(), "no N\\+ active outside a well"),
    (layouts.metal_missing(), "no Metal1"),
])
def test_layers_a_rule_needs(tmp_path, shapes, message):
    with pytest.raises(rules.RuleError, match=message):
        run_check(tmp_path, shapes)


# drawn blocks

@pytest.mark.parametrize("block", ["preamp_core", "trim_dac", "trim_ref"])
def test_drawn_block(block):
    layout = ROOT / "build" / f"{block}.gds"
    if not layout.is_file():
        pytest.fail(f"{layout.relative_to(ROOT)} is missing: run `make layout` first")
    _, violations, summary = rules.check(layout, block)
    assert violations == [], "\n".join([str(violation) for violation in violations] + [summary])



# every drawn cell, as make layout writes it

def drawn_cells():
    makefile = (ROOT / "Makefile").read_text()
    line = next(line for line in makefile.splitlines() if line.startswith("DRAWN :="))
    return line.split(":=", 1)[1].split()


@pytest.mark.parametrize("cell", drawn_cells())
def test_drawn_cell_meets_the_rules(cell):
    gds = ROOT / "build" / f"{cell}.gds"
    assert gds.is_file(), f"{gds} is missing; make test draws it first"
    result = run_script(gds)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.startswith(f"rules: PASS, 0 violations in {cell}")
