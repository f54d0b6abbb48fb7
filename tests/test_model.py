import json
import re

import numpy as np
import pytest

from palisade import closed_loop, model

STEP = 1.25e-3


def binary(offset, step=STEP, weights=None, tau=45e-9):
    """A comparator whose DAC is an exact binary ladder about code 31.25, with a raw offset."""
    weights = [step * 2 ** bit for bit in range(6)] if weights is None else weights
    lower = tuple(weights[:5])
    start = offset + step * 0.25
    return model.Comparator(trip_start=start, upper=lower, lower=lower, midstep=weights[5] - sum(lower),
                            round_unit=step / 2, tau=tau)


def expected_code(comparator):
    """The largest code whose trip point with round on is below zero, as a binary search on a monotonic ladder finds it."""
    below = [code for code in range(64) if comparator.trip(code) < 0]
    return max(below) if below else 0


def test_no_mismatch_ends_within_half_a_step():
    code, residual = model.search(binary(0.0))
    assert code == 31
    assert abs(residual) <= STEP / 2


@pytest.mark.parametrize("offset", [-17.3e-3, -4.61e-3, -0.2e-3, 0.2e-3, 3.9e-3, 22.05e-3])
def test_known_offset_gives_the_predicted_code(offset):
    comparator = binary(offset)
    code, residual = model.search(comparator)
    assert code == expected_code(comparator)
    assert code == pytest.approx(31 - offset / STEP, abs=1)
    assert abs(residual) <= STEP / 2 + 1e-9


def test_offset_signs_move_the_code_opposite_ways():
    low, _ = model.search(binary(-6e-3))
    high, _ = model.search(binary(6e-3))
    assert low > 31 > high
    assert low - 31 == pytest.approx(31 - high, abs=1)


def test_past_the_range_ends_on_the_end_codes():
    assert model.search(binary(-60e-3))[0] == 63
    assert model.search(binary(60e-3))[0] == 0


def test_doubled_bit_weight_shows_in_the_code():
    offset = -7.3e-3
    plain, _ = model.search(binary(offset))
    weights = [STEP * 2 ** bit for bit in range(6)]
    weights[2] *= 2
    doubled = binary(offset, weights=weights)
    code, _ = model.search(doubled)
    assert code == expected_code(doubled)
    assert plain == 37 and code == 35


def test_rounding_boundary_either_side():
    boundary = binary(0.0)
    edge = -boundary.trip(33)
    below, _ = model.search(binary(edge - 2e-6))
    above, _ = model.search(binary(edge + 2e-6))
    assert (below, above) == (33, 32)


def test_slow_preamp_lags_the_search():
    # with a 2 us time constant the trial at code 48 still sees most of the start code's -10 mV
    offset = -10.3e-3
    fast, _ = model.search(binary(offset))
    slow, _ = model.search(binary(offset, tau=2e-6))
    assert fast == expected_code(binary(offset)) == 39
    assert slow >= 48


def test_arrays_follow_the_scalars():
    offsets = np.array([-9e-3, -1e-4, 2.2e-3, 30e-3])
    codes, residuals = model.search(binary(offsets))
    for offset, code, residual in zip(offsets, codes, residuals):
        assert (code, residual) == model.search(binary(offset))


def test_decision_noise_spreads_codes():
    rng = np.random.default_rng(3)
    comparator = binary(np.full(4000, -STEP * 0.75))
    noisy = model.Comparator(**{**comparator.__dict__, "noise": 0.4e-3})
    codes, _ = model.search(noisy, rng)
    quiet, _ = model.search(comparator)
    assert len(set(np.unique(quiet))) == 1
    assert len(np.unique(codes)) > 1


def test_trim_range_of_a_ladder():
    comparator = binary(0.0)
    assert comparator.trim_range == pytest.approx(63 * STEP / 2)
    weights = [STEP * 2 ** bit for bit in range(6)]
    weights[5] /= 2
    assert binary(0.0, weights=weights).trim_range == pytest.approx(47 * STEP / 2)


def servo_log(points, drop=None):
    lines = []
    for number, label in enumerate(points):
        lines += [f"trip_{label} = {(number - 2) * 1e-3:.6e}", f"null_{label} = 1.0e-07"]
    lines += ["gain_db = 4.5e+01", "tau_ns = 5.0e+01", "noise_uv = 6.0e+01"]
    return "\n".join(line for line in lines if not (drop and line.startswith(drop))) + "\n"


def test_servo_log_is_read():
    points = model.trip_codes()
    values = model.read_servo(servo_log(points), points)
    assert values["start"] == pytest.approx(-2e-3)
    assert values["tau"] == pytest.approx(50e-9)
    assert values["noise"] == pytest.approx(60e-6)


def test_truncated_servo_log_fails():
    points = model.trip_codes()
    text = servo_log(points)
    with pytest.raises(model.ModelError):
        model.read_servo(text[:len(text) // 2], points)
    with pytest.raises(model.ModelError):
        model.read_servo(servo_log(points, drop="noise_uv"), points)


def test_servo_that_did_not_null_fails():
    points = model.trip_codes()
    text = servo_log(points).replace("null_up2 = 1.0e-07", "null_up2 = 3.0e-03")
    with pytest.raises(model.ModelError, match="up2"):
        model.read_servo(text, points)


def test_missing_or_garbled_fit_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no block-run fit"):
        model.read_fit("typ", tmp_path)
    (tmp_path / "typ").mkdir()
    (tmp_path / "typ" / "fit.json").write_text("{\"start\": 1e-3,")
    with pytest.raises(model.ModelError, match="not a fit"):
        model.read_fit("typ", tmp_path)
    (tmp_path / "typ" / "fit.json").write_text(json.dumps({"start": 1e-3, "gain_db": "high"}))
    with pytest.raises(model.ModelError, match="no usable"):
        model.read_fit("typ", tmp_path)


def test_kit_coefficients_are_read_and_garbage_fails():
    text = "\n".join(f".param sg13g2_lv_{kind}_{key}_mm = {value}" for kind in ("nmos", "pmos")
                     for key, value in (("delvto", 0.004), ("factuo", 0.005), ("dw", 4e-9), ("dl", 2e-9)))
    table = model.kit_mismatch(text)
    assert table["pmos"]["delvto"] == pytest.approx(0.004)
    with pytest.raises(model.ModelError):
        model.kit_mismatch(text.replace("pmos_factuo", "pmos_other"))


def test_summary_picks_the_worst_in_both_orders():
    assert model.summary(np.array([0.4e-3, -0.9e-3, 0.7e-3]))["worst"] == pytest.approx(-0.9e-3)
    assert model.summary(np.array([0.7e-3, -0.9e-3, 0.4e-3]))["worst"] == pytest.approx(-0.9e-3)
    assert model.summary(np.array([0.9e-3, -0.2e-3]))["worst"] == pytest.approx(0.9e-3)
    assert model.summary(np.array([1e-3, 2e-3]))["within"] == pytest.approx(0.5)


def fit():
    nominal = binary(0.0)
    values = {"start": nominal.trip_start, "start_off": nominal.trip_start + STEP / 2,
              "below": nominal.trip_start - STEP, "gain_db": 45.0, "tau": 45e-9, "noise": 50e-6, "latch_shift": 0.0}
    for bit in range(5):
        values[f"up{bit}"] = nominal.trip_start + STEP * 2 ** bit
        values[f"down{bit}"] = nominal.trip_start - STEP - STEP * 2 ** bit
    devices = {"pair": (119e-6, 5e-6), "sink": (290e-6, 18e-6), "load": (65e-6, 5e-6), "unit": (2.2e-6, 0.27e-6),
               "replica": (20e-6, 5e-6), "subtract": (70e-6, 5e-6), "difference": (8e-6, 0.6e-6), "drive": (11e-6, 1e-6),
               "sink_bias": (90e-6, 5e-6), "tail_diode": (70e-6, 5e-6), "tail": (70e-6, 5e-6), "reference": (55e-6, 5e-6)}
    for role, (gm, current) in devices.items():
        values[f"gm_{role}"] = gm
        values[f"ids_{role}"] = current
    return values


def test_statistics_trim_to_half_a_step():
    coefficients = {kind: {"delvto": 3e-3, "factuo": 4e-3, "dw": 4e-9, "dl": 2e-9} for kind in ("nmos", "pmos")}
    before, after, codes, ranges = model.statistics(fit(), coefficients, 5000, 7)
    assert 0.3e-3 < np.std(before) < 5e-3
    assert np.mean(np.abs(after) <= 0.6 * STEP * 1.2) > 0.99
    assert np.std(after) < np.std(before) / 2
    assert codes.min() >= 0 and codes.max() <= 63
    assert np.median(ranges) == pytest.approx(63 * STEP / 2, rel=0.05)


def test_block_harness_keeps_every_instance_in_place():
    harness = closed_loop.project_text("benches/harness.spice")
    blocks = model.block_harness(clocked=True)
    instances = re.compile(r"(?m)^x\S+ .*$")
    assert instances.findall(harness) == instances.findall(blocks)
    assert not re.search(r"(?m)^a\S+ |^\.model .*(d_cosim|bridge)|pwl\(0 0 1u", blocks)
    assert "vcal cal_raw 0 0" in blocks
