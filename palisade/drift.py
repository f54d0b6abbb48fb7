"""Residual offset drift of one calibrated sample with its trim code frozen, 27 C to -40 C and 125 C.

Usage: python3 -m palisade.drift [--corner typ] [--seed N] [--vcm 0.3] [--out build/drift] [--check]
Under signoff the corner, seed, condition and netlist come from its SIGNOFF_ variables.
"""

import copy
import re
import sys

from . import cal, closed_loop, offset

CAL_TEMP = 27
ENDS = {"m40": -40, "125": 125}

# The frozen runs start their staircase 2 us after the supply ramp, once the bias tree and the
# common-mode feedback have settled (start-up is at most 2.0 us from the start of the ramp).
FROZEN_START = 3.05e-6

LOGIC_LINE = re.compile(r"(?m)^actrl \[(?P<inputs>[^\]]*)\][\s+]*\[(?P<outputs>[^\]]*)\] palisade_ctrl\n")
LOGIC_MODEL = re.compile(r"(?m)^\.model palisade_ctrl d_cosim .*\n")


def largest_change(base, residuals):
    """The change from the 27 C residual of largest magnitude, over the residuals at the ends."""
    values = list(residuals)
    if not values:
        raise ValueError("no residuals at the temperature ends")
    return max(abs(residual - base) for residual in values)


def fail(message):
    sys.exit(f"drift: {message}")


def at_temperature(setup, temp, label):
    """A copy of the setup whose header sets this temperature in place of the corner's own."""
    text = setup.header.read_text()
    if len(re.findall(r"(?im)^\s*\.temp\b", text)) != 1 or re.search(r"(?im)^\s*\.options?\b.*\btemp\s*=", text):
        fail(f"{setup.header} must set the temperature in exactly one .temp line")
    header = setup.folder / f"header_{label}.spice"
    header.write_text(re.sub(r"(?im)^\s*\.temp\b.*$", f".temp {temp}", text))
    moved = copy.copy(setup)
    moved.header = header
    return moved


def frozen_harness(code):
    """The harness with the mode logic's d_cosim instance replaced by constant logic: awake, ready, the
    code frozen and the calibration switches open.

    Only that one instance changes, and every analog and kit-cell instance keeps its place, so the
    mismatch draw of a seed is the same device for device as in the calibration run. XSPICE pull-ups
    and pull-downs draw nothing."""
    harness = closed_loop.project_text("benches/harness.spice")
    logic = LOGIC_LINE.findall(harness)
    if len(logic) != 1 or len(LOGIC_MODEL.findall(harness)) != 1:
        fail("benches/harness.spice no longer holds exactly one actrl instance and its d_cosim model")
    levels = {"power_d": 1, "done_d": 1, "ready_d": 1, "flag_d": 0, "round_d": 0, "cal_d": 0}
    for bit in range(6):
        levels[f"code{bit}_d"] = levels[f"trim_code{bit}_d"] = (code >> bit) & 1
    outputs = logic[0][1].replace("+", " ").split()
    if sorted(outputs) != sorted(levels):
        fail(f"the mode logic drives {' '.join(outputs)}, not the lines that a frozen code sets")
    sources = "".join(f"afrozen_{net} {net} {'logic_one' if levels[net] else 'logic_zero'}\n" for net in outputs)
    harness = LOGIC_LINE.sub(lambda match: sources, harness)
    return LOGIC_MODEL.sub(".model logic_one d_pullup\n.model logic_zero d_pulldown\n", harness)


PROBES = ("vb_tail", "vb_dac")


def biases(log):
    """Two bias voltages, which show the temperature of a run and, at equal temperature, its mismatch draw."""
    return f"tail bias {closed_loop.measured(log, 'vb_tail'):.6f} V, DAC bias {closed_loop.measured(log, 'vb_dac'):.6f} V"


def calibrate(setup, vcm):
    code, trip, log, cost = cal.run(setup, vcm, probes=PROBES)
    print(f"cal at {CAL_TEMP} C: trim code {code}, residual {trip.residual * 1e3:+.4f} mV, {biases(log)}; {cost}")
    return code, trip.residual


def frozen(setup, vcm, code, temp, label):
    name = f"frozen_{label}"
    held, trip, log, cost = cal.run(setup, vcm, frozen_harness(code), FROZEN_START, name, PROBES)
    if held != code:
        fail(f"the {name} run did not hold code {code}; see {setup.folder / name}.log")
    print(f"frozen at {temp} C: residual {trip.residual * 1e3:+.4f} mV, {biases(log)}; {cost}")
    return trip.residual


def main():
    parser = cal.sample_parser(__doc__.splitlines()[0], "build/drift")
    parser.add_argument("--check", action="store_true", help="also run the frozen code at 27 C against the calibration run")
    args = parser.parse_args()
    setup, vcm = cal.sample_setup(parser, args)

    try:
        code, base = calibrate(at_temperature(setup, CAL_TEMP, str(CAL_TEMP)), vcm)
        if args.check:
            again = frozen(at_temperature(setup, CAL_TEMP, str(CAL_TEMP)), vcm, code, CAL_TEMP, str(CAL_TEMP))
            print(f"frozen run at {CAL_TEMP} C against the calibration run: {(again - base) * 1e6:+.2f} uV")
        ends = {label: frozen(at_temperature(setup, temp, label), vcm, code, temp, label) for label, temp in ENDS.items()}
    except offset.LogError as error:
        fail(str(error))

    drift = largest_change(base, ends.values())
    print(f"drift_mv = {drift * 1e3:.4f}")
    print(f"residual_27_mv = {base * 1e3:.4f}")
    for label, residual in ends.items():
        print(f"residual_{label}_mv = {residual * 1e3:.4f}")
    print(f"trim_code = {code}")


if __name__ == "__main__":
    main()
