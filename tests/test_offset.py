import numpy as np
import pytest

from palisade import offset

from synthetic import PERIOD, VDD, staircase_mv, synthetic_log


@pytest.mark.parametrize("known", [0.73, -1.21, 0.05, -0.35])
def test_residual_of_known_offset(tmp_path, known):
    trip = offset.measure(synthetic_log(tmp_path / "log.txt", known), VDD)
    assert trip.residual * 1e3 == pytest.approx(known, abs=0.06)
    assert abs(trip.hysteresis) * 1e3 < 0.11


def test_hysteresis_and_each_edge(tmp_path):
    trip = offset.measure(synthetic_log(tmp_path / "log.txt", 0.3, hysteresis_mv=0.4), VDD)
    assert trip.up * 1e3 == pytest.approx(0.5, abs=0.06)
    assert trip.down * 1e3 == pytest.approx(0.1, abs=0.06)
    assert trip.hysteresis * 1e3 == pytest.approx(0.4, abs=0.11)
    assert trip.residual * 1e3 == pytest.approx(0.3, abs=0.06)


def test_offset_outside_fine_steps(tmp_path):
    trip = offset.measure(synthetic_log(tmp_path / "log.txt", -2.2), VDD)
    assert trip.residual * 1e3 == pytest.approx(-2.25, abs=0.01)


@pytest.mark.parametrize("known", [1.55, -1.55])
@pytest.mark.parametrize("lag_mv", [0.0, 0.03, 0.15])
def test_die_just_past_the_limit(tmp_path, known, lag_mv):
    # Settling lag reads the rising trip late and the falling one early, as hysteresis does.
    # At cold it is about 0.015 mV after a 0.1 mV step, and 0.075 mV after a 0.5 mV one.
    trip = offset.measure(synthetic_log(tmp_path / "log.txt", known, hysteresis_mv=lag_mv), VDD)
    assert abs(trip.residual) * 1e3 > 1.5
    assert trip.residual * 1e3 == pytest.approx(known, abs=0.06)


def test_decision_read_before_next_edge(tmp_path):
    time, (vin, out, clock) = offset.read_waveforms(synthetic_log(tmp_path / "log.txt", 0.0))
    log = offset.decisions(time, vin, out, clock, VDD)
    assert log[0].edge == pytest.approx(PERIOD, abs=1e-9)
    assert [decision.bit for decision in log[:4]] == [0, 0, 0, 0]


def test_worst_seed_in_both_orders():
    seeds = [0.41, -1.22, 0.93]
    assert offset.worst(seeds) == -1.22
    assert offset.worst(seeds[::-1]) == -1.22
    assert offset.worst([1.3, -0.2]) == 1.3
    assert offset.worst([-0.2, 1.3]) == 1.3


def test_staircase_that_never_crosses(tmp_path):
    with pytest.raises(offset.LogError):
        offset.measure(synthetic_log(tmp_path / "log.txt", 5.0), VDD)


def test_truncated_mid_line(tmp_path):
    path = synthetic_log(tmp_path / "log.txt", 0.5)
    text = path.read_text()
    path.write_text(text[: len(text) // 2 + 7])
    with pytest.raises(offset.LogError):
        offset.measure(path, VDD)


def test_truncated_at_line_end(tmp_path):
    path = synthetic_log(tmp_path / "log.txt", 0.5)
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[: len(lines) // 2]))
    with pytest.raises(offset.LogError):
        offset.measure(path, VDD, until=len(staircase_mv()) * PERIOD)


def test_garbled_value(tmp_path):
    path = synthetic_log(tmp_path / "log.txt", 0.5)
    lines = path.read_text().splitlines(keepends=True)
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("".join(lines))
    with pytest.raises(offset.LogError):
        offset.measure(path, VDD)


def test_missing_log(tmp_path):
    with pytest.raises(offset.LogError):
        offset.measure(tmp_path / "none.txt", VDD)


def test_output_between_levels(tmp_path):
    path = synthetic_log(tmp_path / "log.txt", 0.5)
    table = np.loadtxt(path)
    table[:, 3] = np.where(table[:, 3] > 0, 0.5 * VDD, 0.0)
    np.savetxt(path, table, fmt="%.9e")
    with pytest.raises(offset.LogError):
        offset.measure(path, VDD)
