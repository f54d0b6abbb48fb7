import numpy as np
import pytest

from palisade import hysteresis, modes, offset

from synthetic import PERIOD, VDD, decision_log, level_log


# Reads after blank

def spike_log(path, spike_edges):
    """Input 1 mV low throughout, with decisions of 1 on the given edges, as a blanked spike leaves them."""
    levels = [-1.0] * 16
    bits = [int(k in spike_edges) for k in range(16)]
    return decision_log(path, levels, bits)


@pytest.mark.parametrize("spike_edges, expected", [((5, 6), 1), ((5, 6, 7), 2), ((5, 6, 7, 8), 3), ((3, 4), 0)])
def test_disturbed_reads_after_blank(tmp_path, spike_edges, expected):
    path = spike_log(tmp_path / "log.txt", spike_edges)
    assert modes.disturbed_reads(path, VDD, 6 * PERIOD, steady=0) == expected


def test_disturbed_reads_count_a_late_one(tmp_path):
    path = spike_log(tmp_path / "log.txt", (6, 9))
    assert modes.disturbed_reads(path, VDD, 6 * PERIOD, steady=0) == 4


def test_disturbed_reads_on_a_cut_log(tmp_path):
    path = spike_log(tmp_path / "log.txt", (5, 6))
    text = path.read_text().splitlines()
    path.write_text("\n".join(text[:700]) + "\n")
    with pytest.raises(offset.LogError):
        modes.disturbed_reads(path, VDD, 6 * PERIOD, steady=0)


# Wake-up

def wake_log(path, first_right):
    """+-2 mV in runs of four, wrong decisions before `first_right`, right ones from it on."""
    levels = [2.0 if (k // 4) % 2 == 0 else -2.0 for k in range(20)]
    bits = [int(level > 0) if k >= first_right else int(level < 0) for k, level in enumerate(levels)]
    return decision_log(path, levels, bits)


@pytest.mark.parametrize("first_right", [3, 9])
def test_wake_time_to_the_first_lasting_right_decision(tmp_path, first_right):
    path = wake_log(tmp_path / "log.txt", first_right)
    assert modes.wake_time(path, VDD, 0.5 * PERIOD, 19 * PERIOD) == pytest.approx((first_right - 0.5) * PERIOD, abs=1e-9)


def test_a_lucky_stale_decision_does_not_count(tmp_path):
    levels = [2.0] * 4 + [-2.0] * 4 + [2.0] * 12
    bits = [1, 1, 0, 1, 1, 1, 0, 1] + [1] * 12
    path = decision_log(tmp_path / "log.txt", levels, bits)
    assert modes.wake_time(path, VDD, 0.5 * PERIOD, 19 * PERIOD) == pytest.approx(7.5 * PERIOD, abs=1e-9)


def test_wake_that_never_comes_fails(tmp_path):
    levels = [2.0] * 20
    path = decision_log(tmp_path / "log.txt", levels, [0] * 20)
    with pytest.raises(offset.LogError):
        modes.wake_time(path, VDD, 0.5 * PERIOD, 19 * PERIOD)


def test_wake_on_a_missing_log(tmp_path):
    with pytest.raises(offset.LogError):
        modes.wake_time(tmp_path / "none.txt", VDD, 0.0, 1e-6)


# Flags

def test_flag_highs_found_at_their_edges(tmp_path):
    decisions = decision_log(tmp_path / "log.txt", [-1.0] * 12, [0] * 12)
    rows = [(int(k in (4, 7)), 1, 1) for k in range(12)]
    flags = level_log(tmp_path / "modes.txt", rows)
    found = modes.flag_highs(decisions, flags, VDD, 0.5 * PERIOD, 10.5 * PERIOD)
    assert found == pytest.approx([4 * PERIOD, 7 * PERIOD], abs=1e-9)


def test_flag_at_no_logic_level_fails(tmp_path):
    decisions = decision_log(tmp_path / "log.txt", [-1.0] * 12, [0] * 12)
    flags = level_log(tmp_path / "modes.txt", [(0.5, 1, 1)] * 12)
    with pytest.raises(offset.LogError):
        modes.flag_highs(decisions, flags, VDD, 0.5 * PERIOD, 10.5 * PERIOD)


# Hysteresis

def test_hysteresis_staircase_reaches_both_ends():
    levels = hysteresis.staircase_mv()
    assert levels[0] == levels[-1] == -5.0 and max(levels) == 5.0
    assert np.allclose(np.abs(np.diff(levels)), 0.25)


@pytest.mark.parametrize("measured, expected", [(6.0e-3, 25.0), (4.0e-3, 16.666667), (4.8e-3, 0.0)])
def test_hysteresis_error_against_four_steps(measured, expected):
    assert hysteresis.error_pct(measured, 1.2e-3) == pytest.approx(expected, rel=1e-5)


def test_hysteresis_error_needs_a_step():
    with pytest.raises(ValueError):
        hysteresis.error_pct(5e-3, 0.0)
