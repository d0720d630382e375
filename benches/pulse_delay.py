#!/usr/bin/env python3
# ============================================================================
#  pulse_delay.py    Channel delay at half the output's own peak
# ============================================================================
"""The delay of a channel runs from the 50 % point of the leading edge of a
return to the output's 50 % crossing of its own peak excursion from the
baseline. The receiver is inverting, so the excursion must be downwards."""
import math

import numpy as np

# ----------------------------------------------------------------------------
#  Settings
# ----------------------------------------------------------------------------
LEAST_SWING_V  = 1e-3      # smaller excursions are taken as no response
LEAST_BASELINE = 2         # output samples before the stimulus moves


class DelayError(Exception):
    pass


# ----------------------------------------------------------------------------
#  Waveform files
# ----------------------------------------------------------------------------
def read_columns(path, names):
    """Columns of a text waveform whose first line names them, time first.
    Returns time and each named column as arrays."""
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip()]
    except OSError as error:
        raise DelayError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise DelayError(f"{path} is empty")
    header = lines[0].split()
    if header[:1] != ["time"]:
        raise DelayError(f"{path}: the first line does not name the columns, time first")
    missing = [name for name in names if name not in header]
    if missing:
        raise DelayError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise DelayError(f"{path} line {number}: {len(words)} columns, expected {len(header)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise DelayError(f"{path} line {number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in row):
            raise DelayError(f"{path} line {number}: a value is not finite")
        if rows and row[0] < rows[-1][0]:
            raise DelayError(f"{path} line {number}: time runs backwards")
        rows.append(row)
    if len(rows) < 2:
        raise DelayError(f"{path}: fewer than two samples")
    data = np.array(rows)
    return data[:, 0], {name: data[:, header.index(name)] for name in names}


# ----------------------------------------------------------------------------
#  Measurement
# ----------------------------------------------------------------------------
def leading_edge(wave, start, stop):
    """50 % point of the leading edge of the one pulse of a piecewise-linear
    stimulus (time, current) within start to stop, and the time at which it
    leaves its level at start."""
    times = np.array([point[0] for point in wave], float)
    current = np.array([point[1] for point in wave], float)
    if len(times) < 2 or np.any(np.diff(times) <= 0):
        raise DelayError("the stimulus times must rise")
    if not times[0] <= start < stop <= times[-1]:
        raise DelayError(f"the window {start:g} to {stop:g} s lies outside the stimulus")
    inside = (times > start) & (times < stop)
    corners = np.concatenate(([start], times[inside], [stop]))
    levels = np.interp(corners, times, current)
    base = levels[0]
    height = levels.max() - base
    if height <= 0 or height < base - levels.min():
        raise DelayError(f"the stimulus has no rising pulse between {start:g} and {stop:g} s")
    half = base + 0.5 * height
    rise = int(np.argmax(levels > half))
    fraction = (half - levels[rise - 1]) / (levels[rise] - levels[rise - 1])
    edge = corners[rise - 1] + fraction * (corners[rise] - corners[rise - 1])
    flat = np.nonzero(levels[:rise] == base)[0]
    return edge, corners[flat[-1]]


def half_crossing(times, volts, start, departure, stop):
    """Baseline from 'start' to 'departure', the largest excursion below it
    up to 'stop', and the first time the output falls through half of it."""
    before = (times >= start) & (times <= departure)
    span, resting = times[before], volts[before]
    if len(span) < LEAST_BASELINE or span[-1] <= span[0]:
        raise DelayError(f"too few output samples from {start:g} s until the stimulus moves "
                         f"at {departure:g} s")
    baseline = np.sum(0.5 * (resting[1:] + resting[:-1]) * np.diff(span)) / (span[-1] - span[0])
    after = (times >= departure) & (times <= stop)
    if np.count_nonzero(after) < 2:
        raise DelayError(f"too few output samples from {departure:g} to {stop:g} s")
    lowest = volts[after].min() - baseline
    highest = volts[after].max() - baseline
    if -lowest < LEAST_SWING_V:
        raise DelayError(f"the output moves {lowest * 1e3:.3f} mV below its baseline, not down")
    if highest > -lowest:
        raise DelayError(f"the output rises {highest * 1e3:.3f} mV, more than it falls "
                         f"({-lowest * 1e3:.3f} mV): an inverted response")
    level = baseline + 0.5 * lowest
    index = np.nonzero(after)[0]
    window_t, window_v = times[index], volts[index]
    below = np.nonzero(window_v <= level)[0]
    first = below[0]
    if first == 0:
        raise DelayError(f"the output is already below half its excursion at {departure:g} s")
    v0, v1 = window_v[first - 1], window_v[first]
    t0, t1 = window_t[first - 1], window_t[first]
    return baseline, lowest, t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def pulse_delay(wave, times, volts, start, stop):
    """Delay (s) of the one return of 'wave' between start and stop, and the
    output's baseline (V) and peak excursion (V, negative)."""
    times = np.asarray(times, float)
    volts = np.asarray(volts, float)
    if times.shape != volts.shape or times.ndim != 1:
        raise DelayError("times and volts differ in shape")
    edge, departure = leading_edge(wave, start, stop)
    baseline, excursion, crossing = half_crossing(times, volts, start, departure, stop)
    return crossing - edge, baseline, excursion


# ----------------------------------------------------------------------------
#  Two channels
# ----------------------------------------------------------------------------
def difference(delays):
    """Return channel's delay less the start channel's, what remains of a
    differential range."""
    return delays["return"] - delays["start"]


def worst_error(model, transistors):
    """Channel with the larger model delay error, and that error (s)."""
    if set(model) != set(transistors) or not model:
        raise DelayError(f"channels {sorted(model)} against {sorted(transistors)}")
    errors = {name: abs(model[name] - transistors[name]) for name in transistors}
    channel = max(sorted(errors), key=lambda name: errors[name])
    return channel, errors[channel]
