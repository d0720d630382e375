#!/usr/bin/env python3
# ============================================================================
#  datasheet_figures.py    Datasheet tables from the benches' own printouts
# ============================================================================
"""Writes the datasheet's walk, matching, output level and well tables from
the run logs that a whole signoff run leaves in build/signoff."""
import argparse
import math
import os
import re
import statistics
import sys
import textwrap
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from datasheet_table import write  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
FIGURE  = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
SAMPLE  = re.compile(r"^(\S+)_sample_(\d+)$")

# ----------------------------------------------------------------------------
#  Tables
# ----------------------------------------------------------------------------
WALK = [("delay_20ua_ps", "20 uA"), ("delay_50ua_ps", "50 uA"), ("delay_100ua_ps", "100 uA"),
        ("delay_200ua_ps", "200 uA"), ("delay_500ua_ps", "500 uA"), ("delay_1ma_ps", "1 mA"),
        ("delay_2ma_ps", "2 mA"), ("walk_ps", "Walk, 20 uA to 2 mA")]

MATCHING = [("zt_offset_db", "Transimpedance at 100 MHz, return less start", "dB", 3),
            ("delay_offset_ps", "Delay, return less start", "ps", 2),
            ("drift_offset_ps", "Change of the delay difference from -20 C to 85 C", "ps", 2)]

WELL = [("well_loop", "substrate_bound_ua", "Substrate current at the operating point, 19 times the well current", "uA"),
        ("startup", "substrate_peak_ua", "Largest substrate current of the kit's PNP in the supply ramp", "uA")]


class InputError(Exception):
    pass


def corner_supplies(path):
    """vdd of each corner of a limits file."""
    try:
        with open(path, "rb") as handle:
            corners = tomllib.load(handle).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"cannot read the corners of {path}: {error}") from None
    supplies = {corner.get("name"): corner.get("vdd") for corner in corners}
    missing = [name for name in CORNERS if not isinstance(supplies.get(name), (int, float))]
    if missing:
        raise InputError(f"{path}: no vdd for {', '.join(missing)}")
    return supplies


# ----------------------------------------------------------------------------
#  Run logs
# ----------------------------------------------------------------------------
def read_log(path):
    """Every 'name = number' line of a run log, the last value of each name."""
    try:
        with open(path, errors="replace") as handle:
            lines = handle.readlines()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        figures[match.group(1)] = value
    return figures


def figure(run, bench, where, name):
    path = os.path.join(run, "spec", bench, where, "run.log")
    value = read_log(path).get(name)
    if value is None:
        raise InputError(f"{path}: no figure {name}")
    if not math.isfinite(value):
        raise InputError(f"{path}: {name} is not finite")
    return value


def samples(run, bench, corner):
    """Sample folders of a bench at a corner, in sample order."""
    folder = os.path.join(run, "spec", bench)
    try:
        names = os.listdir(folder)
    except OSError:
        raise InputError(f"no run folder {folder}") from None
    found = []
    for name in names:
        match = SAMPLE.match(name)
        if match and match.group(1) == corner:
            found.append((int(match.group(2)), name))
    if not found:
        raise InputError(f"{folder}: no mismatch samples at {corner}")
    return [name for _, name in sorted(found)]


# ----------------------------------------------------------------------------
#  RST
# ----------------------------------------------------------------------------
def number(value, digits):
    text = f"{value:.{digits}f}"
    return "0" if float(text) == 0 else text


def simple_table(header, rows):
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    def line(row):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
    return [rule, line(header), rule] + [line(row) for row in rows] + [rule]


def walk_table(rx2):
    rows = []
    for name, label in WALK:
        rows.append([label] + [number(figure(rx2, "crosstalk", corner, name), 1) for corner in CORNERS])
    return simple_table(["Return"] + CORNERS, rows)


def matching_table(rx2):
    names = samples(rx2, "channels", "tt")
    rows = []
    for name, label, unit, digits in MATCHING:
        values = [figure(rx2, "channels", sample, name) for sample in names]
        worst = max(values, key=abs)
        rows.append([label, number(statistics.mean(values), digits), number(statistics.stdev(values), digits),
                     number(worst, digits), unit])
    return simple_table(["Quantity", "Mean", "Sigma", "Worst", "Unit"], rows), len(names)


def baseline_table(single):
    names = samples(single, "dcop", "tt")
    levels = [figure(single, "dcop", sample, "out_1ua_v") * 1e3 for sample in names]
    rows = [[corner, number(figure(single, "dcop", corner, "out_1ua_v") * 1e3, 1)] for corner in CORNERS]
    rows.append([f"tt, {len(levels)} mismatch samples",
                 f"{number(min(levels), 1)} to {number(max(levels), 1)}, sigma {number(statistics.stdev(levels), 1)}"])
    return simple_table(["Corner", "Output at 1 uA (mV)"], rows)


def well_table(single, supplies):
    # The ac bench runs at every corner and prints the well's depth below vdd
    # and vddc, so the forward bias of the chain's sources is taken from it.
    well = [figure(single, "ac", corner, "well_mv") for corner in CORNERS]
    vddc = [figure(single, "ac", corner, "vddc_v") for corner in CORNERS]
    forward = [depth - (supplies[corner] - level) * 1e3 for corner, depth, level in zip(CORNERS, well, vddc)]
    rows = [["Chain source to well forward bias, vddc - nw (mV)"] + [number(value, 1) for value in forward],
            ["Well below vdd (mV)"] + [number(value, 1) for value in well]]
    for bench, name, label, unit in WELL:
        rows.append([f"{label} ({unit})"] + [number(figure(single, bench, corner, name), 2) for corner in CORNERS])
    return simple_table(["Quantity"] + CORNERS, rows)


def document(single, rx2, run, supplies):
    walk = walk_table(rx2)
    matching, count = matching_table(rx2)
    baseline = baseline_table(single)
    well = well_table(single, supplies)
    lines = [f".. datasheet_figures.rst    written by scripts/datasheet_figures.py from {run}, do not edit", ""]
    lines += [f"The delay of the return channel for returns of 20 uA to 2 mA is given in ps in the table "
              f"below, from the crosstalk bench in the {run}. Each delay runs from the 50 % point of the "
              f"return's leading edge to the output's fall through half its own peak excursion.", ""]
    lines += walk + [""]
    lines += [f"The differences between the two channels over the {count} fixed-seed mismatch samples "
              f"at tt of the channels bench in the {run} are listed below.", ""]
    lines += matching + [""]
    lines += [f"The output level at 1 uA of ambient is given below at every corner and over the "
              f"mismatch run, from the dcop bench in the {run}.", ""]
    lines += baseline + [""]
    lines += [f"The forward bias of the chain's sources into their well and the substrate current "
              f"are given below at every corner, from the ac, well_loop and startup benches in the {run}. "
              f"A negative forward bias is a reverse bias.", ""]
    lines += well + [""]
    return "\n".join(wrap_paragraphs(lines)) + "\n"


def wrap_paragraphs(lines):
    out = []
    for line in lines:
        if line and not line.startswith(("=", "..")) and len(line) > 88 and "  " not in line:
            out += textwrap.wrap(line, 88, break_on_hyphens=False)
        else:
            out.append(line)
    return out


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("single", help="run folder of signoff run on signoff/kokpeak.toml")
    parser.add_argument("pair", help="run folder of signoff run on signoff/kokpeak_rx2.toml")
    parser.add_argument("--run", required=True, help="name of the run, printed in the text")
    parser.add_argument("--limits", default="signoff/kokpeak.limits.toml", help="corners and their vdd")
    parser.add_argument("--out", default="doc/datasheet_figures.rst")
    options = parser.parse_args(arguments)
    try:
        text = document(options.single, options.pair, options.run, corner_supplies(options.limits))
    except (InputError, statistics.StatisticsError) as error:
        print(f"datasheet_figures: {error}", file=sys.stderr)
        return 1
    write(options.out, text)
    print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
