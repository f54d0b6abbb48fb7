"""Wrong decisions of the function bench, from its decision log."""

import numpy as np

from . import offset

PERIOD = 100e-9


def wrong_decisions(path, vdd, start, count, residual=0.0, period=PERIOD):
    """Decisions after `start` whose output is wrong, undecided or late, and decisions that never came.

    Each decision must be the sign of the input at its clock edge plus the residual that the bench
    took off it, half a period after the edge and again just before the next edge, where the SAR
    and the flip-flop read it."""
    time, (vin, out, clock) = offset.read_waveforms(path, 3, until=start + (count + 1) * period)
    edges = offset.rising_edges(time, clock, vdd / 2)
    edges = edges[edges > start + period / 2][:count]
    wrong = [(None, "missing")] * (count - len(edges))
    for edge in edges:
        expected = float(np.interp(edge, time, vin)) + residual > 0
        for when in (edge + period / 2, edge + period - 2e-9):
            level = float(np.interp(when, time, out))
            if not (level > 0.8 * vdd if expected else level < 0.2 * vdd):
                wrong.append((edge, f"out {level:.3f} V at {when * 1e9:.1f} ns, expected {int(expected)}"))
                break
    return wrong
