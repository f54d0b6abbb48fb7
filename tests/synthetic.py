"""A clocked comparator with a known trip point, logged as the benches log it."""

import numpy as np

from palisade.cal import staircase_mv

VDD = 1.2
PERIOD = 100e-9
STEP = 1e-9


def clocked(clocks):
    """Time points and a clock that rises at every multiple of the period, starting high."""
    time = np.arange(0, clocks * PERIOD, STEP)
    return time, np.where(np.mod(time, PERIOD) < PERIOD / 2, VDD, 0.0)


def write_log(path, time, *vectors):
    np.savetxt(path, np.column_stack([column for vector in vectors for column in (time, vector)]), fmt="%.9e")
    return path


def synthetic_log(path, offset_mv, hysteresis_mv=0.0, delay=3e-9, levels=None):
    """A comparator with a known trip point, written as ngspice's wrdata writes the bench's vectors."""
    levels = staircase_mv() if levels is None else levels
    clocks = len(levels) + 2
    time, clock = clocked(clocks)
    vin = np.full_like(time, levels[0] * 1e-3)
    out = np.zeros_like(time)
    bit = 0
    for k in range(clocks):
        edge = k * PERIOD
        level = levels[min(k, len(levels) - 1)] * 1e-3
        vin[time >= edge + 1e-9] = level
        applied = levels[min(max(k - 1, 0), len(levels) - 1)] * 1e-3 if k else levels[0] * 1e-3
        threshold = (offset_mv + (hysteresis_mv / 2 if bit == 0 else -hysteresis_mv / 2)) * 1e-3
        bit = int(applied > threshold)
        out[time >= edge + delay] = bit * VDD
    return write_log(path, time, vin, out, clock)


def decision_log(path, levels, bits, delay=3e-9):
    """A comparator log with the decision of each edge given outright: bits[k] is decided on edge k,
    when the input is levels[k] (mV), and the output follows `delay` later."""
    time, clock = clocked(len(levels) + 1)
    vin = np.full_like(time, levels[0] * 1e-3)
    out = np.zeros_like(time)
    for k, (level, bit) in enumerate(zip(levels, bits)):
        vin[time >= k * PERIOD - PERIOD + 1e-9] = level * 1e-3
        out[time >= k * PERIOD + delay] = bit * VDD
    return write_log(path, time, vin, out, clock)


def level_log(path, rows, vectors=3):
    """A wrdata log of logic vectors, each row a tuple of levels held for one clock from its edge."""
    time, _ = clocked(len(rows) + 1)
    columns = []
    for vector in range(vectors):
        values = np.zeros_like(time)
        for k, row in enumerate(rows):
            values[time >= k * PERIOD + 2e-9] = row[vector] * VDD
        columns.append(values)
    return write_log(path, time, *columns)
