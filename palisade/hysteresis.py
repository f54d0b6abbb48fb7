"""Hysteresis at the four-step setting of one calibrated comparator, against four mid-scale steps.

Usage: python3 -m palisade.hysteresis [--corner typ] [--seed N] [--vcm 0.3] [--out build/hysteresis]
Under signoff the corner, seed, condition and netlist come from its SIGNOFF_ variables.
"""

import re
import sys

from . import cal, closed_loop, model, offset

SETTING = 3
STEPS = 4
SPAN_MV = 5.0
STEP_MV = 0.25
MID_SCALE = {"start": (model.START, 1), "below": (model.START - 1, 1)}


def staircase_mv():
    """Up from -5 mV to +5 mV and back in 0.25 mV steps, one a clock.

    Four steps of at most 1.7 mV with a residual of half a step put both trip points inside +-4.3 mV.
    The step's settling lag adds to the hysteresis on both sides, about 0.15 mV each at a 60 ns
    output time constant, and the midpoint between steps leaves 0.125 mV on each trip point."""
    count = round(2 * SPAN_MV / STEP_MV)
    up = [round(-SPAN_MV + STEP_MV * k, 2) for k in range(count + 1)]
    return up + up[::-1][1:]


def modes_text():
    """The idle mode inputs with the hysteresis setting held from the start; the search runs without it."""
    text = closed_loop.project_text("benches/modes_idle.spice")
    for bit in (1, 0):
        line = re.compile(rf"(?m)^vhyst{bit} hyst{bit}_in 0 0$")
        if len(line.findall(text)) != 1:
            sys.exit(f"hysteresis: benches/modes_idle.spice no longer holds the hyst{bit} source")
        text = line.sub(f"vhyst{bit} hyst{bit}_in 0 {{{(SETTING >> bit & 1)}*vdd}}", text)
    return text


def error_pct(hysteresis, midstep):
    if not midstep > 0:
        raise ValueError(f"the mid-scale step is {midstep * 1e3:.4f} mV")
    return 100 * abs(hysteresis / (STEPS * midstep) - 1)


def main():
    parser = cal.sample_parser(__doc__.splitlines()[0], "build/hysteresis")
    parser.set_defaults(seed="0")
    args = parser.parse_args()
    setup, vcm = cal.sample_setup(parser, args)

    try:
        servo, _, cpu = model.block_runs(setup, vcm, latch=False, noise=False, ac=False, ends=False, points=MID_SCALE)
    except model.ModelError as error:
        sys.exit(f"hysteresis: {error}")
    midstep = servo["start"] - servo["below"]
    print(f"mid-scale step by servo {midstep * 1e3:.4f} mV; {cpu:.0f} CPU seconds")

    try:
        code, trip, _, cost = cal.run(setup, vcm, name="hysteresis", levels=staircase_mv(), modes=modes_text())
    except offset.LogError as error:
        sys.exit(f"hysteresis: {error}")
    print(f"hysteresis run: applied code {code} as the staircase starts (flag low), trip points {trip.up * 1e3:+.3f} mV rising and {trip.down * 1e3:+.3f} mV "
          f"falling; {cost}")
    print(f"hysteresis_mv = {trip.hysteresis * 1e3:.4f}")
    print(f"four_steps_mv = {STEPS * midstep * 1e3:.4f}")
    print(f"hysteresis_error_pct = {error_pct(trip.hysteresis, midstep):.3f}")


if __name__ == "__main__":
    main()
