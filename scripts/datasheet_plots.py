#!/usr/bin/env python3
# ============================================================================
#  datasheet_plots.py    Datasheet curves from the signoff bench runs
# ============================================================================
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Each plot's bench, curve file, columns, corners and the span it shows
PLOTS = {
    "zt_corners": {"bench": "ac", "file": "ac_curve.txt", "columns": ("frequency", "zt_db"),
                   "corners": ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"), "span": (1e6, 20e9)},
    "pulse":      {"bench": "pulse", "file": "pulse_curve.txt", "columns": ("time", "v(out)"),
                   "corners": ("tt", "ss_cold", "ff_cold"), "span": (0.0, 28e-9)},
    "noise":      {"bench": "noise", "file": "noise_curve.txt", "columns": ("frequency", "in_density_pa"),
                   "corners": ("tt", "ff_hot"), "span": (1e6, 2e9)},
    "overload":   {"bench": "overload", "file": "overload_curve.txt", "columns": ("time", "v(out)"),
                   "corners": ("tt", "ff_cold"), "span": (0.0, 100e-9)},
}

COLORS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:purple",
          "ff_cold": "tab:green", "ff_hot": "tab:red"}

# Overload recovery window of the overload bench: the 1 ns pulse ends at
# 6.1 ns, and the output must stay within 5 mV of its baseline from 9.1 ns.
RECOVERY_START = 9.1e-9
RECOVERY_BAND  = 5e-3

LARGEST_PNG = 120 * 1024


class InputError(Exception):
    pass


# ----------------------------------------------------------------------------
#  Inputs
# ----------------------------------------------------------------------------
def read_curve(path, columns, span):
    """Returns the scale and value columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such curve file")
    with open(path) as f:
        lines = f.read().splitlines()
    header = lines[0].split() if lines else []
    if tuple(header) != columns:
        raise InputError(f"{path}: header '{' '.join(header)}', expected '{' '.join(columns)}'")

    scale, values = [], []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        try:
            if len(fields) != 2:
                raise ValueError
            x, y = float(fields[0]), float(fields[1])
        except ValueError:
            raise InputError(f"{path}, line {number}: garbled line '{line.strip()}'") from None
        if not (math.isfinite(x) and math.isfinite(y)):
            raise InputError(f"{path}, line {number}: value is not finite")
        if scale and x < scale[-1]:
            raise InputError(f"{path}, line {number}: {columns[0]} goes backwards")
        scale.append(x)
        values.append(y)

    if len(scale) < 2:
        raise InputError(f"{path}: fewer than two points")
    low, high = span
    if scale[0] > low * (1 + 1e-6) or scale[-1] < high * (1 - 1e-6):
        raise InputError(f"{path}: {columns[0]} covers {scale[0]:g} to {scale[-1]:g}, "
                         f"the plot needs {low:g} to {high:g}")
    return scale, values


def printed(path, name):
    """Returns the figure that a run printed once as 'name = value' in its log."""
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such run log")
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(\S+)")
    found = []
    with open(path) as f:
        for line in f:
            match = pattern.match(line.strip())
            if match:
                found.append(match.group(1))
    if len(found) != 1:
        raise InputError(f"{path}: {name} printed {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError:
        raise InputError(f"{path}: {name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{path}: {name} is not finite")
    return value


def run_folder(root, bench, corner):
    return os.path.join(root, "spec", bench, corner)


def commit_text():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                                capture_output=True, text=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, check=True,
                                capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise InputError(f"git cannot name the commit: {error}") from None
    return f"commit {commit}" + (" with local changes" if status else "")


def load(folders):
    """Reads every curve and figure before anything is drawn."""
    data = {}
    for plot, setup in PLOTS.items():
        root = folders[setup["bench"]]
        curves = {}
        for corner in setup["corners"]:
            folder = run_folder(root, setup["bench"], corner)
            curves[corner] = read_curve(os.path.join(folder, setup["file"]), setup["columns"], setup["span"])
        data[plot] = curves

    data["noise_average"] = {corner: printed(os.path.join(run_folder(folders["noise"], "noise", corner), "run.log"),
                                             "in_avg_pa")
                             for corner in PLOTS["noise"]["corners"]}
    data["overload_baseline"] = {corner: printed(os.path.join(run_folder(folders["overload"], "overload", corner),
                                                              "run.log"), "baseline")
                                 for corner in PLOTS["overload"]["corners"]}
    return data


# ----------------------------------------------------------------------------
#  Plots
# ----------------------------------------------------------------------------
def figure(plt, title, caption):
    fig, axes = plt.subplots(figsize=(8, 5), dpi=100)
    fig.subplots_adjust(left=0.10, right=0.97, top=0.92, bottom=0.16)
    axes.set_title(title, fontsize=11)
    axes.grid(True, which="major", color="0.85", linewidth=0.6)
    fig.text(0.01, 0.015, caption, fontsize=7, color="0.35")
    return fig, axes


def caption(setup, made_by, config, commit):
    command = f"signoff sim {config} {setup['bench']} --corner {','.join(setup['corners'])} --samples 0"
    return f"Run: {made_by} ({command}), {commit}"


def plot_zt(plt, np, curves, text):
    fig, axes = figure(plt, "Transimpedance, 250 fF photodiode and 250 fF load", text)
    for corner, (frequency, zt) in curves.items():
        axes.semilogx(np.array(frequency), np.array(zt), color=COLORS[corner], linewidth=1.2, label=corner)
    # The output half-section's notch near 15 GHz reaches -35 dBohm, so the
    # axis stops at 20 dBohm to keep the band readable.
    axes.set_xlim(1e6, 20e9)
    axes.set_ylim(20, 75)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Transimpedance (dBohm)")
    axes.legend(loc="lower left", fontsize=9)
    return fig


def plot_pulse(plt, np, curves, text):
    fig, axes = figure(plt, "Output for a 20 uA, 1 ns return and a 6 ns settling pulse, 100 ps edges", text)
    for corner, (time, vout) in curves.items():
        axes.plot(np.array(time) * 1e9, np.array(vout) * 1e3, color=COLORS[corner], linewidth=1.2, label=corner)
    axes.set_xlim(0, 28)
    axes.set_xlabel("Time (ns)")
    axes.set_ylabel("Output voltage (mV)")
    axes.legend(loc="center", fontsize=9)
    return fig


def plot_noise(plt, np, curves, averages, text):
    fig, axes = figure(plt, "Input-referred noise current density", text)
    for corner, (frequency, density) in curves.items():
        label = f"{corner}, {averages[corner]:.2f} pA/rtHz average over 1 MHz to 2 GHz"
        axes.semilogx(np.array(frequency), np.array(density), color=COLORS[corner], linewidth=1.2, label=label)
    axes.set_xlim(1e6, 2e9)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input noise density (pA/rtHz)")
    axes.legend(loc="upper right", fontsize=9)
    return fig


def plot_overload(plt, np, curves, baselines, text):
    fig, axes = figure(plt, "Output after a 2 mA, 1 ns pulse", text)

    # The band is 10 mV tall against a swing of 0.7 V, so an inset shows it
    # at a readable scale.
    inset = axes.inset_axes([0.45, 0.12, 0.52, 0.52])
    for corner, (time, vout) in curves.items():
        time_ns = np.array(time) * 1e9
        vout_mv = np.array(vout) * 1e3
        base_mv = baselines[corner] * 1e3
        for target in (axes, inset):
            target.plot(time_ns, vout_mv, color=COLORS[corner], linewidth=1.0,
                        label=corner if target is axes else None)
            target.fill_between([RECOVERY_START * 1e9, 100], base_mv - RECOVERY_BAND * 1e3,
                                base_mv + RECOVERY_BAND * 1e3, color=COLORS[corner], alpha=0.12, linewidth=0,
                                label=f"{corner} baseline +/- 5 mV from 9.1 ns" if target is axes else None)
    axes.set_xlim(0, 100)
    axes.set_ylim(0, 1150)
    axes.set_xlabel("Time (ns)")
    axes.set_ylabel("Output voltage (mV)")
    axes.legend(loc="upper right", ncol=2, fontsize=8)

    centre = [value * 1e3 for value in baselines.values()]
    inset.set_xlim(RECOVERY_START * 1e9 - 2, 100)
    inset.set_ylim(min(centre) - 10, max(centre) + 10)
    inset.tick_params(labelsize=7)
    inset.grid(True, color="0.85", linewidth=0.5)
    inset.set_title("Near the baseline (mV against ns)", fontsize=8)
    return fig


# ----------------------------------------------------------------------------
#  Main
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from signoff bench runs.")
    for bench in ("ac", "pulse", "noise", "overload"):
        parser.add_argument(f"--{bench}", required=True, metavar="FOLDER",
                            help=f"signoff run folder that holds spec/{bench}/CORNER/")
    parser.add_argument("--out", default="doc/figures", help="folder for the PNG files")
    parser.add_argument("--made-by", default="make datasheet", help="command named in the captions")
    parser.add_argument("--config", default="signoff/kokpeak.toml", help="configuration named in the captions")
    args = parser.parse_args()

    try:
        data = load({bench: getattr(args, bench) for bench in ("ac", "pulse", "noise", "overload")})
        commit = commit_text()
    except InputError as error:
        sys.exit(f"datasheet_plots: {error}")

    # matplotlib would leave its font cache in the home folder otherwise
    config_dir = tempfile.mkdtemp(prefix="datasheet-mpl-")
    os.environ["MPLCONFIGDIR"] = config_dir
    staging = None
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        import numpy as np

        texts = {plot: caption(setup, args.made_by, args.config, commit) for plot, setup in PLOTS.items()}
        figures = {
            "zt_corners": plot_zt(plt, np, data["zt_corners"], texts["zt_corners"]),
            "pulse":      plot_pulse(plt, np, data["pulse"], texts["pulse"]),
            "noise":      plot_noise(plt, np, data["noise"], data["noise_average"], texts["noise"]),
            "overload":   plot_overload(plt, np, data["overload"], data["overload_baseline"], texts["overload"]),
        }

        # Staged, so that a failure leaves the old set of plots whole
        os.makedirs(args.out, exist_ok=True)
        staging = tempfile.mkdtemp(prefix=".datasheet-", dir=args.out)
        for name, fig in figures.items():
            path = os.path.join(staging, f"{name}.png")
            fig.savefig(path, dpi=100, metadata={"Software": None})
            plt.close(fig)
            size = os.path.getsize(path)
            if size > LARGEST_PNG:
                sys.exit(f"datasheet_plots: {name}.png is {size} bytes, over {LARGEST_PNG}")
        for name in figures:
            os.replace(os.path.join(staging, f"{name}.png"), os.path.join(args.out, f"{name}.png"))
            print(f"wrote {os.path.join(args.out, name + '.png')}")
    finally:
        shutil.rmtree(config_dir, ignore_errors=True)
        if staging:
            shutil.rmtree(staging, ignore_errors=True)


if __name__ == "__main__":
    main()
