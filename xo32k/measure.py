"""Waveform measurements for the xo32k benches.

Every function takes sampled time and voltage arrays as written by ngspice's
wrdata, and raises MeasureError where the record cannot give an answer.
"""

import math

import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file as (time, value, value, ...)."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * columns:
        raise MeasureError(f"{path} holds {table.shape[1]} columns, not {2 * columns}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds values that are not finite")
    # ngspice can write a breakpoint twice at the same time; the later sample is kept
    step = np.diff(table[:, 0])
    if np.any(step < 0):
        raise MeasureError(f"{path}: time runs backwards")
    table = table[np.append(step > 0, True)]
    time = table[:, 0]
    return (time, *(table[:, 2 * index + 1] for index in range(columns)))


def _check(time, value):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 3:
        raise MeasureError("time and value must be equal one-dimensional records of three points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("the record holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Interpolated times at which value passes level, rising or falling."""
    time, value = _check(time, value)
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"edge is rise or fall, not {edge!r}")
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def frequency(time, value, level, periods=None):
    """Mean frequency over the last rising edges (all of them where periods is None)."""
    edges = crossings(time, value, level, "rise")
    if periods is not None:
        edges = edges[-(periods + 1):]
    if edges.size < 3 or (periods is not None and edges.size < periods + 1):
        raise MeasureError(f"only {edges.size} rising edges through {level:g}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty_cycles(time, value, level, strict=True):
    """High time over period for every whole period between rising edges.

    A period with other than one falling edge fails, or reads nan where strict is false.
    """
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    cycles = []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if inside.size != 1 and not strict:
            cycles.append(math.nan)
            continue
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling edges between the rising edges at {start:.6g} s and {end:.6g} s")
        cycles.append((inside[0] - start) / (end - start))
    if not cycles:
        raise MeasureError(f"no whole period through {level:g}")
    return np.array(cycles)


def _cycle_edges(time, value):
    """Checked record and the sample indices of its rising crossings of the mean, two whole cycles or more."""
    time, value = _check(time, value)
    edges = np.searchsorted(time, crossings(time, value, float(np.mean(value)), "rise"))
    if edges.size < 3:
        raise MeasureError("fewer than two whole cycles")
    return time, value, edges


def cycle_amplitudes(time, value):
    """(time, peak amplitude) of each whole cycle, split at the rising crossings of the mean."""
    time, value, edges = _cycle_edges(time, value)
    centres, amplitudes = [], []
    for start, end in zip(edges[:-1], edges[1:]):
        piece = value[start:end]
        centres.append(0.5 * (time[start] + time[end - 1]))
        amplitudes.append(0.5 * (piece.max() - piece.min()))
    return np.array(centres), np.array(amplitudes)


def cycle_means(time, value):
    """(time, mean) of each whole cycle, split at the rising crossings of the record's mean."""
    time, value, edges = _cycle_edges(time, value)
    centres, means = [], []
    for start, end in zip(edges[:-1], edges[1:]):
        centres.append(0.5 * (time[start] + time[end]))
        means.append(np.trapezoid(value[start:end + 1], time[start:end + 1]) / (time[end] - time[start]))
    return np.array(centres), np.array(means)


def envelope_change_pct(time, value, cycles=400, skip=20):
    """Relative change of the envelope over a number of cycles, from a log-linear fit.

    The first cycles are skipped, because the presets settle there.
    """
    centres, amplitudes = cycle_amplitudes(time, value)
    if centres.size < skip + 20:
        raise MeasureError(f"{centres.size} cycles, too few to fit after skipping {skip}")
    if np.any(amplitudes[skip:] <= 0):
        raise MeasureError("the envelope reaches zero")
    slope, _ = np.polyfit(centres[skip:], np.log(amplitudes[skip:]), 1)
    period = (centres[-1] - centres[skip]) / (centres.size - 1 - skip)
    return 100.0 * math.expm1(slope * cycles * period)


def motional_energy(time, current, voltage, inductance, capacitance, start, end):
    """(centre time, mean energy) of a motional arm over the whole cycles of its current within [start, end].

    current is the arm's inductor current and voltage the one across its capacitor.
    """
    time, current = _check(time, current)
    time, voltage = _check(time, voltage)
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"the window {start:.6g} s to {end:.6g} s is not inside the record")
    edges = crossings(time, current, 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= end)]
    if edges.size < 3:
        raise MeasureError(f"fewer than two whole cycles from {start:.6g} s to {end:.6g} s")
    first, last = float(edges[0]), float(edges[-1])
    inside = (time > first) & (time < last)
    points = np.concatenate(([first], time[inside], [last]))
    energy = 0.5 * inductance * np.interp(points, time, current) ** 2 \
        + 0.5 * capacitance * np.interp(points, time, voltage) ** 2
    mean = float(np.trapezoid(energy, points) / (last - first))
    if not mean > 0:
        raise MeasureError("the motional energy is zero")
    return 0.5 * (first + last), mean


def motional_drive(time, current, voltage, inductance, capacitance, resistance, early, late):
    """Drive ratio 1 + (L / R) d ln E / dt of a motional arm between two windows, with E in both.

    A crystal left alone reads 0, a settled oscillator 1 and a growing one more.
    """
    if not early[1] <= late[0]:
        raise MeasureError("the early window must end before the late one starts")
    early_time, early_energy = motional_energy(time, current, voltage, inductance, capacitance, *early)
    late_time, late_energy = motional_energy(time, current, voltage, inductance, capacitance, *late)
    rate = math.log(late_energy / early_energy) / (late_time - early_time)
    return 1 + inductance / resistance * rate, early_energy, late_energy


def first_lasting(time, value, level):
    """Time at which value rises through level for the last time, so that it stays above it to the end."""
    time, value = _check(time, value)
    if value[-1] <= level:
        raise MeasureError(f"the record ends at {value[-1]:.4g}, not above {level:g}")
    below = np.nonzero(value <= level)[0]
    if below.size == 0:
        return float(time[0])
    last = below[-1]
    share = (level - value[last]) / (value[last + 1] - value[last])
    return float(time[last] + share * (time[last + 1] - time[last]))


def level_crossing(values, results, level):
    """Interpolated value at which results passes level, from points that bracket it."""
    values, results = np.asarray(values, float), np.asarray(results, float)
    if values.size != results.size or values.size < 2:
        raise MeasureError("need two or more points")
    order = np.argsort(values)
    values, results = values[order], results[order] - level
    for index in range(values.size - 1):
        low, high = results[index], results[index + 1]
        if low == 0:
            return float(values[index])
        if low * high < 0:
            return float(values[index] + (values[index + 1] - values[index]) * low / (low - high))
    if results[-1] == 0:
        return float(values[-1])
    raise MeasureError(f"no point pair brackets {level:g}")


def lowest_passing(passes, start, low=0, high=31):
    """Lowest integer code in [low, high] for which passes(code) is true, starting near start.

    passes must be monotonic: false below the answer and true from it on. Returns
    (code, {code: result}) so that the caller can print what was simulated.
    """
    if not low <= start <= high:
        raise MeasureError(f"start {start} is outside {low}..{high}")
    seen = {}

    def ask(code):
        if code not in seen:
            seen[code] = bool(passes(code))
        return seen[code]

    code = start
    if ask(code):
        while code > low and ask(code - 1):
            code -= 1
        return code, seen
    while code < high:
        code += 1
        if ask(code):
            return code, seen
    raise MeasureError(f"no code up to {high} passes")
