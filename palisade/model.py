"""Error model of the palisade comparator: raw offset, the SAR's search, and offset statistics before and after trim.

Usage: python3 -m palisade.model bench [--corner typ] [--seed N] [--vcm 0.3]     model against transistors on one sample
       python3 -m palisade.model range [--corner typ] [--seed N] [--vcm 0.3]     trim range, and the model's equations on one sample
       python3 -m palisade.model fit --corner typ                                 block runs for the statistics, no mismatch
       python3 -m palisade.model stats [--samples 100000] [--plot OUT.png]      statistics before and after trim at every corner
Under signoff the corner, seed, condition and netlist come from its SIGNOFF_ variables.
"""

import argparse
import copy
import dataclasses
import json
import math
import re
import sys
import time
from pathlib import Path

import numpy as np
from scipy import stats as distributions

from . import cal, clock, closed_loop, spice

BITS = 6
START = 0b100000
PERIOD = 100e-9
BIT_CLOCKS = 5
FIT_FOLDER = Path("build/model")


class ModelError(ValueError):
    """A block run is missing, cut short or not what the model reads."""


# Trip point of one sample

@dataclasses.dataclass(frozen=True)
class Comparator:
    """Input-referred trip point against the code, in volts.

    The lower five bits have their own weights above and below mid-scale, because the input pair's
    transfer bends the servo-measured trip point by up to 20% towards the ends of the range. The
    search only needs the sign of the trip point, which is in doubt only near the sample's own zero
    crossing, so the weights on the side that the MSB decision picks are the ones that count."""

    trip_start: float
    upper: tuple
    lower: tuple
    midstep: float
    round_unit: float
    tau: float = 60e-9
    noise: float = 0.0
    bend: float = 1.0

    def trip(self, code, rounding=1):
        """Trip point at `code` with round on (1) or off (0); codes and parameters may be arrays."""
        code = np.asarray(code)
        bits = [(code >> bit) & 1 for bit in range(BITS - 1)]
        above = sum(weight * bit for weight, bit in zip(self.upper, bits))
        below = -self.midstep - sum(weight * (1 - bit) for weight, bit in zip(self.lower, bits))
        return self.trip_start + np.where(code & START, above, below) + self.round_unit * (1 - np.asarray(rounding))

    @property
    def msb_weight(self):
        return self.midstep + sum(self.lower)

    @property
    def trim_range(self):
        """Half the span of the trip point over the codes, round off.

        The weights sum to the span that a linear pair would give, and `bend` is the measured end
        codes' span over that sum (the pair's transfer compresses at the ends of the range)."""
        return 0.5 * self.bend * (self.trip(2 ** BITS - 1, 0) - self.trip(0, 0))


def search(comparator, rng=None):
    """The SAR's own search; returns the final code and the trip point left after round falls.

    Each trial code is held BIT_CLOCKS clocks and the decision read on the last of them was made
    BIT_CLOCKS - 1 clocks after the code changed, so the preamp has settled through that much of its
    output time constant. With the inputs shorted the comparator says 1 when its trip point is below
    zero, and a 1 keeps the trial bit."""
    settle = math.exp(-(BIT_CLOCKS - 1) * PERIOD / comparator.tau)
    code = np.full(np.shape(comparator.trip_start), START)
    seen = comparator.trip(code)
    for bit in range(BITS - 1, -1, -1):
        trial = code | (1 << bit)
        target = comparator.trip(trial)
        seen = target + (seen - target) * settle
        if rng is not None and np.any(comparator.noise):
            seen = seen + rng.normal(0.0, 1.0, np.shape(seen)) * comparator.noise
        code = np.where(seen < 0, trial, trial & ~(1 << bit))
    if code.ndim == 0:
        return int(code), float(comparator.trip(code, 0))
    return code, comparator.trip(code, 0)


# Block runs of one sample

SUPPLY_LINES = tuple(f"v{name} {node} 0 pwl(0 0 1u {{vdd}})" for name, node in
                     (("supply", "vdd"), ("logic", "vdd_logic"), ("load", "vdd_load"), ("bench", "vdd_bench")))
LOGIC_LINE = re.compile(r"(?m)^a\S+ \[.*\n(?:\+.*\n)*")
LOGIC_MODEL = re.compile(r"(?m)^\.model \S+ (adc_bridge|dac_bridge|d_cosim)\b.*\n")
CLOCK_LINE = re.compile(r"(?m)^vclock clock_source 0 pwl\(\n(?:\+.*\n)+")
FIRST_EDGE = 20e-9


def fail(message):
    sys.exit(f"model: {message}")


def block_harness(clocked):
    """The bench harness with a steady supply, the comparator enabled, the code and round from
    parameters b0..b5 and br, cal low, and the clock held low or running from FIRST_EDGE.

    Only sources change. Every subcircuit instance keeps its place, so that a seed draws the same
    mismatch device for device as in the calibration run."""
    harness = closed_loop.project_text("benches/harness.spice")
    for line in SUPPLY_LINES:
        if harness.count(line) != 1:
            fail(f"benches/harness.spice no longer holds the line {line!r}")
        harness = harness.replace(line, line.split(" pwl")[0] + " {vdd}")
    if len(LOGIC_LINE.findall(harness)) != 3 or len(LOGIC_MODEL.findall(harness)) != 3 or len(CLOCK_LINE.findall(harness)) != 1:
        fail("benches/harness.spice no longer holds one clock source and three XSPICE logic instances")
    harness = LOGIC_MODEL.sub("", LOGIC_LINE.sub("", harness))
    held = clock.source(FIRST_EDGE, LATCH_EDGES + 1) if clocked else "vclock clock_source 0 0\n"
    harness = CLOCK_LINE.sub(lambda match: held, harness)
    lines = [f"vcode{bit} code{bit}_raw 0 {{b{bit}*vdd}}" for bit in range(BITS)]
    lines += ["vround round_raw 0 {br*vdd}", "vcal cal_raw 0 0", "vpower power_raw 0 {vdd}"]
    return (harness + "\n* comparator enabled, code and round held by the bench, calibration switches open\n"
            + "\n".join(lines) + "\n")


def deck_top(vcm, clocked):
    return f""".include {spice.ROOT / 'spice/preamp.spice'}
.include {spice.ROOT / 'spice/palisade.spice'}
.param {code_params(START, 1)}
.param vcm={vcm}
{block_harness(clocked)}"""


def code_params(code, rounding):
    return " ".join([f"b{bit}={(code >> bit) & 1}" for bit in range(BITS)] + [f"br={rounding}"])


def trip_codes(ends=True):
    """Labels and (code, round) of the servo operating points, ordered so that each moves the trip point little;
    `ends` adds the end codes with round off, which only the trim range needs."""
    points = {"start": (START, 1), "start_off": (START, 0)}
    points.update({f"up{bit}": (START + (1 << bit), 1) for bit in range(BITS - 1)})
    if ends:
        points["high"] = (2 ** BITS - 1, 0)
    points["below"] = (START - 1, 1)
    points.update({f"down{bit}": (START - 1 - (1 << bit), 1) for bit in range(BITS - 1)})
    if ends:
        points["low"] = (0, 0)
    return points


# largest input-referred error that the servo may leave, from its output null over the preamp gain
NULL_LIMIT = 1e-6


def code_levels(code, rounding, vdd):
    """alter lines that set the code and round sources; unlike alterparam they need no reset, which
    re-reads the whole netlist."""
    levels = [(f"vcode{bit}", (code >> bit) & 1) for bit in range(BITS)] + [("vround", rounding)]
    return [f"alter {source} dc = {level * vdd:g}" for source, level in levels]


def servo_deck(vcm, vdd, points, devices=(), noise=True, ac=True):
    """Trip points by a DC servo on the preamp outputs, then gain, bandwidth and noise at the start code.

    The servo is clipped at 200 mV so that an operating point cannot settle with one input device
    cut off. Its filter (1 kOhm into 1 MF) opens it above a nanohertz, so the .ac and .noise see the
    preamp open, and it keeps the servo node well tied for the operating points."""
    control = []
    for label, (code, rounding) in points.items():
        control += code_levels(code, rounding, vdd)
        control += ["op",
                    f"let trip_{label} = v(inp) - v(inn)",
                    f"let null_{label} = v(xdut.pre_p) - v(xdut.pre_n)",
                    f"print trip_{label} null_{label}"]
        if label == "start":
            control += [f"let {name}_{label} = {expression}" for name, expression in devices]
            control += [f"print {name}_{label}" for name, _ in devices]
    control += code_levels(START, 1, vdd)
    if ac:
        control += ["ac dec 20 1 1g",
                "set ac_plot = $curplot",
                    "let gain = mag(v(xdut.pre_p) - v(xdut.pre_n))",
                    "meas ac gain_lf find gain at=10",
                    "let corner = gain_lf / sqrt(2)",
                    "meas ac f3db when gain=corner fall=1",
                    "let tau_ns = 1e9 / (2 * pi * f3db)",
                    "let gain_db = 20 * log10(gain_lf)",
                    "print gain_db tau_ns"]
    if ac and noise:
        control += ["noise v(xdut.pre_p, xdut.pre_n) vshift dec 20 1 100meg",
                    "let noise_uv = onoise_total * 1e6 / {$ac_plot}.gain_lf",
                    "print noise_uv"]
    return f"""{deck_top(vcm, False)}
* input held at the trip point
vinn inn_source 0 {{vcm}}
rinn inn_source inn 1k noisy=0
bservo servo_raw 0 v = 0.2 * tanh(5e4 * (v(xdut.pre_n) - v(xdut.pre_p)))
rservo servo_raw servo 1k noisy=0
cservo servo 0 1meg
vshift inp_source servo dc {{vcm}} ac 1
rinp inp_source inp 1k noisy=0

* The servo's loop gain defeats Newton from a cold start at every operating point, so ngspice's
* dynamic gmin stepping reaches it. Five fixed steps were quicker, but failed at cold once the bias
* tree's mirrors had their footers.
.option gminsteps=1

.control
{chr(10).join(control)}
.endc
.end
"""


def latch_deck(vcm, vdd, held, edges, steps, span):
    """Comparator trip at the start code: the input is bisected about the preamp's own trip point
    `held`, each trial a fresh operating point and `edges` clock edges, judged on the last decision."""
    stop = FIRST_EDGE + (edges - 1) * PERIOD + 0.9 * PERIOD
    return f"""{deck_top(vcm, True)}
* input at the preamp's trip point plus the trial shift
vinn inn_source 0 {{vcm}}
rinn inn_source inn 1k
vheld held 0 {{vcm + {held:.9e}}}
vtrial inp_source held 0
rinp inp_source inp 1k

.control
let low = {-span:.6e}
let high = {span:.6e}
repeat {steps}
  let middle = (low + high) / 2
  alter vtrial dc = middle
  tran 5n {stop:.5e} 0 25n
  meas tran decided find v(out) at={stop - 5e-9:.5e}
  if decided > {vdd / 2:.4f}
    let high = middle
  else
    let low = middle
  end
  destroy all
end
let latch_shift = (low + high) / 2
let latch_width = high - low
print latch_shift latch_width
.endc
.end
"""


def measured(log, name):
    try:
        return closed_loop.measured(log, name)
    except RuntimeError as error:
        raise ModelError(f"{error}; the block run was cut short or failed") from None


# Preamp gain taken for the null check of a servo run without .ac. Every corner's gain is above it,
# so the check is stricter than with the measured gain.
NULL_GAIN_DB = 40.0


def read_servo(log, points, devices=(), noise=True, ac=True):
    """Trip points, gain, time constant, noise and device values from a servo run's log."""
    values = {"gain_db": measured(log, "gain_db") if ac else NULL_GAIN_DB}
    gain = 10 ** (values["gain_db"] / 20)
    for label in points:
        null = measured(log, f"null_{label}")
        if not abs(null) / gain <= NULL_LIMIT:
            raise ModelError(f"the servo left {null * 1e6:.1f} uV on the preamp outputs at {label}")
        values[label] = measured(log, f"trip_{label}")
    for name, _ in devices:
        values[name] = measured(log, f"{name}_start")
    if not ac:
        return values
    values["tau"] = measured(log, "tau_ns") * 1e-9
    values["noise"] = measured(log, "noise_uv") * 1e-6 if noise else 0.0
    for name in ("gain_db", "tau", "noise")[:3 if noise else 2]:
        if not math.isfinite(values[name]) or values[name] <= 0:
            raise ModelError(f"the servo run gave {name} = {values[name]}")
    return values


def comparator(servo, latch_shift=0.0, noise=None):
    """The model's parameters from the servo trip points and the latch's own shift at the start code."""
    start = servo["start"]
    linear = Comparator(
        trip_start=start + latch_shift,
        upper=tuple(servo[f"up{bit}"] - start for bit in range(BITS - 1)),
        lower=tuple(servo["below"] - servo[f"down{bit}"] for bit in range(BITS - 1)),
        midstep=start - servo["below"],
        round_unit=servo["start_off"] - start,
        tau=servo.get("tau", 60e-9),
        noise=servo.get("noise", 0.0) if noise is None else noise)
    if "high" not in servo:
        return linear
    return dataclasses.replace(linear, bend=0.5 * (servo["high"] - servo["low"]) / linear.trim_range)


LATCH_EDGES = BIT_CLOCKS - 1
# +-800 uV in 9 halvings keeps the 3.1 uV resolution, four times the largest shift seen on a sample
LATCH_STEPS = 9
LATCH_SPAN = 800e-6


def block_runs(setup, vcm, latch=True, devices=(), noise=True, ac=True, ends=True, name="model_servo", points=None):
    """Servo and latch runs of one sample; returns the servo values, the latch shift and the CPU time."""
    points = trip_codes(ends) if points is None else points
    log, _, cpu = closed_loop.simulate(setup, servo_deck(vcm, setup.vdd, points, devices, noise, ac), name)
    servo = read_servo(log, points, devices, noise, ac)
    shift = 0.0
    if latch:
        text = latch_deck(vcm, setup.vdd, servo["start"], LATCH_EDGES, LATCH_STEPS, LATCH_SPAN)
        log, _, more = closed_loop.simulate(setup, text, "model_latch")
        cpu += more
        shift = measured(log, "latch_shift")
        if abs(shift) >= LATCH_SPAN * (1 - 0.5 ** (LATCH_STEPS - 1)):
            raise ModelError(f"the latch's shift reached the end of the +-{LATCH_SPAN * 1e6:.0f} uV search")
    return servo, shift, cpu


def describe(model):
    weights = ", ".join(f"{up * 1e3:.4f}/{down * 1e3:.4f}" for up, down in zip(model.upper, model.lower))
    return (f"trip at the start code {model.trip_start * 1e3:+.4f} mV, bits 0 to 4 above/below mid-scale {weights} mV, "
            f"mid-scale step {model.midstep * 1e3:.4f} mV, MSB {model.msb_weight * 1e3:.4f} mV, "
            f"round unit {model.round_unit * 1e3:.4f} mV, tau {model.tau * 1e9:.1f} ns"
            + (f", noise {model.noise * 1e6:.1f} uV" if model.noise else ""))


def run_bench(args, parser):
    setup, vcm = cal.sample_setup(parser, args)
    try:
        # the search below runs with decision noise off, so the servo skips its noise analysis
        servo, shift, cpu = block_runs(setup, vcm, ends=False, noise=False)
    except ModelError as error:
        fail(str(error))
    predicted = comparator(servo, shift)
    print(f"block runs: preamp gain {servo['gain_db']:.2f} dB, latch shift {shift * 1e6:+.2f} uV; {cpu:.0f} CPU seconds")
    print(f"model: {describe(predicted)}")

    started = time.process_time()
    code, residual = search(predicted)
    print(f"model with decision noise off: trim code {code}, residual {residual * 1e3:+.4f} mV "
          f"({time.process_time() - started:.4f} CPU seconds)")

    transistor_code, trip, _, cost = cal.run(setup, vcm)
    print(f"transistors: trim code {transistor_code}, residual {trip.residual * 1e3:+.4f} mV; {cost}")

    print(f"code_error_steps = {abs(code - transistor_code)}")
    print(f"residual_error_mv = {abs(residual - trip.residual) * 1e3:.4f}")
    print(f"trim_range_mv = {predicted.trim_range * 1e3:.4f}")


DELTAS = ("delvto", "factuo", "w", "l")
# the sample's own servo points: the mid-scale step and the end codes
SAMPLE_CODES = {"start": (START, 1), "below": (START - 1, 1), "high": (2 ** BITS - 1, 0), "low": (0, 0)}
NOMINAL_CODES = {"start": (START, 1), "start_off": (START, 0), "below": (START - 1, 1)}


def nominal_setup(setup):
    """The same run folder and netlist with the kit's mismatch libraries swapped for the plain ones."""
    text = setup.header.read_text()
    plain = re.sub(r"(?m)^(\.lib\s+\S+\s+\w+?)_mismatch\s*$", r"\1", text)
    if not re.search(r"(?m)^\.lib\s+\S*cornerMOSlv\.lib\s+mos_[a-z]+\s*$", plain):
        raise ModelError(f"{setup.header} has no low-voltage MOS library line")
    nominal = copy.copy(setup)
    nominal.header = setup.folder / "header_nominal.spice"
    nominal.header.write_text(plain)
    return nominal


def netlist_roles(setup):
    return find_roles(Path(setup.netlist).read_text())


def seed_prediction(setup, vcm):
    """Servo runs of the sample and of the same netlist without mismatch; the model's equations then
    take the sample's device deltas as ngspice drew them. Returns the sample's servo values, the
    model's comparator, the nominal fit, the offset terms and the CPU time."""
    roles = netlist_roles(setup)
    resistors = kit_resistors()
    seed, _, cpu = block_runs(setup, vcm, latch=False, devices=probes(roles, DELTAS, RESISTOR_DELTAS), noise=False, ac=False,
                              points=SAMPLE_CODES)
    nominal = nominal_setup(setup)
    fit, _, more = block_runs(nominal, vcm, latch=False, devices=fit_probes(roles), noise=False, ac=False,
                              name="model_nominal", points=NOMINAL_CODES)
    fit.update(role_sums(fit, roles))
    sizes, sized = size_sensitivities(nominal, fit, roles)
    fit.update(sizes)

    # The lower bits' nominal weights enter only through their units' errors of a few percent, so
    # binary multiples of the nominal mid-scale step serve and save ten operating points. On the
    # 12 shared samples they moved the predicted step by at most 0.14% and the trip point by 1 uV.
    midstep = fit["start"] - fit["below"]
    fit.update({f"up{bit}": fit["start"] + midstep * 2 ** bit for bit in range(BITS - 1)})
    fit.update({f"down{bit}": fit["below"] - midstep * 2 ** bit for bit in range(BITS - 1)})
    fit.update(noise=0.0, latch_shift=0.0)
    draw = Measured(roles, device_deltas(seed, roles), resistors)
    terms = {role: side_difference(fit, draw, role)[0] / fit["gm_pair_p"] for role in ("pair", "sink", "load")}
    terms["cascode"] = cascodes(fit, draw)[0] / fit["gm_pair_p"]
    terms["step"] = step_factor(fit, draw)[0] - 1
    predicted = sample_comparators(fit, draw, with_noise=False, latch=False)
    predicted = dataclasses.replace(predicted, trip_start=float(predicted.trip_start[0]), midstep=float(predicted.midstep[0]),
                                    upper=tuple(float(weight[0]) for weight in predicted.upper),
                                    lower=tuple(float(weight[0]) for weight in predicted.lower),
                                    round_unit=float(predicted.round_unit[0]))
    return seed, predicted, fit, terms, cpu + more + sized


def run_range(args, parser):
    setup, vcm = cal.sample_setup(parser, args)
    try:
        sample, predicted, fit, terms, cpu = seed_prediction(setup, vcm)
    except ModelError as error:
        fail(str(error))
    midstep = sample["start"] - sample["below"]
    print(f"block runs {cpu:.0f} CPU seconds; model from the sample's device deltas: {describe(predicted)}")
    print(f"raw offset at the start code: sample {(sample['start'] - fit['start']) * 1e3:+.4f} mV, "
          f"model {(predicted.trip_start - fit['start']) * 1e3:+.4f} mV (pair {terms['pair'] * 1e3:+.4f}, "
          f"sinks {terms['sink'] * 1e3:+.4f}, loads {-terms['load'] * 1e3:+.4f}, cascodes {terms['cascode'] * 1e3:+.4f} mV)")
    print(f"mid-scale step: sample {midstep * 1e3:.4f} mV, model {predicted.midstep * 1e3:.4f} mV, "
          f"nominal {(fit['start'] - fit['below']) * 1e3:.4f} mV; the model's common step factor {1 + terms['step']:.4f}")
    print(f"trim_range_mv = {0.5 * (sample['high'] - sample['low']) * 1e3:.4f}")
    print(f"raw_offset_error_mv = {abs(predicted.trip_start - sample['start']) * 1e3:.4f}")
    print(f"step_error_pct = {abs(predicted.midstep / midstep - 1) * 100:.3f}")


# Device roles

# A role is found in the run's own netlist by polarity, gate net and channel nets, drain and source
# in either order because Magic writes them either way. An extracted block's fingers and dummies
# then need no instance names: every finger on a role's nets belongs to it, and dummies have all
# four terminals on one rail.
ROLES = {
    "pair_p": ("preamp_core", "pmos", "in_p", ("fold_n", "tail")),
    "pair_n": ("preamp_core", "pmos", "in_n", ("fold_p", "tail")),
    "sink_p": ("preamp_core", "nmos", "vcmfb", ("fold_p", "vss")),
    "sink_n": ("preamp_core", "nmos", "vcmfb", ("fold_n", "vss")),
    "load_p": ("preamp_core", "pmos", "vb_pload", ("load_p", "vdd")),
    "load_n": ("preamp_core", "pmos", "vb_pload", ("load_n", "vdd")),
    "cascode_p": ("preamp_core", "nmos", "vb_ncas", ("out_p", "fold_p")),
    "cascode_n": ("preamp_core", "nmos", "vb_ncas", ("out_n", "fold_n")),
    "load_cascode_p": ("preamp_core", "pmos", "vb_pcas", ("out_p", "load_p")),
    "load_cascode_n": ("preamp_core", "pmos", "vb_pcas", ("out_n", "load_n")),
    "tail": ("preamp_core", "pmos", "vb_tail", ("tail", "vdd")),
    "latch_p": ("strongarm", "nmos", "in_p", ("x_p", "tail")),
    "latch_n": ("strongarm", "nmos", "in_n", ("x_n", "tail")),
    "reference": ("trim_ref", "pmos", "ib_ref", ("ib_ref", "vdd")),
    "replica_tail": ("trim_ref", "pmos", "ib_ref", ("common", "vdd")),
    "drive": ("trim_ref", "pmos", "ib_ref", ("g2", "vdd")),
    "replica_plus": ("trim_ref", "pmos", "g1", ("y", "common")),
    "replica_minus": ("trim_ref", "pmos", "g2", ("x", "common")),
    "subtract": ("trim_ref", "nmos", "x", ("x", "vss")),
    "subtract_mirror": ("trim_ref", "nmos", "x", ("y", "vss")),
    "difference": ("trim_ref", "nmos", "y", ("y", "vss")),
    "copy": ("trim_ref", "nmos", "y", ("out_low", "vss")),
    "unit_diode": ("trim_ref", "pmos", "vb_dac", ("vb_dac", "vdd")),
    # each mirror device has a power-down footer of its own between its source and vss
    "mirror_diode": ("bias_tree", "nmos", "mirror_g", (("mirror_g", "diode1_foot"), ("mirror_g", "diode2_foot"))),
    "reference_sink": ("bias_tree", "nmos", "mirror_g", ("ref_c", "ref_foot")),
    "tail_sink": ("bias_tree", "nmos", "mirror_g", ("tail_c", "tail_foot")),
    "tail_diode": ("bias_tree", "pmos", "vb_tail", ("vb_tail", "vdd")),
    **{f"unit{bit}": ("trim_dac", "pmos", "vb_dac", (f"source{bit}", "vdd")) for bit in range(BITS)},
    # a steering switch is known by its channel, whichever code line drives it; its term takes the
    # conducting switch of each pair by its current
    **{f"switch{bit}_p": ("trim_dac", "pmos", (f"code{bit}", f"code{bit}_b"), ("fold_p", f"source{bit}")) for bit in range(BITS)},
    **{f"switch{bit}_n": ("trim_dac", "pmos", (f"code{bit}", f"code{bit}_b"), ("fold_n", f"source{bit}")) for bit in range(BITS)},
    "half_top": ("trim_dac", "pmos", "vb_dac", ("stack", "vdd")),
    "half_bottom": ("trim_dac", "pmos", "vb_dac", ("sourceh", "stack")),
}

# A resistor role takes the chain of pieces of one kind that runs from one net to the other
RESISTOR_ROLES = {"step_resistor": ("trim_ref", "rppd", ("g2", "g1"))}
MOS = ("nmos", "pmos")

# instance path of each cell in the bench harness
PLACES = {
    "preamp_core": "xdut.xpreamp.xsplit.xcore",
    "strongarm": "xdut.xlatch",
    "trim_ref": "xdut.xref",
    "trim_dac": "xdut.xdac",
    "bias_tree": "xdut.xbias",
}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


@dataclasses.dataclass(frozen=True)
class Device:
    cell: str
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    width: float
    length: float
    fingers: int = 1

    @property
    def path(self):
        inner = f"nsg13_lv_{self.kind}" if self.kind in MOS else "nr1"
        return f"n.{PLACES[self.cell]}.{self.name}.{inner}".lower()


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.lower())
    if not match:
        raise ModelError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def cell_devices(text, cell):
    """Kit MOS devices and poly resistors of one subcircuit in a netlist; a resistor's two ends are
    its drain and source, and it has no gate."""
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?$(.*?)^\.ends\b", text)
    if not match:
        raise ModelError(f"the netlist holds no subcircuit {cell}")
    devices = []
    for line in match[1].splitlines():
        fields = [field.lower() for field in line.split()]
        if len(fields) < 5 or not fields[0].startswith("x"):
            continue
        values = dict(field.split("=", 1) for field in fields if "=" in field)
        if len(fields) >= 6 and re.fullmatch(r"sg13_lv_(nmos|pmos)", fields[5]):
            kind, (drain, gate, source) = fields[5][-4:], fields[1:4]
        elif fields[4] in ("rppd", "rhigh", "rsil"):
            kind, (drain, gate, source) = fields[4], (fields[1], "", fields[2])
        else:
            continue
        if "w" not in values or "l" not in values:
            raise ModelError(f"{cell} device {line.split()[0]} has no w or l")
        devices.append(Device(cell, line.split()[0], kind, drain, gate, source, number(values["w"]), number(values["l"]),
                              int(number(values.get("ng", "1")))))
    return devices


def find_roles(netlist):
    """Devices of every role in a netlist of the leaf cells."""
    cells = {}
    found = {}
    for role, (cell, kind, gate, channel) in ROLES.items():
        if cell not in cells:
            cells[cell] = cell_devices(netlist, cell)
        gates = gate if isinstance(gate, tuple) else (gate,)
        channels = channel if isinstance(channel[0], tuple) else (channel,)
        devices = [device for device in cells[cell] if device.kind == kind and device.gate in gates
                   and any(sorted((device.drain, device.source)) == sorted(ends) for ends in channels)]
        if not devices:
            between = " or ".join(f"{ends[0]} and {ends[1]}" for ends in channels)
            raise ModelError(f"no {kind} in {cell} has its gate on {' or '.join(gates)} and its channel between {between}, "
                             f"so the model's {role} is missing")
        found[role] = devices
    for role, (cell, kind, ends) in RESISTOR_ROLES.items():
        pieces = [device for device in cell_devices(netlist, cell) if device.kind == kind]
        found[role] = resistor_chain(pieces, *ends, f"the model's {role} in {cell}")
    return found


def resistor_chain(pieces, start, end, what):
    """The pieces in series from net start to net end, each inner net joining exactly two pieces."""
    chain, net = [], start
    while net != end:
        touching = [piece for piece in pieces if net in (piece.drain, piece.source) and piece not in chain]
        if len(touching) != 1 or (net != start and sum(net in (piece.drain, piece.source) for piece in pieces) != 2):
            raise ModelError(f"{what}: no single chain of pieces runs from {start} to {end} (at {net})")
        chain.append(touching[0])
        net = touching[0].source if touching[0].drain == net else touching[0].drain
    return chain


def role_devices(roles):
    return [device for devices in roles.values() for device in devices]


QUANTITIES = ("gm", "ids", "gds")
# the standard deviations that the kit's lines drew for each resistor's sheet resistance, width and length
RESISTOR_DELTAS = ("nsmm_rsh", "nsmm_w", "nsmm_l")


def probes(roles, quantities=QUANTITIES, resistor_quantities=()):
    """Labels and ngspice expressions of each device quantity, read at the start code."""
    return [(f"{quantity}_{number}", f"@{device.path}[{quantity}]")
            for number, device in enumerate(role_devices(roles))
            for quantity in (quantities if device.kind in MOS else resistor_quantities)]


def mos_roles(roles):
    return {role: devices for role, devices in roles.items() if devices[0].kind in MOS}


def role_sums(values, roles):
    """Each MOS role's gm, drain current and output conductance, summed over its devices."""
    sums = {}
    number = 0
    for role, devices in roles.items():
        for device in devices:
            if device.kind in MOS:
                for quantity in QUANTITIES:
                    sums[f"{quantity}_{role}"] = sums.get(f"{quantity}_{role}", 0.0) + abs(values[f"{quantity}_{number}"])
            number += 1
    return sums


def device_deltas(values, roles):
    """The deltas that ngspice drew for each device, keyed by its path."""
    return {device.path: {quantity: values[f"{quantity}_{number}"]
                          for quantity in (DELTAS if device.kind in MOS else RESISTOR_DELTAS)}
            for number, device in enumerate(role_devices(roles))}


# Drain current against size

# A device's current does not follow its drawn W/L, because the kit moves the threshold with size.
# The DAC's 0.5 um units gain 0.78% of current for 1% of width at fast and 0.91% at cold, and the
# 0.13 um cascodes gain current with length. So each role's first device is simulated alone at its
# own bias, as drawn and 1% wider and longer.
SIZE_STEP = 0.01
BIAS = ("vgs", "vds", "vsb", "ids")
# below this the device is off at the start code and its own current is not checked
CONDUCTING = 1e-9


def fit_probes(roles):
    """What a run without mismatch reads at the start code: each device's gm, current and output
    conductance, the bias of each role's first device (in the device's own polarity) and the
    replica's gate step."""
    place = PLACES["trim_ref"]
    first = [(f"bias_{quantity}_{role}", f"@{devices[0].path}[{quantity}]")
             for role, devices in mos_roles(roles).items() for quantity in BIAS]
    return probes(roles) + first + [("step_voltage", f"v({place}.g2) - v({place}.g1)")]


SIZES = (("drawn", 1.0, 1.0), ("wide", 1 + SIZE_STEP, 1.0), ("long", 1.0, 1 + SIZE_STEP))


def size_deck(values, roles):
    lines, control = [], ["op"]
    for number, (role, devices) in enumerate(mos_roles(roles).items()):
        device = devices[0]
        sign = 1 if device.kind == "nmos" else -1
        lines += [f"vg{number} g{number} 0 {sign * values[f'bias_vgs_{role}']:.9g}",
                  f"vd{number} d{number} 0 {sign * values[f'bias_vds_{role}']:.9g}",
                  f"vb{number} b{number} 0 {-sign * values[f'bias_vsb_{role}']:.9g}"]
        for name, widening, lengthening in SIZES:
            width, length = device.width * widening, device.length * lengthening
            area, perimeter = 0.34e-6 * width, 2 * (width + 0.34e-6 * device.fingers)
            lines.append(f"x{name}{number} d{number} g{number} 0 b{number} sg13_lv_{device.kind} w={width:.6g} l={length:.6g} "
                         f"ng={device.fingers} as={area:.4g} ad={area:.4g} ps={perimeter:.4g} pd={perimeter:.4g}")
            control += [f"let {name}_{number} = @n.x{name}{number}.nsg13_lv_{device.kind}[ids]", f"print {name}_{number}"]
    return "\n".join(lines) + "\n\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"


def size_sensitivities(setup, values, roles):
    """Relative drain current change of each MOS role for a relative change of width and of length."""
    log, _, cpu = closed_loop.simulate(setup, size_deck(values, roles), "model_sizes")
    sizes = {}
    for number, role in enumerate(mos_roles(roles)):
        drawn, wide, long = (measured(log, f"{name}_{number}") for name, _, _ in SIZES)
        own = values[f"bias_ids_{role}"]
        if abs(own) > CONDUCTING and not abs(drawn / own - 1) < 1e-3:
            raise ModelError(f"{role}'s device alone at its bias carries {drawn:.4e} A, not its {own:.4e} A in the circuit")
        sizes[f"width_{role}"] = (wide / drawn - 1) / SIZE_STEP
        sizes[f"length_{role}"] = (long / drawn - 1) / SIZE_STEP
    return sizes, cpu


# Mismatch of one role

class Draw:
    """Threshold and current errors of a role's devices, each weighted by its W/L, and resistance
    errors of a role's resistors, with the kit's resistor mismatch in `resistors`."""

    def __init__(self, roles, resistors):
        self.roles = roles
        self.resistors = resistors

    def parts(self, device):
        """Threshold shift (V) and relative errors of current factor, width and length of one MOS device."""
        raise NotImplementedError

    def counts(self, device):
        """Standard deviations drawn for one resistor's sheet resistance, width and length."""
        raise NotImplementedError

    def weighted(self, role, value):
        devices = self.roles[role]
        total = sum(device.width / device.length for device in devices)
        return sum(device.width / device.length / total * value(*self.parts(device)) for device in devices)

    def threshold(self, role):
        return self.weighted(role, lambda threshold, factor, width, length: threshold)

    def current(self, role, gm_over_id, width_weight, length_weight):
        """Relative drain current error of a role at a given gm/ID and sensitivities to width and length."""
        return self.weighted(role, lambda threshold, factor, width, length:
                             -gm_over_id * threshold + factor + width_weight * width + length_weight * length)

    def resistance(self, role):
        """Relative error of a role's pieces in series."""
        devices = self.roles[role]
        total = sum(device.length / device.width for device in devices)
        return sum(device.length / device.width / total * resistor_error(device, self.counts(device), self.resistors[device.kind])
                   for device in devices)


def resistor_error(device, counts, kit):
    """Relative resistance error of one kit resistor as r3_cmc forms it from its drawn counts, with
    lengths in um: the sheet term over the root of the area, the length term over the root of the
    width and the width term over the root of the length."""
    width, length = device.width * 1e6, device.length * 1e6
    sheet, widening, lengthening = counts
    return (0.01 * kit["rsh"] * sheet / math.sqrt(width * length) + kit["l"] * lengthening / math.sqrt(width) / length
            - kit["w"] * widening / math.sqrt(length) / width)


class Mismatch(Draw):
    """Random errors drawn as the kit's agauss and gauss lines draw them, once a device and sample."""

    def __init__(self, coefficients, resistors, rng, count, roles):
        super().__init__(roles, resistors)
        self.coefficients = coefficients
        self.rng = rng
        self.count = count
        self.drawn = {}

    def parts(self, device):
        if device.path not in self.drawn:
            entry = self.coefficients[device.kind]
            area = device.width * device.length * 1e12
            threshold = self.rng.normal(0.0, entry["delvto"] / math.sqrt(area), self.count)
            factor = self.rng.normal(0.0, entry["factuo"] / math.sqrt(area), self.count)
            width = self.rng.normal(0.0, entry["dw"], self.count) / device.width
            length = self.rng.normal(0.0, entry["dl"], self.count) / device.length
            self.drawn[device.path] = (threshold, factor, width, length)
        return self.drawn[device.path]

    def counts(self, device):
        if device.path not in self.drawn:
            entry = self.resistors[device.kind]
            self.drawn[device.path] = tuple(self.rng.normal(entry["mean"], entry["sigma"], self.count) for _ in RESISTOR_DELTAS)
        return self.drawn[device.path]


class Measured(Draw):
    """The errors that ngspice drew for one sample, read back from its instance parameters."""

    def __init__(self, roles, deltas, resistors):
        super().__init__(roles, resistors)
        self.deltas = deltas

    def parts(self, device):
        values = self.deltas[device.path]
        return (np.array([values["delvto"]]), np.array([values["factuo"] - 1.0]),
                np.array([(values["w"] - device.width) / device.width]),
                np.array([(values["l"] - device.length) / device.length]))

    def counts(self, device):
        return tuple(np.array([self.deltas[device.path][quantity]]) for quantity in RESISTOR_DELTAS)


def kit_mismatch(text):
    """Pelgrom coefficients of the kit's low-voltage MOS, per polarity: delvto (V um), factuo (um), dw and dl (m)."""
    found = dict(re.findall(r"(?m)^\.param\s+sg13g2_lv_(\w+?)_mm\s*=\s*(\S+)", text))
    table = {}
    for kind in ("nmos", "pmos"):
        try:
            table[kind] = {key: float(found[f"{kind}_{key}"]) for key in ("delvto", "factuo", "dw", "dl")}
        except (KeyError, ValueError):
            raise ModelError(f"the kit's mismatch file has no usable {kind} coefficients") from None
    return table


def kit_resistor_mismatch(text, kinds=("rppd",)):
    """Mismatch of the kit's poly resistors, per kind: smm_rsh (% um), smm_w and smm_l (um^1.5), and
    the mean and sigma of the standard-deviation counts that the kit's gauss lines draw."""
    table = {}
    for kind in kinds:
        body = re.search(rf"(?ims)^\.subckt\s+{kind}\s(.*?)^\.ends\b", text)
        found = dict(re.findall(r"(?m)^\+\s*(smm_\w+)\s*=\s*([-+0-9.e]+)", body[1])) if body else {}
        count = re.search(r"nsmm_rsh\s*=\s*'gauss\(\s*([-+0-9.e]+)\s*,\s*([-+0-9.e]+)\s*,", body[1]) if body else None
        try:
            table[kind] = {key: float(found[f"smm_{key}"]) for key in ("rsh", "w", "l")}
            # gauss(nominal, relative, sigma) draws nominal * (1 + relative * N(0, 1))
            table[kind].update(mean=float(count[1]), sigma=float(count[1]) * float(count[2]))
        except (KeyError, TypeError, ValueError):
            raise ModelError(f"the kit's resistor file has no usable {kind} mismatch") from None
    return table


# Model equations

def gm_over_id(fit, role):
    return fit[f"gm_{role}"] / fit[f"ids_{role}"]


def error(fit, draw, role):
    """Relative current error of a role."""
    return draw.current(role, gm_over_id(fit, role), fit[f"width_{role}"], fit[f"length_{role}"])


def side_difference(fit, draw, role):
    """Current error of the p side less the n side (A)."""
    return fit[f"ids_{role}_p"] * error(fit, draw, f"{role}_p") - fit[f"ids_{role}_n"] * error(fit, draw, f"{role}_n")


def cascode_shift(fit, draw, role):
    """How far the cascodes' errors move their source nodes, p side less n side (V); a cascode that
    carries more current at the same gate voltage needs less gate-source voltage."""
    return (error(fit, draw, f"{role}_p") / gm_over_id(fit, f"{role}_p")
            - error(fit, draw, f"{role}_n") / gm_over_id(fit, f"{role}_n"))


def cascodes(fit, draw):
    """Current error that the cascodes' mismatch makes through the devices on their source nodes (A).

    The sinks sit near the edge of saturation, so a few millivolts on a folded node move their
    current by tenths of a microampere. A folded node that rises adds sink current and takes pair
    current off that side, and a load node that falls adds load current."""
    folded = (fit["gds_sink_p"] + fit["gds_pair_n"]) * cascode_shift(fit, draw, "cascode")
    loads = fit["gds_load_p"] * cascode_shift(fit, draw, "load_cascode")
    return folded + loads


def raw_offset(fit, draw, latch=True):
    """Input-referred offset of the preamp and latch: the input pair's, plus the sinks' and loads'
    current errors over the pair's gm, plus the cascodes' through the output conductance on their
    source nodes, plus the latch's offset over the preamp gain."""
    pair, sinks, loads = (side_difference(fit, draw, role) for role in ("pair", "sink", "load"))
    offset = (pair + sinks - loads + cascodes(fit, draw)) / fit["gm_pair_p"]
    if latch:
        offset = offset + (draw.threshold("latch_p") - draw.threshold("latch_n")) / 10 ** (fit["gain_db"] / 20)
    return offset


def mirrored(fit, draw, output, diode):
    """Relative current error of a mirror output against its diode: the diode's error moves the
    shared gate by its error over its gm/ID, and the output follows with its own gm/ID."""
    return error(fit, draw, output) - gm_over_id(fit, output) / gm_over_id(fit, diode) * error(fit, draw, diode)


def replica_pair(fit, draw):
    """Relative error of the replica's branch difference from the replica devices themselves.

    The two halves share a fixed tail, so a current error on one half moves the common node and
    takes part of it back from the other. Each half's error is weighted by the other half's gm."""
    plus, minus = fit["gm_replica_plus"], fit["gm_replica_minus"]
    difference = fit["ids_replica_plus"] - fit["ids_replica_minus"]
    return 2 * (minus * fit["ids_replica_plus"] * error(fit, draw, "replica_plus")
                - plus * fit["ids_replica_minus"] * error(fit, draw, "replica_minus")) / ((plus + minus) * difference)


def replica_slopes(fit):
    """Relative change of the replica's branch difference for a relative change of its gate step
    and of its tail current; neither is one, because the pair's transfer bends at the 25 mV step."""
    plus, minus = fit["gm_replica_plus"], fit["gm_replica_minus"]
    difference = fit["ids_replica_plus"] - fit["ids_replica_minus"]
    step = 2 * plus * minus / (plus + minus) * fit["step_voltage"] / difference
    tail = (plus - minus) / (plus + minus) * (fit["ids_replica_plus"] + fit["ids_replica_minus"]) / difference
    return step, tail


def pair_exponent(fit):
    """Exponent of the input pair's gm against its tail current. The replica's halves sit at the
    pair's current per square, one above it and one below, so their gm ratio over their current
    ratio gives it."""
    gm_ratio = fit["gm_replica_plus"] / fit["gm_replica_minus"]
    return math.log(gm_ratio) / math.log(fit["ids_replica_plus"] / fit["ids_replica_minus"])


def step_factor(fit, draw):
    """Relative error of one step: the replica's branch difference, copied into the unit diode,
    over the input pair's gm.

    The difference follows the gate step (the 1 uA drive times the rppd step) and the replica's
    tail, and both currents come from the bias tree's reference sink, whose mirror diode also
    sets the input pair's tail."""
    def part(role):
        return error(fit, draw, role)

    difference = fit["ids_difference"]
    step_slope, tail_slope = replica_slopes(fit)
    reference = mirrored(fit, draw, "reference_sink", "mirror_diode")
    tail = mirrored(fit, draw, "tail_sink", "mirror_diode") + mirrored(fit, draw, "tail", "tail_diode")

    # xpref is one device in two paths (the 1 uA drive and the replica's tail), so it is drawn once
    drive = reference + mirrored(fit, draw, "drive", "reference")
    gate_step = drive + draw.resistance("step_resistor")
    replica_tail = reference + mirrored(fit, draw, "replica_tail", "reference")

    subtract = fit["ids_subtract"] * (part("subtract") - part("subtract_mirror")) / difference
    copy = part("copy") - part("difference")
    unit_diode = part("unit_diode")
    return (1 + step_slope * gate_step + tail_slope * replica_tail + replica_pair(fit, draw)
            + subtract + copy - unit_diode - pair_exponent(fit) * tail)


def switch_shift(fit, draw, bit):
    """Relative current error of one bit's units from its two steering switches.

    A switch that carries more current at the same gate voltage sits lower on its bit's source
    node, which widens the units' source-drain voltage. The bit's weight is the sum of its current
    steered either way, so each switch counts half. Only one switch of a pair conducts at the start
    code, and the pair is matched, so that one gives both their gm/ID and size sensitivities."""
    sides = (f"switch{bit}_p", f"switch{bit}_n")
    conducting = max(sides, key=lambda role: fit[f"ids_{role}"])
    sensitivities = (gm_over_id(fit, conducting), fit[f"width_{conducting}"], fit[f"length_{conducting}"])
    shift = sum(draw.current(role, *sensitivities) for role in sides) / (2 * sensitivities[0])
    return fit[f"gds_unit{bit}"] / fit[f"ids_unit{bit}"] * shift


def sample_comparators(fit, draw, with_noise=True, latch=True):
    """Comparators with drawn mismatch around the nominal fit of one corner."""
    nominal = comparator(fit, fit.get("latch_shift", 0.0) if latch else 0.0, noise=fit["noise"] if with_noise else 0.0)
    lower_bits = [(up + down) / 2 for up, down in zip(nominal.upper, nominal.lower)]
    weights = lower_bits + [nominal.midstep + sum(lower_bits)]
    step = step_factor(fit, draw)
    drawn = [weight * step * (1 + error(fit, draw, f"unit{bit}") + switch_shift(fit, draw, bit))
             for bit, weight in enumerate(weights)]
    half = nominal.round_unit * step * (1 + (error(fit, draw, "half_top") + error(fit, draw, "half_bottom")) / 2)

    # each bit steers its current to one side, so the DAC's own imbalance at the start code shifts the trip
    imbalance = sum((weight - nominal_weight) * ((START >> bit & 1) - 0.5)
                    for bit, (weight, nominal_weight) in enumerate(zip(drawn, weights)))
    imbalance -= 0.5 * (half - nominal.round_unit)
    lower = tuple(drawn[:BITS - 1])
    return Comparator(trip_start=nominal.trip_start + raw_offset(fit, draw, latch) + imbalance,
                      upper=lower, lower=lower, midstep=drawn[BITS - 1] - sum(lower),
                      round_unit=half, tau=nominal.tau, noise=nominal.noise, bend=nominal.bend)


# Fit and statistics

KIT_MISMATCH = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
KIT_RESISTORS = "ihp-sg13g2/libs.tech/ngspice/models/resistors_mod_mismatch.lib"


def kit_resistors():
    path = spice.pdk_root() / KIT_RESISTORS
    if not path.is_file():
        raise ModelError(f"{path}: the kit's resistor mismatch file is missing")
    return kit_resistor_mismatch(path.read_text())


def schematic_roles():
    return find_roles("".join((spice.ROOT / f"spice/{cell}.spice").read_text() for cell in closed_loop.LEAF_CELLS))


def run_fit(args, parser):
    """Servo runs without mismatch on the schematic, kept in build/model/CORNER for `stats`."""
    try:
        setup = closed_loop.Setup(args.corner, 0, str(FIT_FOLDER), args.corner)
    except ValueError as error:
        parser.error(str(error))
    try:
        roles = netlist_roles(setup)
        servo, shift, cpu = block_runs(setup, args.vcm, devices=fit_probes(roles))
        servo.update(role_sums(servo, roles))
        sizes, sized = size_sensitivities(setup, servo, roles)
    except ModelError as error:
        fail(str(error))
    servo.update(sizes)
    cpu += sized
    servo["latch_shift"] = shift
    servo["vcm"] = args.vcm
    (setup.folder / "fit.json").write_text(json.dumps(servo, indent=1) + "\n")
    print(f"{args.corner}: {describe(comparator(servo, shift))}; {cpu:.0f} CPU seconds")


LIMIT = 1.5e-3


def read_fit(corner, folder=FIT_FOLDER):
    path = Path(folder) / corner / "fit.json"
    if not path.is_file():
        raise ModelError(f"{path}: no block-run fit; run `make model` or `python3 -m palisade.model fit --corner {corner}`")
    try:
        fit = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not a fit ({error})") from None
    needed = ["start", "start_off", "below", "high", "low", "gain_db", "tau", "noise", "latch_shift", "step_voltage"]
    needed += [f"{side}{bit}" for side in ("up", "down") for bit in range(BITS - 1)]
    needed += [f"{quantity}_{role}" for role in ROLES for quantity in QUANTITIES + ("width", "length")]
    missing = [name for name in needed if not isinstance(fit.get(name), (int, float)) or not math.isfinite(fit[name])]
    if missing:
        raise ModelError(f"{path}: no usable {', '.join(missing[:4])}")
    return fit


def summary(values):
    magnitude = np.abs(values)
    return {"mean": float(np.mean(values)), "sigma": float(np.std(values)), "worst": float(values[np.argmax(magnitude)]),
            "within": float(np.mean(magnitude <= LIMIT))}


def statistics(fit, coefficients, resistors, count, seed, roles):
    """Offset before trim (trip point at the power-up code, round on) and after the search, with decision noise on."""
    rng = np.random.default_rng(seed)
    samples = sample_comparators(fit, Mismatch(coefficients, resistors, rng, count, roles))
    before = samples.trip(START, 1)
    codes, after = search(samples, rng)
    return before, after, codes, samples.trim_range


def run_stats(args, parser):
    kit = spice.pdk_root() / KIT_MISMATCH
    if not kit.is_file():
        fail(f"{kit}: the kit's mismatch file is missing")
    started = time.process_time()
    results = {}
    try:
        coefficients = kit_mismatch(kit.read_text())
        resistors = kit_resistors()
        roles = schematic_roles()
        for number, corner in enumerate(spice.corners()):
            results[corner] = statistics(read_fit(corner, args.fits), coefficients, resistors, args.samples, args.seed + number,
                                         roles)
    except ModelError as error:
        fail(str(error))

    print(f"Offset statistics of the model, {args.samples} samples a corner, decision noise on (mV; within = share at most 1.5 mV)")
    print()
    print("| corner | before: mean | sigma | worst | after: mean | sigma | worst | within | codes "
          "| trim range: mean | sigma | least | below 30 mV | normal tail |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    for corner, (before, after, codes, ranges) in results.items():
        first, last = summary(before), summary(after)
        print(f"| {corner} | {first['mean'] * 1e3:+.3f} | {first['sigma'] * 1e3:.3f} | {first['worst'] * 1e3:+.2f} "
              f"| {last['mean'] * 1e3:+.4f} | {last['sigma'] * 1e3:.4f} | {last['worst'] * 1e3:+.3f} | {last['within'] * 100:.4f}% "
              f"| {codes.min()} to {codes.max()} | {np.mean(ranges) * 1e3:.2f} | {np.std(ranges) * 1e3:.2f} "
              f"| {ranges.min() * 1e3:.1f} | {np.mean(ranges < 30e-3) * 100:.3f}% "
              f"| {distributions.norm.cdf(30e-3, np.mean(ranges), np.std(ranges)) * 100:.2g}% |")
    print()
    print(f"statistics took {time.process_time() - started:.1f} CPU seconds after the block runs")
    if args.plot:
        histograms(results, args.plot)
        print(f"histograms in {args.plot}")


def histograms(results, png):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (before_axis, after_axis) = plt.subplots(1, 2, figsize=(9, 3.4))
    for corner, (before, after, _, _) in results.items():
        before_axis.hist(before * 1e3, bins=120, histtype="step", density=True, label=corner)
        after_axis.hist(after * 1e3, bins=120, histtype="step", density=True, label=corner)
    before_axis.set_title("before trim (power-up code, round on)", fontsize=9)
    after_axis.set_title("after calibration", fontsize=9)
    for axis in (before_axis, after_axis):
        axis.set_xlabel("input-referred offset (mV)")
        axis.set_yticks([])
        axis.legend(fontsize=8)
    for edge in (-LIMIT, LIMIT):
        after_axis.axvline(edge * 1e3, color="tab:red", linewidth=0.8)
    count = len(next(iter(results.values()))[0])
    figure.suptitle(f"Offset from the error model, {count} samples a corner (schematic fit)", fontsize=10)
    figure.tight_layout()
    figure.savefig(png, dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("bench", "range"):
        sample = commands.add_parser(name)
        sample.add_argument("--corner", default="typ")
        sample.add_argument("--seed", default="1", help="mismatch sample, 1 or more; 0 runs without mismatch")
        sample.add_argument("--vcm", type=float, default=0.3)
        sample.add_argument("--out", default=f"build/model_{name}")
    fit = commands.add_parser("fit")
    fit.add_argument("--corner", default="typ")
    fit.add_argument("--vcm", type=float, default=0.3)
    numbers = commands.add_parser("stats")
    numbers.add_argument("--samples", type=int, default=100000)
    numbers.add_argument("--seed", type=int, default=1)
    numbers.add_argument("--fits", default=str(FIT_FOLDER))
    numbers.add_argument("--plot")
    args = parser.parse_args()
    chosen = commands.choices[args.command]
    {"bench": run_bench, "range": run_range, "fit": run_fit, "stats": run_stats}[args.command](args, chosen)


if __name__ == "__main__":
    main()
