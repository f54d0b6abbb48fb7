import numpy as np
import pytest

from palisade import offset

VDD = 1.2
PERIOD = 100e-9
STEP = 1e-9


def staircase_mv():
    coarse_up = [-3.0, -2.5, -2.0, -1.5]
    fine = [round(-1.0 + 0.1 * k, 1) for k in range(21)]
    coarse_top = [1.5, 2.0, 2.5, 3.0]
    up = coarse_up + fine + coarse_top
    return up + up[::-1][1:]


def synthetic_log(path, offset_mv, hysteresis_mv=0.0, delay=3e-9, levels=None):
    """A comparator with a known trip point, written as ngspice's wrdata writes the bench's vectors."""
    levels = staircase_mv() if levels is None else levels
    clocks = len(levels) + 2
    time = np.arange(0, clocks * PERIOD, STEP)
    phase = np.mod(time, PERIOD)
    clock = np.where(phase < PERIOD / 2, VDD, 0.0)
    vin = np.full_like(time, levels[0] * 1e-3)
    out = np.zeros_like(time)
    bit = 0
    for k in range(clocks):
        edge = k * PERIOD
        level = levels[min(k, len(levels) - 1)] * 1e-3
        vin[time >= edge + 1e-9] = level
        applied = levels[min(max(k - 1, 0), len(levels) - 1)] * 1e-3 if k else levels[0] * 1e-3
        threshold = (offset_mv + (hysteresis_mv / 2 if bit == 0 else -hysteresis_mv / 2)) * 1e-3
        bit = int(applied > threshold)
        out[time >= edge + delay] = bit * VDD
    columns = np.column_stack([time, vin, time, out, time, clock])
    np.savetxt(path, columns, fmt="%.9e")
    return path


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
