"""Blanking, power-down and wake-up figures of a whole-circuit run, from its decision and mode logs."""

import re
from pathlib import Path

import numpy as np

from . import offset

PERIOD = 100e-9

# The logic block's power-down current from the flow's power report, by Liberty corner. Verilator
# draws no current, so the function runs add the largest of these to the analog figure.
LOGIC_SHARE = Path(__file__).resolve().parent.parent / "flow" / "logic_power_down.toml"
LIBERTY_CORNERS = ("typ", "slow", "fast")


def logic_share(path=LOGIC_SHARE):
    """The committed power-down share of the logic (uA), by Liberty corner."""
    if not path.is_file():
        raise ValueError(f"missing {path}")
    values = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        match = re.fullmatch(r"(\w+) = (\d+\.\d+)", line.strip())
        if not match or match[1] not in LIBERTY_CORNERS:
            raise ValueError(f"unparsed line in {path.name}: {line}")
        values[match[1]] = float(match[2])
    if set(values) != set(LIBERTY_CORNERS):
        raise ValueError(f"{path.name} lacks {', '.join(sorted(set(LIBERTY_CORNERS) - set(values)))}")
    return values


def logic_samples(path, vdd, edges, vectors, column):
    """Logic level of one vector of a wrdata log half a period after each clock edge."""
    time, values = offset.read_waveforms(path, vectors, until=edges[-1] + PERIOD / 2)
    level = np.interp(edges + PERIOD / 2, time, values[column])
    if np.any((level > 0.2 * vdd) & (level < 0.8 * vdd)):
        where = edges[np.argmax((level > 0.2 * vdd) & (level < 0.8 * vdd))]
        raise offset.LogError(f"{path}: no logic level half a period after the edge at {where * 1e9:.1f} ns")
    return level > vdd / 2


def clock_edges(decisions_path, vdd, start, stop):
    time, (_, _, clock) = offset.read_waveforms(decisions_path, 3, until=stop)
    edges = offset.rising_edges(time, clock, vdd / 2)
    edges = edges[(edges > start) & (edges < stop)]
    if len(edges) < 2:
        raise offset.LogError(f"{decisions_path}: fewer than two clock edges from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    return edges


def flag_highs(decisions_path, modes_path, vdd, start, stop):
    """Clock edges between start and stop after which the flag is high."""
    edges = clock_edges(decisions_path, vdd, start, stop)
    high = logic_samples(modes_path, vdd, edges, 3, 0)
    return [float(edge) for edge in edges[high]]


def disturbed_reads(decisions_path, vdd, last_blanked_edge, steady, reads=6):
    """Reads after blank falls that still carry the blanked disturbance, as the count up to the last such read.

    The logic reads on each edge the decision made on the edge before, so read 1 is taken on the first
    edge that sees blank low and carries the decision made on `last_blanked_edge`, the last edge that saw
    it high. A result of K means that discarding K reads after blank is just enough."""
    time, (vin, out, clock) = offset.read_waveforms(decisions_path, 3, until=last_blanked_edge + (reads + 1) * PERIOD)
    log = offset.decisions(time, vin, out, clock, vdd, first=last_blanked_edge - PERIOD / 4)
    if len(log) < reads or abs(log[0].edge - last_blanked_edge) > PERIOD / 4:
        raise offset.LogError(f"{decisions_path}: no decisions from the last blanked edge at {last_blanked_edge * 1e9:.1f} ns")
    disturbed = [number for number, decision in enumerate(log[:reads], 1) if decision.bit != steady]
    return max(disturbed, default=0)


def wake_time(decisions_path, vdd, enable_rise, stop):
    """Time from enable rising to the deciding edge of the first right decision after which every decision
    up to `stop` is right; a decision is right when it is the sign of the input at its edge."""
    time, (vin, out, clock) = offset.read_waveforms(decisions_path, 3, until=stop)
    log = [decision for decision in offset.decisions(time, vin, out, clock, vdd, first=enable_rise)
           if decision.edge < stop - PERIOD]
    if not log:
        raise offset.LogError(f"{decisions_path}: no decisions after enable rose at {enable_rise * 1e9:.1f} ns")
    right = [decision.bit == int(decision.vin > 0) for decision in log]
    if not right[-1]:
        raise offset.LogError(f"{decisions_path}: the last decision before {stop * 1e9:.1f} ns is still wrong")
    first = len(right) - right[::-1].index(False) if False in right else 0
    return log[first].edge - enable_rise
