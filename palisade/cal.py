"""Power-up calibration of one palisade sample, then a staircase about zero for its residual offset.

Usage: python3 -m palisade.cal [--corner typ] [--seed N] [--vcm 0.3] [--out build/cal]
Under signoff the corner, seed, condition and netlist come from its SIGNOFF_ variables.
"""

import argparse
import re
import sys

from . import closed_loop, offset, spice

PERIOD = 100e-9
START = 6.05e-6


def staircase_mv():
    """0.5 mV steps outside +-2 mV and 0.1 mV steps inside, up and back down.

    The fine steps reach past the 1.5 mV limit, so that a die just outside it cannot read inside it
    through the preamp's settling lag on a coarse step."""
    fine = [round(-2.0 + 0.1 * k, 1) for k in range(41)]
    up = [-3.0, -2.5] + fine + [2.5, 3.0]
    return up + up[::-1][1:]


def stimulus(levels, start=START):
    points = ["0 {vcm}"]
    for k, level in enumerate(levels):
        before = "{vcm}" if k == 0 else f"{{vcm+{levels[k - 1]}m}}"
        at = start + k * PERIOD
        points += [f"{at + 1e-9:.5e} {before}", f"{at + 2e-9:.5e} {{vcm+{level}m}}"]
    lines = [" ".join(points[k:k + 4]) for k in range(0, len(points), 4)]
    return "vinp inp_source 0 pwl(\n+ " + "\n+ ".join(lines) + ")\n"


def body(vcm, harness=None, start=START, name="cal", probes=(), levels=None, modes=None):
    """Deck of one sample: power-up through the harness, then the staircase from `start`.

    The harness defaults to the bench harness with the mode logic, the staircase to the residual's
    and the mode inputs to benches/modes_idle.spice; `probes` are nets inside the top cell whose
    voltages are measured as the staircase starts."""
    levels = staircase_mv() if levels is None else levels
    stop = start + (len(levels) + 1.5) * PERIOD
    harness = closed_loop.project_text("benches/harness.spice") if harness is None else harness
    modes = closed_loop.project_text("benches/modes_idle.spice") if modes is None else modes
    measures = [f".meas tran done_level find v(done) at={start:.5e}"]
    measures += [f".meas tran code{k}_level find v(code{k}) at={start:.5e}" for k in range(6)]
    measures += [f".meas tran {net} find v(xdut.{net}) at={start:.5e}" for net in probes]
    saved = " ".join(["v(inp) v(inn) v(out) v(clk) v(done) v(cal) v(round)"] + [f"v(code{k})" for k in range(5, -1, -1)]
                     + [f"v(xdut.{net})" for net in probes])
    return f""".include {spice.ROOT / 'spice/preamp.spice'}
.include {spice.ROOT / 'spice/palisade.spice'}
{harness}
{modes}
.param vcm={vcm}
vinn inn_source 0 {{vcm}}
rinn inn_source inn 1k
{stimulus(levels, start)}rinp inp_source inp 1k

.tran 5n {stop:.5e} 0 25n
{chr(10).join(measures)}
.control
save {saved}
run
wrdata {name}_decisions.txt v(inp)-v(inn) v(out) v(clk)
wrdata {name}_search.txt v(cal) v(round) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
quit
.endc
.end
""", stop


def run(setup, vcm, harness=None, start=START, name="cal", probes=(), levels=None, modes=None):
    """Simulates one sample; returns its trim code at `start`, the staircase's trip points and the run's log."""
    text, stop = body(vcm, harness, start, name, probes, levels, modes)
    (setup.folder / f"{name}_decisions.txt").unlink(missing_ok=True)
    log, setting, cpu = closed_loop.simulate(setup, text, name)
    if closed_loop.measured(log, "done_level") < setup.vdd / 2:
        sys.exit(f"{name}: calibration had not finished at {start * 1e6:.2f} us; see {setup.folder / name}.log")
    code = sum(int(closed_loop.measured(log, f"code{k}_level") > setup.vdd / 2) << k for k in range(6))
    trip = offset.measure(setup.folder / f"{name}_decisions.txt", setup.vdd, first=start + PERIOD / 2, until=stop)
    return code, trip, log, f"ngspice with {setting}, {cpu:.0f} CPU seconds"


# the specification's input common-mode range
VCM_RANGE = (0.05, 0.3)


def sample_parser(description, out):
    """Command line of a run on one mismatch sample at one corner and input common mode."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--seed", default="1", help="mismatch sample, 1 or more; 0 runs without mismatch")
    parser.add_argument("--vcm", type=float, default=0.3)
    parser.add_argument("--out", default=out)
    return parser


def sample_setup(parser, args):
    """Run folder, header and netlist of that sample, and its input common mode."""
    if not re.fullmatch(r"\d+", str(args.seed)):
        parser.error(f"SEED must be a whole number, not {args.seed!r}")
    vcm = closed_loop.condition("vcm", args.vcm)
    if not VCM_RANGE[0] <= vcm <= VCM_RANGE[1]:
        parser.error(f"input common mode {vcm:g} V is outside the specified {VCM_RANGE[0]:g} to {VCM_RANGE[1]:g} V")
    try:
        setup = closed_loop.Setup(args.corner, int(args.seed), args.out, f"{args.corner}_seed{args.seed}_vcm{args.vcm}")
    except ValueError as error:
        parser.error(str(error))
    return setup, vcm


def main():
    parser = sample_parser(__doc__.splitlines()[0], "build/cal")
    args = parser.parse_args()
    setup, vcm = sample_setup(parser, args)

    code, trip, _, cost = run(setup, vcm)
    print(f"cal at vcm {vcm} V: trim code {code}, trip points {trip.up * 1e3:+.3f} mV rising and {trip.down * 1e3:+.3f} mV falling, "
          f"residual {trip.residual * 1e3:+.3f} mV; {cost}")
    print(f"trim_code = {code}")
    print(f"residual_mv = {abs(trip.residual) * 1e3:.4f}")
    print(f"hysteresis_mv = {abs(trip.hysteresis) * 1e3:.4f}")


if __name__ == "__main__":
    main()
