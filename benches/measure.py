"""Waveform measurements shared by the Coorec bench scripts."""

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path, names):
    """Read an ngspice wrdata file into {'t': ..., name: ...}.

    wrdata writes a time column before every vector unless wr_singlescale is
    set, so both layouts are accepted. A header line must name the vectors.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    names = list(names)
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            if number == 1 and not rows:
                continue
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}")
    if not rows:
        raise MeasureError(f"{path}: no data")
    width = len(rows[0])
    if any(len(row) != width for row in rows):
        raise MeasureError(f"{path}: rows of unequal length")
    data = np.array(rows)
    if width == 2 * len(names):
        times = data[:, 0::2]
        if not np.allclose(times, times[:, :1], rtol=0, atol=1e-15):
            raise MeasureError(f"{path}: time columns disagree")
        values = data[:, 1::2]
    elif width == len(names) + 1:
        values = data[:, 1:]
    else:
        raise MeasureError(f"{path}: {width} columns for {len(names)} vectors")
    table = {"t": data[:, 0]}
    for index, name in enumerate(names):
        table[name] = values[:, index]
    if np.any(np.diff(table["t"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return table


def value_at(t, v, when):
    if when < t[0] or when > t[-1]:
        raise MeasureError(f"time {when:g} outside the run ({t[0]:g} to {t[-1]:g})")
    return float(np.interp(when, t, v))


def window_mean(t, v, start, stop):
    """Time-weighted mean of v over [start, stop]."""
    if not stop > start:
        raise MeasureError(f"empty window {start:g} to {stop:g}")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} outside the run")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([value_at(t, v, start)], v[inside], [value_at(t, v, stop)]))
    return float(np.trapezoid(values, times) / (stop - start))


def settled_levels(t, v, ends, window):
    """Mean of v over the last `window` seconds before each end time."""
    return [window_mean(t, v, end - window, end) for end in ends]


def best_code(levels):
    """Best code and the lowest level among it and its neighbours."""
    levels = [float(level) for level in levels]
    if len(levels) != 16:
        raise MeasureError(f"{len(levels)} levels, 16 codes expected")
    if not all(math.isfinite(level) for level in levels):
        raise MeasureError("a level is not a number")
    best = max(range(16), key=lambda code: levels[code])
    neighbours = levels[max(0, best - 1):min(15, best + 1) + 1]
    return best, min(neighbours)


def crossings(t, v, level, falling):
    """Times at which v crosses level, falling or rising, by interpolation."""
    above = v > level
    if falling:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    times = []
    for i in index:
        fraction = (level - v[i]) / (v[i + 1] - v[i])
        times.append(float(t[i] + fraction * (t[i + 1] - t[i])))
    return times


def logic_level(value, vdd):
    """0 or 1 for a node voltage; undecided levels are an error."""
    if value < 0.3 * vdd:
        return 0
    if value > 0.7 * vdd:
        return 1
    raise MeasureError(f"logic level {value:.3f} V undecided at vdd {vdd:.2f} V")


def decode(values, vdd):
    """Binary number from bit voltages, bit 0 first."""
    return sum(logic_level(value, vdd) << bit for bit, value in enumerate(values))


def code_error(codes, best):
    if not codes:
        raise MeasureError("no codes to compare")
    return max(abs(code - best) for code in codes)


def search_power(t, power, start, lock):
    """Mean storage power from the start edge to the edge that locks."""
    if lock is None:
        raise MeasureError("locked never rose")
    if not lock > start:
        raise MeasureError(f"lock at {lock:g} is not after the start at {start:g}")
    return window_mean(t, power, start, lock)
