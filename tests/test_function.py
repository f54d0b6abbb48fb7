import numpy as np
import pytest

from palisade import function, offset

from synthetic import PERIOD, VDD, synthetic_log

PATTERN = "----+----++++-++++" + "-+" * 7


def levels(size_mv, shift_mv=0.0):
    return [(size_mv if sign == "+" else -size_mv) + shift_mv for sign in PATTERN]


def count_wrong(path, residual=0.0):
    return len(function.wrong_decisions(path, VDD, start=0.0, count=len(PATTERN), residual=residual))


def test_clean_comparator(tmp_path):
    assert count_wrong(synthetic_log(tmp_path / "log.txt", 0.0, levels=levels(3))) == 0


def test_offset_beyond_the_pattern(tmp_path):
    path = synthetic_log(tmp_path / "log.txt", 3.5, levels=levels(3))
    assert count_wrong(path) == PATTERN.count("+")


def test_residual_taken_off_the_input(tmp_path):
    path = synthetic_log(tmp_path / "log.txt", 0.0, levels=levels(1))
    assert count_wrong(path) == 0
    assert count_wrong(path, residual=2e-3) == PATTERN.count("-")
    assert count_wrong(path, residual=-2e-3) == PATTERN.count("+")


def test_late_decision(tmp_path):
    path = synthetic_log(tmp_path / "log.txt", 0.0, levels=levels(3), delay=0.6 * PERIOD)
    assert count_wrong(path) > 0


def test_undecided_output(tmp_path):
    path = synthetic_log(tmp_path / "log.txt", 0.0, levels=levels(3))
    table = np.loadtxt(path)
    table[:, 3] = 0.5 * VDD
    np.savetxt(path, table, fmt="%.9e")
    assert count_wrong(path) == len(PATTERN)


def test_truncated_log(tmp_path):
    path = synthetic_log(tmp_path / "log.txt", 0.0, levels=levels(3))
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[: len(lines) * 2 // 3]))
    with pytest.raises(offset.LogError):
        count_wrong(path)
