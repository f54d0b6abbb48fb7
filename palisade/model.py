"""Error model of the palisade comparator: raw offset, the SAR's search, and offset statistics before and after trim.

Usage: python3 -m palisade.model bench [--corner typ] [--seed N] [--vcm 0.3]     model against transistors on one sample
       python3 -m palisade.model range [--corner typ] [--seed N] [--vcm 0.3]     the model's trim range from its bit weights
       python3 -m palisade.model fit --corner typ                                 block runs for the statistics, no mismatch
       python3 -m palisade.model stats [--samples 100000] [--plot OUT.png]      statistics before and after trim at every corner
Under signoff the corner, seed, condition and netlist come from its SIGNOFF_ variables.
"""

import argparse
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
        """Half the span of the trip point over the codes, round off."""
        return 0.5 * (self.trip(2 ** BITS - 1, 0) - self.trip(0, 0))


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

SUPPLY_LINES = ("vsupply vdd 0 pwl(0 0 1u {vdd})", "vlogic vdd_logic 0 pwl(0 0 1u {vdd})")
LOGIC_LINE = re.compile(r"(?m)^a\S+ \[.*\n")
LOGIC_MODEL = re.compile(r"(?m)^\.model \S+ (adc_bridge|dac_bridge|d_cosim)\b.*\n")
CLOCK_LINE = re.compile(r"(?m)^vclock clock_source 0 pwl\(\n(?:\+.*\n)+")
FIRST_EDGE = 20e-9


def fail(message):
    sys.exit(f"model: {message}")


def block_harness(clocked):
    """The bench harness with a steady supply, the code and round from parameters b0..b5 and br,
    cal low, and the clock held low or running from FIRST_EDGE.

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
    lines += ["vround round_raw 0 {br*vdd}", "vcal cal_raw 0 0"]
    return harness + "\n* code and round held by the bench, calibration switches open\n" + "\n".join(lines) + "\n"


def deck_top(vcm, clocked):
    return f""".include {spice.ROOT / 'spice/preamp.spice'}
.include {spice.ROOT / 'spice/palisade.spice'}
.param {code_params(START, 1)}
.param vcm={vcm}
{block_harness(clocked)}"""


def code_params(code, rounding):
    return " ".join([f"b{bit}={(code >> bit) & 1}" for bit in range(BITS)] + [f"br={rounding}"])


def trip_codes():
    """Labels and (code, round) of the servo operating points, ordered so that each moves the trip point little."""
    points = {"start": (START, 1), "start_off": (START, 0)}
    points.update({f"up{bit}": (START + (1 << bit), 1) for bit in range(BITS - 1)})
    points["below"] = (START - 1, 1)
    points.update({f"down{bit}": (START - 1 - (1 << bit), 1) for bit in range(BITS - 1)})
    return points


# largest input-referred error that the servo may leave, from its output null over the preamp gain
NULL_LIMIT = 1e-6


def code_levels(code, rounding, vdd):
    """alter lines that set the code and round sources; unlike alterparam they need no reset, which
    re-reads the whole netlist."""
    levels = [(f"vcode{bit}", (code >> bit) & 1) for bit in range(BITS)] + [("vround", rounding)]
    return [f"alter {source} dc = {level * vdd:g}" for source, level in levels]


def servo_deck(vcm, vdd, points, devices=(), noise=True):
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
            control += [f"let {name}_{label} = @{device}[{name.split('_')[0]}]" for name, device in devices]
            control += [f"print {name}_{label}" for name, _ in devices]
    control += code_levels(START, 1, vdd)
    control += ["ac dec 20 1 1g",
                "set ac_plot = $curplot",
                "let gain = mag(v(xdut.pre_p) - v(xdut.pre_n))",
                "meas ac gain_lf find gain at=10",
                "let corner = gain_lf / sqrt(2)",
                "meas ac f3db when gain=corner fall=1",
                "let tau_ns = 1e9 / (2 * pi * f3db)",
                "let gain_db = 20 * log10(gain_lf)",
                "print gain_db tau_ns"]
    if noise:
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


def read_servo(log, points, devices=(), noise=True):
    """Trip points, gain, time constant, noise and device values from a servo run's log."""
    values = {"gain_db": measured(log, "gain_db")}
    gain = 10 ** (values["gain_db"] / 20)
    for label in points:
        null = measured(log, f"null_{label}")
        if not abs(null) / gain <= NULL_LIMIT:
            raise ModelError(f"the servo left {null * 1e6:.1f} uV on the preamp outputs at {label}")
        values[label] = measured(log, f"trip_{label}")
    for name, _ in devices:
        values[name] = measured(log, f"{name}_start")
    values["tau"] = measured(log, "tau_ns") * 1e-9
    values["noise"] = measured(log, "noise_uv") * 1e-6 if noise else 0.0
    for name in ("gain_db", "tau", "noise")[:3 if noise else 2]:
        if not math.isfinite(values[name]) or values[name] <= 0:
            raise ModelError(f"the servo run gave {name} = {values[name]}")
    return values


def comparator(servo, latch_shift=0.0, noise=None):
    """The model's parameters from the servo trip points and the latch's own shift at the start code."""
    start = servo["start"]
    return Comparator(
        trip_start=start + latch_shift,
        upper=tuple(servo[f"up{bit}"] - start for bit in range(BITS - 1)),
        lower=tuple(servo["below"] - servo[f"down{bit}"] for bit in range(BITS - 1)),
        midstep=start - servo["below"],
        round_unit=servo["start_off"] - start,
        tau=servo["tau"],
        noise=servo["noise"] if noise is None else noise)


LATCH_EDGES = BIT_CLOCKS - 1
LATCH_STEPS = 7
LATCH_SPAN = 200e-6


def block_runs(setup, vcm, latch=True, devices=(), noise=True):
    """Servo and latch runs of one sample; returns the servo values, the latch shift and the CPU time."""
    points = trip_codes()
    log, _, cpu = closed_loop.simulate(setup, servo_deck(vcm, setup.vdd, points, devices, noise), "model_servo")
    servo = read_servo(log, points, devices, noise)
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
        servo, shift, cpu = block_runs(setup, vcm)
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


def run_range(args, parser):
    setup, vcm = cal.sample_setup(parser, args)
    try:
        servo, _, cpu = block_runs(setup, vcm, latch=False, noise=False)
    except ModelError as error:
        fail(str(error))
    predicted = comparator(servo)
    print(f"model: {describe(predicted)}; block runs {cpu:.0f} CPU seconds")
    print(f"trim_range_mv = {predicted.trim_range * 1e3:.4f}")


# Offset statistics

PREAMP = "n.xdut.xpreamp.xsplit.xcore"
DEVICES = {
    "pair": (f"{PREAMP}.xmp1a.nsg13_lv_pmos", "preamp_core", "xmp1a"),
    "sink": (f"{PREAMP}.xms_p.nsg13_lv_nmos", "preamp_core", "xms_p"),
    "load": (f"{PREAMP}.xml_pa.nsg13_lv_pmos", "preamp_core", "xml_pa"),
    "unit": ("n.xdut.xdac.xpu0.nsg13_lv_pmos", "trim_dac", "xpu0"),
    "replica": ("n.xdut.xref.xmplus.nsg13_lv_pmos", "trim_ref", "xmplus"),
    "subtract": ("n.xdut.xref.xnminus.nsg13_lv_nmos", "trim_ref", "xnminus"),
    "difference": ("n.xdut.xref.xndiff.nsg13_lv_nmos", "trim_ref", "xndiff"),
    "drive": ("n.xdut.xref.xpdrive.nsg13_lv_pmos", "trim_ref", "xpdrive"),
    "sink_bias": ("n.xdut.xbias.xntail.nsg13_lv_nmos", "bias_tree", "xntail"),
    "tail_diode": ("n.xdut.xbias.xptail.nsg13_lv_pmos", "bias_tree", "xptail"),
    "tail": ("n.xdut.xpreamp.xsplit.xmt1.nsg13_lv_pmos", "preamp", "xmt1"),
    "reference": ("n.xdut.xref.xpref.nsg13_lv_pmos", "trim_ref", "xpref"),
}
LATCH_INPUT = ("strongarm", "xinp")
KIT_MISMATCH = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"


def probes():
    return [(f"{quantity}_{role}", device) for role, (device, _, _) in DEVICES.items() for quantity in ("gm", "ids")]


def run_fit(args, parser):
    """Servo runs without mismatch on the schematic, kept in build/model/CORNER for `stats`."""
    try:
        setup = closed_loop.Setup(args.corner, 0, str(FIT_FOLDER), args.corner)
    except ValueError as error:
        parser.error(str(error))
    try:
        servo, shift, cpu = block_runs(setup, args.vcm, devices=probes())
    except ModelError as error:
        fail(str(error))
    servo["latch_shift"] = shift
    servo["vcm"] = args.vcm
    (setup.folder / "fit.json").write_text(json.dumps(servo, indent=1) + "\n")
    print(f"{args.corner}: {describe(comparator(servo, shift))}; {cpu:.0f} CPU seconds")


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


def device_size(cell, name):
    """Polarity, total width and length (m) of a device line in one of our schematics."""
    text = (spice.ROOT / f"spice/{cell}.spice").read_text()
    match = re.search(rf"(?m)^{name} .* sg13_lv_(nmos|pmos) .*\bw=([\d.]+)u l=([\d.]+)u", text)
    if not match:
        raise ModelError(f"spice/{cell}.spice has no device {name}")
    return match[1], float(match[2]) * 1e-6, float(match[3]) * 1e-6


class Mismatch:
    """Random current and threshold errors of kit devices, drawn as the kit's agauss lines draw them."""

    def __init__(self, coefficients, rng, count):
        self.coefficients = coefficients
        self.rng = rng
        self.count = count

    def threshold(self, cell, name, devices=1):
        """Threshold shift (V) of `devices` independent copies of a device, shape (devices, count)."""
        kind, width, length = device_size(cell, name)
        sigma = self.coefficients[kind]["delvto"] / math.sqrt(width * length * 1e12)
        return self.rng.normal(0.0, sigma, (devices, self.count))

    def current(self, cell, name, gm_over_id, devices=1):
        """Relative drain current error of `devices` copies at a given gm/ID, shape (devices, count)."""
        kind, width, length = device_size(cell, name)
        entry = self.coefficients[kind]
        area = width * length * 1e12
        shape = (devices, self.count)
        threshold = self.rng.normal(0.0, entry["delvto"] / math.sqrt(area), shape)
        factor = self.rng.normal(0.0, entry["factuo"] / math.sqrt(area), shape)
        size = self.rng.normal(0.0, entry["dw"], shape) / width - self.rng.normal(0.0, entry["dl"], shape) / length
        return -gm_over_id * threshold + factor + size


def raw_offset(fit, draw):
    """Input-referred offset of the preamp and latch: the input pair's, plus the sinks' and loads'
    current errors over the pair's gm, plus the latch's offset over the preamp gain."""
    ratio = {role: fit[f"gm_{role}"] / fit[f"ids_{role}"] for role in DEVICES}
    pair_gm = 4 * fit["gm_pair"]
    pair = fit["ids_pair"] * (draw.current("preamp_core", "xmp1a", ratio["pair"], 4).sum(0)
                              - draw.current("preamp_core", "xmp2a", ratio["pair"], 4).sum(0))
    sinks = fit["ids_sink"] * (draw.current("preamp_core", "xms_p", ratio["sink"])[0]
                               - draw.current("preamp_core", "xms_n", ratio["sink"])[0])
    loads = fit["ids_load"] * (draw.current("preamp_core", "xml_pa", ratio["load"], 2).sum(0)
                               - draw.current("preamp_core", "xml_na", ratio["load"], 2).sum(0))
    latch = draw.threshold(*LATCH_INPUT, 2)
    return (pair + sinks - loads) / pair_gm + (latch[0] - latch[1]) / 10 ** (fit["gain_db"] / 20)


def step_factor(fit, draw):
    """Relative error of one step: the replica pair and its drive against the 25 mV step, the
    subtraction mirror against the branch difference, the copy into the unit diode, and the bias
    currents of the replica and the input pair."""
    ratio = {role: fit[f"gm_{role}"] / fit[f"ids_{role}"] for role in DEVICES}
    difference = fit["ids_difference"]
    replica = draw.current("trim_ref", "xmplus", ratio["replica"])[0] - draw.current("trim_ref", "xmminus", ratio["replica"])[0]
    # xpref is one device in two paths (the 1 uA drive and the replica's tail), so it is drawn once
    reference_diode = draw.current("trim_ref", "xpref", ratio["reference"])[0]
    drive = draw.current("trim_ref", "xpdrive", ratio["drive"])[0] - reference_diode
    subtract = draw.current("trim_ref", "xnminus", ratio["subtract"])[0] - draw.current("trim_ref", "xnmirror", ratio["subtract"])[0]
    copy = draw.current("trim_ref", "xnout", ratio["difference"])[0] - draw.current("trim_ref", "xndiff", ratio["difference"])[0]
    diode = draw.current("trim_ref", "xpunit1", ratio["unit"], 5).mean(0)

    # The replica's and the input pair's transconductance follow their own currents, which two
    # mirror paths of the bias tree set, so their ratio errors scale the step too.
    reference = (draw.current("bias_tree", "xnref", ratio["sink_bias"])[0] - reference_diode
                 + draw.current("trim_ref", "xptail", ratio["reference"])[0])
    tail = (draw.current("bias_tree", "xntail", ratio["sink_bias"])[0] - draw.current("bias_tree", "xptail", ratio["tail_diode"])[0]
            + draw.current("preamp", "xmt1", ratio["tail"], 8).mean(0))
    return (1 + fit["ids_replica"] * replica / difference + drive
            + fit["ids_subtract"] * subtract / difference + copy + diode + reference - tail)


def sample_comparators(fit, draw, with_noise=True):
    """Comparators with drawn mismatch around the nominal fit of one corner."""
    nominal = comparator(fit, fit["latch_shift"], noise=fit["noise"] if with_noise else 0.0)
    lower_bits = [(up + down) / 2 for up, down in zip(nominal.upper, nominal.lower)]
    weights = lower_bits + [nominal.midstep + sum(lower_bits)]
    ratio = fit["gm_unit"] / fit["ids_unit"]
    step = step_factor(fit, draw)
    drawn = [weight * step * (1 + draw.current("trim_dac", f"xpu{bit}", ratio)[0]) for bit, weight in enumerate(weights)]
    half = nominal.round_unit * step * (1 + draw.current("trim_dac", "xpuh1", ratio, 2).mean(0))

    # each bit steers its current to one side, so the DAC's own imbalance at the start code shifts the trip
    imbalance = sum((weight - nominal_weight) * ((START >> bit & 1) - 0.5)
                    for bit, (weight, nominal_weight) in enumerate(zip(drawn, weights)))
    imbalance -= 0.5 * (half - nominal.round_unit)
    lower = tuple(drawn[:BITS - 1])
    return Comparator(trip_start=nominal.trip_start + raw_offset(fit, draw) + imbalance,
                      upper=lower, lower=lower, midstep=drawn[BITS - 1] - sum(lower),
                      round_unit=half, tau=nominal.tau, noise=nominal.noise)


LIMIT = 1.5e-3


def read_fit(corner, folder=FIT_FOLDER):
    path = Path(folder) / corner / "fit.json"
    if not path.is_file():
        raise ModelError(f"{path}: no block-run fit; run `make model` or `python3 -m palisade.model fit --corner {corner}`")
    try:
        fit = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not a fit ({error})") from None
    needed = ["start", "start_off", "below", "gain_db", "tau", "noise", "latch_shift"]
    needed += [f"{side}{bit}" for side in ("up", "down") for bit in range(BITS - 1)] + [name for name, _ in probes()]
    missing = [name for name in needed if not isinstance(fit.get(name), (int, float)) or not math.isfinite(fit[name])]
    if missing:
        raise ModelError(f"{path}: no usable {', '.join(missing[:4])}")
    return fit


def summary(values):
    magnitude = np.abs(values)
    return {"mean": float(np.mean(values)), "sigma": float(np.std(values)), "worst": float(values[np.argmax(magnitude)]),
            "within": float(np.mean(magnitude <= LIMIT))}


def statistics(fit, coefficients, count, seed):
    """Offset before trim (trip point at the power-up code, round on) and after the search, with decision noise on."""
    rng = np.random.default_rng(seed)
    samples = sample_comparators(fit, Mismatch(coefficients, rng, count))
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
        for number, corner in enumerate(spice.corners()):
            results[corner] = statistics(read_fit(corner, args.fits), coefficients, args.samples, args.seed + number)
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
