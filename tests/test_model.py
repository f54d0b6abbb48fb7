import json
import math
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
    values.update(high=nominal.trip_start + STEP * 31.5, low=nominal.trip_start - STEP * 32)
    for role in model.ROLES:
        values.update({f"gm_{role}": 50e-6, f"ids_{role}": 5e-6, f"gds_{role}": 0.5e-6,
                       f"width_{role}": 1.0, f"length_{role}": -1.0})
    return replica(values)


# an exponential replica pair: gm = I / nUT, and the 25 mV step shares 8 uA between the halves
THERMAL = 26e-3
GATE_STEP = 25e-3


def replica(values):
    plus = 8e-6 / (1 + math.exp(-GATE_STEP / THERMAL))
    minus = 8e-6 - plus
    values.update(ids_replica_plus=plus, gm_replica_plus=plus / THERMAL, ids_replica_minus=minus,
                  gm_replica_minus=minus / THERMAL, ids_difference=plus - minus, step_voltage=GATE_STEP)
    return values


# the branch difference of that pair is 8 uA times tanh(25 mV / 52 mV)
HALF = GATE_STEP / (2 * THERMAL)
BEND = math.tanh(HALF)


RESISTORS = {"rppd": {"rsh": 1.5, "w": 0.01, "l": 0.01, "mean": 1.0, "sigma": 1.0}}


def test_statistics_trim_to_half_a_step():
    coefficients = {kind: {"delvto": 3e-3, "factuo": 4e-3, "dw": 4e-9, "dl": 2e-9} for kind in ("nmos", "pmos")}
    before, after, codes, ranges = model.statistics(fit(), coefficients, RESISTORS, 5000, 7, model.schematic_roles())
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


# Roles and the per-sample model

CORE = """.subckt preamp_core vdd vss tail in_p in_n fold_p fold_n out_p out_n cm_sense vb_pcas vb_pload vb_ncas vcmfb
X0 vdd vdd vdd vdd sg13_lv_pmos w=6.5u l=0.5u
X1 tail in_p fold_n vdd sg13_lv_pmos w=6.5u l=0.5u
X2 fold_n in_p tail vdd sg13_lv_pmos w=6.5u l=0.5u
X3 fold_p in_n tail vdd sg13_lv_pmos w=13u
+ l=0.5u
X4 vss vcmfb fold_p vss sg13_lv_nmos w=10u l=1u
X5 fold_n vcmfb vss vss sg13_lv_nmos w=10u l=1u
X6 load_p vb_pload vdd vdd sg13_lv_pmos w=4u l=0.5u
X7 vdd vb_pload load_n vdd sg13_lv_pmos w=4u l=0.5u
X8 out_p vb_ncas fold_p vss sg13_lv_nmos w=4.5u l=0.13u
X9 fold_n vb_ncas out_n vss sg13_lv_nmos w=4.5u l=0.13u
X10 out_p vb_pcas load_p vdd sg13_lv_pmos w=2u l=0.13u
X11 out_n vb_pcas load_n vdd sg13_lv_pmos w=2u l=0.13u
X12 out_p sum_p vss rhigh l=73.25u w=0.5u b=0
.ends
"""
CORE_ROLES = ["pair_p", "pair_n", "sink_p", "sink_n", "load_p", "load_n", "cascode_p", "cascode_n", "load_cascode_p", "load_cascode_n"]


def core_roles(netlist=CORE):
    saved = model.ROLES, model.RESISTOR_ROLES
    model.ROLES = {role: saved[0][role] for role in CORE_ROLES}
    model.RESISTOR_ROLES = {}
    try:
        return model.find_roles(netlist)
    finally:
        model.ROLES, model.RESISTOR_ROLES = saved


def test_roles_are_found_by_their_nets_in_either_channel_order():
    roles = core_roles()
    assert [device.name for device in roles["pair_p"]] == ["X1", "X2"]
    assert [device.name for device in roles["pair_n"]] == ["X3"]
    assert roles["pair_n"][0].width == pytest.approx(13e-6)
    assert [device.name for device in roles["sink_p"]] == ["X4"]
    assert [device.name for device in roles["load_n"]] == ["X7"]
    assert roles["pair_p"][0].path == "n.xdut.xpreamp.xsplit.xcore.x1.nsg13_lv_pmos"
    assert not any(device.name == "X0" for devices in roles.values() for device in devices)


def test_a_missing_role_or_garbled_device_fails():
    with pytest.raises(model.ModelError, match="sink_n"):
        core_roles(CORE.replace("X5 fold_n vcmfb vss", "X5 fold_n vcmfb vdd"))
    with pytest.raises(model.ModelError, match="no subcircuit"):
        model.cell_devices(CORE, "trim_ref")
    with pytest.raises(model.ModelError, match="no w or l"):
        model.cell_devices(CORE.replace("w=4.5u l=0.13u", "w=4.5u"), "preamp_core")
    with pytest.raises(model.ModelError):
        model.number("4.5uu")
    assert model.number("2.5meg") == pytest.approx(2.5e6)
    assert model.number("0.13u") == pytest.approx(0.13e-6)


def deltas(roles, changed=None):
    """Zero deltas at the drawn sizes, with some devices changed."""
    values = {device.path: {"delvto": 0.0, "factuo": 1.0, "w": device.width, "l": device.length}
              if device.kind in model.MOS else dict.fromkeys(model.RESISTOR_DELTAS, 0.0)
              for devices in roles.values() for device in devices}
    for path, change in (changed or {}).items():
        values[path].update(change)
    return values


def core_fit(roles):
    fit = {}
    for role in roles:
        current = {"pair": 20e-6, "sink": 39e-6, "load": 9.6e-6, "cascode": 9.6e-6, "load_cascode": 9.6e-6}[role.rsplit("_", 1)[0]]
        fit.update({f"ids_{role}": current, f"gm_{role}": 20 * current, f"gds_{role}": current / 4,
                    f"width_{role}": 1.0, f"length_{role}": -1.0})
    return fit


def test_measured_threshold_gives_the_offset_with_its_sign():
    roles = core_roles()
    fit = core_fit(roles)
    shifted = model.Measured(roles, deltas(roles, {roles["pair_p"][0].path: {"delvto": 1e-3},
                                                   roles["pair_p"][1].path: {"delvto": 1e-3}}), RESISTORS)
    # the whole p side 1 mV up: its current falls by gm times 1 mV, so the trip point falls by 1 mV
    assert model.raw_offset(fit, shifted, latch=False)[0] == pytest.approx(-1e-3)
    half = model.Measured(roles, deltas(roles, {roles["pair_p"][0].path: {"delvto": 1e-3}}), RESISTORS)
    assert model.raw_offset(fit, half, latch=False)[0] == pytest.approx(-0.5e-3)
    other = model.Measured(roles, deltas(roles, {roles["pair_n"][0].path: {"delvto": 1e-3}}), RESISTORS)
    assert model.raw_offset(fit, other, latch=False)[0] == pytest.approx(1e-3)


def test_sink_and_load_errors_enter_with_opposite_signs():
    roles = core_roles()
    fit = core_fit(roles)
    sink = model.Measured(roles, deltas(roles, {roles["sink_p"][0].path: {"factuo": 1.01}}), RESISTORS)
    load = model.Measured(roles, deltas(roles, {roles["load_p"][0].path: {"factuo": 1.01}}), RESISTORS)
    assert model.raw_offset(fit, sink, latch=False)[0] == pytest.approx(0.01 * 39e-6 / 400e-6)
    assert model.raw_offset(fit, load, latch=False)[0] == pytest.approx(-0.01 * 9.6e-6 / 400e-6)
    wide = model.Measured(roles, deltas(roles, {roles["sink_p"][0].path: {"w": 10.1e-6}}), RESISTORS)
    assert model.raw_offset(fit, wide, latch=False)[0] == pytest.approx(0.01 * 39e-6 / 400e-6)


def test_cascode_threshold_moves_the_folded_node():
    roles = core_roles()
    fit = core_fit(roles)
    # 1 mV more threshold on the p cascode lowers fold_p by 1 mV: less sink current, more pair current into it
    cascode = model.Measured(roles, deltas(roles, {roles["cascode_p"][0].path: {"delvto": 1e-3}}), RESISTORS)
    expected = -(39e-6 / 4 + 20e-6 / 4) * 1e-3 / 400e-6
    assert model.raw_offset(fit, cascode, latch=False)[0] == pytest.approx(expected)


def test_nominal_header_drops_only_the_mismatch_libraries(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOSlv.lib mos_ss_mismatch\n.lib /kit/cornerRES.lib res_wcs_mismatch\n"
                      ".lib /kit/cornerDIO.lib dio_ss\n.option seed=2\n")

    class Run:
        folder = tmp_path

    run = Run()
    run.header = header
    nominal = model.nominal_setup(run)
    assert nominal.header.read_text() == (".lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerRES.lib res_wcs\n"
                                          ".lib /kit/cornerDIO.lib dio_ss\n.option seed=2\n")
    assert run.header == header
    header.write_text(".lib /kit/cornerRES.lib res_wcs_mismatch\n")
    with pytest.raises(model.ModelError, match="MOS"):
        model.nominal_setup(run)


def test_end_codes_set_the_trim_range():
    points = model.trip_codes()
    servo = {"start": 0.3e-3, "start_off": 0.9e-3, "below": -1.0e-3}
    servo.update({f"up{bit}": 0.3e-3 + 1.2e-3 * 2 ** bit for bit in range(5)})
    servo.update({f"down{bit}": -1.0e-3 - 1.2e-3 * 2 ** bit for bit in range(5)})
    linear = model.comparator(servo).trim_range
    servo.update(high=40e-3, low=-38e-3)
    assert set(points) >= {"high", "low"}
    assert model.comparator(servo).trim_range == pytest.approx(39e-3)
    assert model.comparator(servo).bend == pytest.approx(39e-3 / linear)


def test_missing_device_delta_fails():
    roles = core_roles()
    points = model.SAMPLE_CODES
    devices = model.probes(roles, model.DELTAS)
    lines = [f"trip_{label} = 1.0e-03\nnull_{label} = 1.0e-08" for label in points]
    lines += [f"{name}_start = 1.0e-03" for name, _ in devices]
    text = "\n".join(lines) + "\n"
    values = model.read_servo(text, points, devices, noise=False, ac=False)
    assert values["delvto_0"] == pytest.approx(1e-3)
    with pytest.raises(model.ModelError, match="delvto_3"):
        model.read_servo(text.replace("delvto_3_start = 1.0e-03\n", ""), points, devices, noise=False, ac=False)
    with pytest.raises(model.ModelError, match="at high"):
        model.read_servo(text.replace("null_high = 1.0e-08", "null_high = 5.0e-03"), points, devices, noise=False, ac=False)


# Terms of the step

def schematic_draw(changed=None):
    roles = model.schematic_roles()
    named = {}
    for role, change in (changed or {}).items():
        named.update({device.path: change for device in roles[role]})
    return model.Measured(roles, deltas(roles, named), RESISTORS)


def test_replica_slopes_follow_the_pair_transfer():
    # an exponential pair's difference is the tail times tanh(step / 2 nUT)
    step, tail = model.replica_slopes(fit())
    assert step == pytest.approx(HALF * (1 - BEND ** 2) / BEND)
    assert step == pytest.approx(0.8610, abs=1e-4)
    assert tail == pytest.approx(1.0)
    assert model.pair_exponent(fit()) == pytest.approx(1.0)


def test_replica_threshold_enters_through_the_pair_transfer():
    # 1 mV more threshold on the driven half is 1 mV less gate step, less the part that the tail returns
    draw = schematic_draw({"replica_plus": {"delvto": 1e-3}})
    expected = -(1 - BEND ** 2) / (2 * THERMAL * BEND) * 1e-3
    assert model.replica_pair(fit(), draw)[0] == pytest.approx(expected)
    assert expected == pytest.approx(-0.03444, abs=1e-5)


def test_mirror_diode_moves_both_bias_currents():
    # a 1% stronger diode takes 1% off the reference and the tail alike; the tail's share cancels
    # in an exponential pair, and the gate step's is left
    draw = schematic_draw({"mirror_diode": {"factuo": 1.01}})
    assert model.step_factor(fit(), draw)[0] - 1 == pytest.approx(-0.01 * 0.86105, rel=1e-4)


def test_step_resistor_scales_the_step_through_the_gate_step():
    roles = model.schematic_roles()
    piece = roles["step_resistor"][0]
    assert len(roles["step_resistor"]) == 4
    assert model.resistor_error(piece, (1.0, 0.0, 0.0), RESISTORS["rppd"]) == pytest.approx(0.015 / math.sqrt(0.5 * 12.425))
    assert model.resistor_error(piece, (0.0, 1.0, 0.0), RESISTORS["rppd"]) == pytest.approx(-0.01 / math.sqrt(12.425) / 0.5)
    draw = model.Measured(roles, deltas(roles, {piece.path: {"nsmm_rsh": 1.0}}), RESISTORS)
    assert model.step_factor(fit(), draw)[0] - 1 == pytest.approx(0.86105 * 0.0060181 / 4, rel=1e-4)


def test_switch_threshold_shifts_its_bit():
    # 1 mV on one switch of bit 3 lifts its source node by half a millivolt over both steerings
    values = fit()
    draw = schematic_draw({"switch3_n": {"delvto": 1e-3}})
    assert model.switch_shift(values, draw, 3)[0] == pytest.approx(-0.5e-3 * 0.5e-6 / 5e-6)
    assert model.switch_shift(values, draw, 2)[0] == 0


def test_width_sensitivity_scales_width_errors():
    roles = core_roles()
    values = core_fit(roles)
    values["width_sink_p"] = 0.78
    wide = model.Measured(roles, deltas(roles, {roles["sink_p"][0].path: {"w": 10.1e-6}}), RESISTORS)
    assert model.raw_offset(values, wide, latch=False)[0] == pytest.approx(0.78 * 0.01 * 39e-6 / 400e-6)


def test_size_deck_biases_a_pmos_below_its_source():
    roles = {"unit5": model.schematic_roles()["unit5"]}
    deck = model.size_deck({"bias_vgs_unit5": 0.5, "bias_vds_unit5": 0.7, "bias_vsb_unit5": 0.1}, roles)
    assert "vg0 g0 0 -0.5\n" in deck and "vd0 d0 0 -0.7\n" in deck and "vb0 b0 0 0.1\n" in deck
    assert re.search(r"(?m)^xwide0 d0 g0 0 b0 sg13_lv_pmos w=1\.616e-05 l=4e-06 ng=32 ", deck)


def test_kit_resistor_mismatch_is_read_and_garbage_fails():
    text = (".subckt rppd 1 2 bn\n.param w=0.5e-6\n+nsmm_rsh='gauss(1, 1, (mm_ok != 1 ? 0 : 1))'\n"
            ".model res_rppd r3_cmc\n+smm_rsh=1.5 ; relative\n+smm_w=0.01\n+smm_l=0.01\n.ends rppd\n")
    assert model.kit_resistor_mismatch(text) == {"rppd": {"rsh": 1.5, "w": 0.01, "l": 0.01, "mean": 1.0, "sigma": 1.0}}
    with pytest.raises(model.ModelError, match="rppd"):
        model.kit_resistor_mismatch(text.replace("+smm_w", "+other"))


# resistor chains

def piece(name, a, b):
    return model.Device("trim_ref", name, "rppd", a, "", b, 0.5e-6, 12.425e-6)


def test_step_chain_leaves_other_pieces_out():
    pieces = [piece("xr3", "s2", "g1"), piece("xr1", "g2", "s1"), piece("xr2", "s1", "s2"),
              piece("xb1", "bias0", "b1"), piece("xb2", "b1", "vss")]
    chain = model.resistor_chain(pieces, "g2", "g1", "step")
    assert [device.name for device in chain] == ["xr1", "xr2", "xr3"]


@pytest.mark.parametrize("pieces", [
    [piece("xr1", "g2", "s1"), piece("xr2", "s1", "g1"), piece("xr9", "s1", "vss")],
    [piece("xr1", "g2", "s1")],
    [piece("xr1", "g2", "s1"), piece("xr0", "g2", "s1"), piece("xr2", "s1", "g1")],
])
def test_branched_or_open_chain_fails(pieces):
    with pytest.raises(model.ModelError):
        model.resistor_chain(pieces, "g2", "g1", "step")
