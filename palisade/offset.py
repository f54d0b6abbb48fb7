"""Trip points, residual offset and hysteresis from a comparator's decision log.

A bench writes its log with ngspice's wrdata as three vectors: the input difference
v(inp)-v(inn), the comparator output v(out) and the clock v(clk). The comparator
decides on each rising clock edge; its decision is read just before the next edge,
as the SAR reads it, and paired with the input at the deciding edge.
"""

import dataclasses
import math
from pathlib import Path

import numpy as np


class LogError(ValueError):
    """The decision log is missing, cut short or not what a bench writes."""


@dataclasses.dataclass(frozen=True)
class Decision:
    edge: float
    vin: float
    bit: int


@dataclasses.dataclass(frozen=True)
class Trip:
    up: float
    down: float

    @property
    def residual(self):
        return 0.5 * (self.up + self.down)

    @property
    def hysteresis(self):
        return self.up - self.down


def read_waveforms(path, vectors=3, until=None):
    """Time and the vectors of an ngspice wrdata file; until is the time the run must reach."""
    path = Path(path)
    if not path.is_file():
        raise LogError(f"{path}: no decision log")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * vectors:
            raise LogError(f"{path}:{number}: {len(words)} columns where wrdata writes {2 * vectors}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise LogError(f"{path}:{number}: not a number in {line.strip()[:60]!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise LogError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise LogError(f"{path}: the log holds {len(rows)} rows")
    table = np.array(rows)
    time = table[:, 0]
    if np.any(np.diff(time) < 0) or any(not np.array_equal(time, table[:, 2 * k]) for k in range(1, vectors)):
        raise LogError(f"{path}: the time columns are out of order or disagree")
    if until is not None and time[-1] < until * (1 - 1e-6):
        raise LogError(f"{path}: the run stops at {time[-1]:.4g} s, before {until:.4g} s")
    return time, [table[:, 2 * k + 1] for k in range(vectors)]


def rising_edges(time, clock, threshold):
    above = clock > threshold
    index = np.flatnonzero(~above[:-1] & above[1:])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = clock[index], clock[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def decisions(time, vin, out, clock, vdd, first=0.0, guard=2e-9):
    """One decision for each rising edge after `first` that has a following edge.

    The output is read `guard` before the next edge and must be a clean logic level there."""
    edges = rising_edges(time, clock, vdd / 2)
    edges = edges[edges >= first]
    if len(edges) < 2:
        raise LogError("fewer than two clock edges in the log")
    found = []
    for edge, following in zip(edges[:-1], edges[1:]):
        level = float(np.interp(following - guard, time, out))
        if 0.2 * vdd < level < 0.8 * vdd:
            raise LogError(f"output at {level:.3f} V before the edge at {following * 1e9:.1f} ns is no logic level")
        found.append(Decision(float(edge), float(np.interp(edge, time, vin)), int(level > vdd / 2)))
    return found


def _crossing(log, rising):
    """Midpoint between the input of the last decision on the old side and the next one."""
    old = 0 if rising else 1
    last = max((k for k, decision in enumerate(log) if decision.bit == old), default=None)
    if last is None or last == len(log) - 1:
        side = "below" if rising else "above"
        raise LogError(f"the {'rising' if rising else 'falling'} staircase never leaves the output {side} its trip point")
    return 0.5 * (log[last].vin + log[last + 1].vin)


def trip_points(log):
    """Trip points of a staircase that rises through the trip point and falls back through it."""
    if len(log) < 4:
        raise LogError(f"{len(log)} decisions are too few for a staircase")
    top = max(range(len(log)), key=lambda k: log[k].vin)
    rising, falling = log[:top + 1], log[top:]
    if len(rising) < 2 or len(falling) < 2:
        raise LogError("the staircase has no rising or no falling part")
    return Trip(up=_crossing(rising, True), down=_crossing(falling, False))


def worst(residuals):
    """The residual of largest magnitude, with its sign."""
    values = list(residuals)
    if not values:
        raise ValueError("no residuals")
    return max(values, key=abs)


def measure(path, vdd, first=0.0, until=None):
    """Trip points of the staircase in a bench's decision log that starts after `first` seconds."""
    time, (vin, out, clock) = read_waveforms(path, 3, until)
    return trip_points(decisions(time, vin, out, clock, vdd, first))
