"""Waveform measurements shared by the Coorec bench scripts."""

import math
import sys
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

def check_supply(t, vstore, vdd, tolerance=0.01):
    """Fail when the storage rail at the start of the run is off vdd by more than tolerance."""
    if len(t) == 0 or len(vstore) == 0:
        raise MeasureError("no storage rail samples")
    start = float(vstore[0])
    if not math.isfinite(start) or abs(start - vdd) > tolerance * vdd:
        raise MeasureError(f"vstore starts at {start:.4g} V, not within {100 * tolerance:g}% of "
                           f"vdd {vdd:.4g} V")
    return start


def cycle_means(t, v, cycle, start=None):
    """Ends and means of v over whole cycles from start (the first sample) to the end of the run."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    start = t[0] if start is None else start
    count = int(math.floor((t[-1] - start) / cycle + 1e-6))
    if count < 1:
        raise MeasureError(f"run of {t[-1] - start:g} s is shorter than one cycle")
    if start < t[0]:
        raise MeasureError(f"cycles from {start:g} start before the run")
    ends = start + cycle * np.arange(1, count + 1)
    ends[-1] = min(ends[-1], t[-1])
    area = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))
    edges = np.concatenate(([start], ends))
    integral = np.interp(edges, t, area)
    return ends, np.diff(integral) / np.diff(edges)


def end_level(t, v, cycle, cycles):
    """Mean of v over the last whole cycles of the run."""
    return window_mean(t, v, t[-1] - cycles * cycle, t[-1])


def settled_level(lower, upper, tolerance=0.01):
    """Level from two approaches, each (start, end) of its latest run, or None with the reason.

    The approach from below must still be rising and the one from above still falling, so the
    answer lies between their ends; the ends must then agree within tolerance of the lower.
    A move the wrong way of a tenth of the tolerance is taken as ripple.
    """
    for name, (start, end) in (("below", lower), ("above", upper)):
        if not (math.isfinite(start) and math.isfinite(end)):
            return None, f"approach from {name} is not a number"
    slack = tolerance / 10
    if lower[1] < lower[0] - slack * abs(lower[0]):
        return None, f"approach from below fell from {lower[0]:.4g} to {lower[1]:.4g} V"
    if upper[1] > upper[0] + slack * abs(upper[0]):
        return None, f"approach from above rose from {upper[0]:.4g} to {upper[1]:.4g} V"
    low, high = sorted((lower[1], upper[1]))
    if low <= 0 or high - low > tolerance * low:
        return None, f"approaches end at {lower[1]:.4g} and {upper[1]:.4g} V"
    return low, ""


def settle_time(t, v, cycle, step, low, high, band):
    """Time after step until the cycle means of v stay within band of [low, high], or None."""
    ends, means = cycle_means(t, v, cycle)
    distance = np.maximum(np.maximum(low - means, means - high), 0.0)
    after = ends > step
    if not after.any():
        raise MeasureError(f"no whole cycle after the step at {step:g} s")
    outside = np.nonzero(after & (distance > band))[0]
    if not len(outside):
        return 0.0
    if outside[-1] == len(ends) - 1:
        return None
    return float(ends[outside[-1]] - step)


def rise_time(t, v, cycle, level):
    """End of the first whole cycle whose mean reaches level, or None."""
    ends, means = cycle_means(t, v, cycle)
    reached = np.nonzero(means >= level)[0]
    return float(ends[reached[0]] - t[0]) if len(reached) else None


def final_estimate(t, v, cycle, cycles, start):
    """Final value of a first-order approach, from three equally spaced levels after start, or None."""
    spacing = (t[-1] - start) / 3
    if spacing < cycles * cycle:
        return None
    levels = [window_mean(t, v, end - cycles * cycle, end)
              for end in (t[-1] - 2 * spacing, t[-1] - spacing, t[-1])]
    first, second = levels[1] - levels[0], levels[2] - levels[1]
    if first == 0 or second / first <= 0 or second / first >= 0.95:
        return None
    return levels[2] + second * (second / first) / (1 - second / first)


def run_bench(main, name):
    """Run a bench's main; a failed measurement or a missing setting exits 1 with its reason."""
    try:
        main()
    except (MeasureError, KeyError) as error:
        print(f"{name} failed: {error}", file=sys.stderr)
        sys.exit(1)
