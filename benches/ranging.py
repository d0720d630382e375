#!/usr/bin/env python3
# ============================================================================
#  ranging.py    Return pulse detector for the ranging bench
# ============================================================================
import argparse
import math
import os
import sys

# ----------------------------------------------------------------------------
#  Detector settings
# ----------------------------------------------------------------------------
# The threshold lies halfway to the swing of a 20 uA return at the
# specification's 60 dBohm floor (20 uA x 1 kohm = 20 mV), below the baseline
# because the receiver is inverting. After a detection the comparator re-arms
# once the output has come back to within a quarter of that swing of the
# baseline. A return counts as found when its crossing falls within 2 ns of
# the 50 % point of the stimulus edge.
SMALL_SWING_V = 20e-3
THRESHOLD_V   = SMALL_SWING_V / 2
REARM_V       = SMALL_SWING_V / 4
WINDOW_S      = 2e-9

WAVEFORM_FILE = "ranging_out.txt"
PULSES_FILE   = "ranging_pulses.txt"


class InputError(Exception):
    pass


# ----------------------------------------------------------------------------
#  Input files
# ----------------------------------------------------------------------------
def numbers(line, count, where):
    words = line.split()
    if len(words) != count:
        raise InputError(f"{where}: expected {count} columns, found {len(words)}")
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise InputError(f"{where}: not a number in '{line.strip()}'") from None
    if not all(math.isfinite(value) for value in values):
        raise InputError(f"{where}: value is not finite in '{line.strip()}'")
    return values


def read_waveform(path):
    """Time and output voltage columns written by ngspice wrdata, with one header line."""
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip()]
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0].split()[:1] != ["time"]:
        raise InputError(f"{path}: no header line starting with 'time'")
    times, volts = [], []
    for number, line in enumerate(lines[1:], start=2):
        time, volt = numbers(line, 2, f"{path} line {number}")
        if times and time < times[-1]:
            raise InputError(f"{path} line {number}: time runs backwards")
        times.append(time)
        volts.append(volt)
    if len(times) < 2:
        raise InputError(f"{path}: fewer than two samples")
    return times, volts


def read_pulses(path):
    """Return index, start time (s) and amplitude (A), one line each, after a header line."""
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip()]
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0].split()[:1] != ["return"]:
        raise InputError(f"{path}: no header line starting with 'return'")
    pulses = []
    for number, line in enumerate(lines[1:], start=2):
        index, start, amplitude = numbers(line, 3, f"{path} line {number}")
        if index != len(pulses) + 1:
            raise InputError(f"{path} line {number}: return {index:g} out of order")
        if amplitude <= 0:
            raise InputError(f"{path} line {number}: amplitude must be positive")
        if pulses and start <= pulses[-1][0]:
            raise InputError(f"{path} line {number}: start times must increase")
        pulses.append((start, amplitude))
    if not pulses:
        raise InputError(f"{path}: no returns listed")
    return pulses


# ----------------------------------------------------------------------------
#  Detection
# ----------------------------------------------------------------------------
def baseline(times, volts, end):
    """Time-weighted mean of the output before the first return."""
    area, span = 0.0, 0.0
    for index in range(1, len(times)):
        left, right = times[index - 1], min(times[index], end)
        if left >= end:
            break
        if right <= left:
            continue
        fraction = (right - left) / (times[index] - left)
        edge = volts[index - 1] + fraction * (volts[index] - volts[index - 1])
        area += (right - left) * (volts[index - 1] + edge) / 2
        span += right - left
    if span <= 0:
        raise InputError("no output samples before the first return")
    return area / span


def falling_crossings(times, volts, level, rearm):
    crossings, armed = [], volts[0] > level
    for index in range(1, len(times)):
        before, after = volts[index - 1], volts[index]
        if armed and before > level >= after:
            fraction = (before - level) / (before - after)
            crossings.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
            armed = False
        elif not armed and after > rearm:
            armed = True
    return crossings


def match(pulses, crossings, window=WINDOW_S):
    """Per return its delay or None, and the counts of missed, misplaced and spurious returns."""
    starts = [start for start, _ in pulses]
    owned = [[] for _ in pulses]
    spurious = 0
    for crossing in crossings:
        earlier = [index for index, start in enumerate(starts) if start <= crossing]
        if earlier:
            owned[earlier[-1]].append(crossing)
        else:
            spurious += 1
    delays, missed, misplaced = [], 0, 0
    for start, found in zip(starts, owned):
        if not found:
            delays.append(None)
            missed += 1
            continue
        spurious += len(found) - 1
        if found[0] - start <= window:
            delays.append(found[0] - start)
        else:
            delays.append(None)
            misplaced += 1
    return delays, missed, misplaced, spurious


def detect(folder, channel=None):
    """Detection in one run folder. A named channel reads ranging_NAME_out.txt
    and ranging_NAME_pulses.txt instead of the single receiver's files."""
    waveform_file, pulses_file = WAVEFORM_FILE, PULSES_FILE
    if channel is not None:
        waveform_file = WAVEFORM_FILE.replace("ranging_", f"ranging_{channel}_")
        pulses_file = PULSES_FILE.replace("ranging_", f"ranging_{channel}_")
    times, volts = read_waveform(os.path.join(folder, waveform_file))
    pulses = read_pulses(os.path.join(folder, pulses_file))
    if times[0] >= pulses[0][0] or times[-1] < pulses[-1][0] + WINDOW_S:
        raise InputError(f"the waveform from {times[0]:g} s to {times[-1]:g} s does not cover the returns")
    base = baseline(times, volts, pulses[0][0])
    level = base - THRESHOLD_V
    crossings = falling_crossings(times, volts, level, base - REARM_V)
    delays, missed, misplaced, spurious = match(pulses, crossings)
    return base, level, pulses, delays, missed, misplaced, spurious


# ----------------------------------------------------------------------------
#  Report
# ----------------------------------------------------------------------------
def report(base, level, pulses, delays, missed, misplaced, spurious, prefix=""):
    print(f"{prefix}baseline_v = {base:.6f}")
    print(f"{prefix}threshold_v = {level:.6f}")
    for index, ((start, amplitude), delay) in enumerate(zip(pulses, delays), start=1):
        if delay is None:
            print(f"{prefix}return {index} of {amplitude * 1e6:g} uA at {start * 1e9:g} ns: not found in its window")
        else:
            print(f"{prefix}delay_{index}_ps = {delay * 1e12:.2f}")
    found = [delay for delay in delays if delay is not None]
    if found:
        print(f"{prefix}delay_max_ps = {max(found) * 1e12:.2f}")
        print(f"{prefix}walk_ps = {(max(found) - min(found)) * 1e12:.2f}")
    print(f"{prefix}not_found = {missed}")
    print(f"{prefix}misplaced = {misplaced}")
    print(f"{prefix}spurious = {spurious}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Find the ranging returns in the receiver output.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder holding the waveform and stimulus files (default: $SIGNOFF_DIR)")
    parser.add_argument("--channel", action="append", default=[],
                        help="read ranging_NAME_out.txt and ranging_NAME_pulses.txt; may be repeated")
    options = parser.parse_args(arguments)
    if not options.folder:
        print("error: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    channels = options.channel or [None]
    if len(set(channels)) != len(channels):
        print("error: a channel is named twice", file=sys.stderr)
        return 2
    results = []
    try:
        for channel in channels:
            results.append((channel, detect(options.folder, channel)))
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    total = 0
    for channel, (base, level, pulses, delays, missed, misplaced, spurious) in results:
        report(base, level, pulses, delays, missed, misplaced, spurious,
               "" if channel is None else f"{channel}_")
        total += missed + misplaced + spurious
    print(f"missed = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
