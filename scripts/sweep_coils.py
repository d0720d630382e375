#!/usr/bin/env python3
# ============================================================================
#  sweep_coils.py    Recorded sweeps of the inter-stage coils
# ============================================================================
"""Runs the receiver's ac and pulse benches on copies of the project with the
inter-stage coils scaled, shorted or at half their Q, and records the figures."""
import argparse
import ast
import concurrent.futures
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
TOP     = "spice/kokpeak_channel.spice"
COIL    = "spice/coil.spice"
CONFIG  = "signoff/kokpeak.toml"
LIMITS  = "signoff/kokpeak.limits.toml"
SWEEP   = "build/sweep"
NEEDED  = ["build/netlist/tia_chain.spice", "build/extracted/tia_chain_merged.spice",
           "build/layout/tia_chain.gds"]

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
FACTORS = [0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6]
COILS   = ["xl1", "xl2", "xl3", "xl4"]
FIGURES = {"ac": ["bw_ghz", "zt_100mhz_dbohm", "peaking_db"], "pulse": ["overshoot_pct"]}
CURVES  = {"ac": "ac_curve.txt", "pulse": "pulse_curve.txt"}
DIGITS  = {"bw_ghz": 3, "zt_100mhz_dbohm": 2, "peaking_db": 2, "overshoot_pct": 2}
Q_FREQUENCY = 2e9

PAPER        = 'Wu et al., "CMOS Wideband Amplifiers Using Multiple Inductive-Series Peaking Technique", Section II'
PAPER_ZT_DB  = -2.0
PAPER_BW_PCT = -3.0

# The benches run one at a time in each of two copies, so at most two
# simulations share the machine.
PARALLEL_CASES = 2

SCALE      = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER     = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", re.I)
COIL_LINE  = re.compile(r"^(xl[1-4])\s+(\S+)\s+(\S+)\s+coil\s+l=(\S+)\s*$", re.I)
RESISTOR   = re.compile(r"^(r\S*\s+\S+\s+\S+\s+)(\{[^}]*\}|\S+)(\s*)$", re.I)

OPERATIONS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b,
              ast.Mult: lambda a, b: a * b, ast.Div: lambda a, b: a / b}


class SweepError(Exception):
    pass


# ----------------------------------------------------------------------------
#  Coil lines of the top level
# ----------------------------------------------------------------------------
def spice_number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise SweepError(f"unreadable value '{text}'")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def henry_text(value):
    return f"{value * 1e9:.6g}n"


def find_coils(text):
    """The four inter-stage coils as {name: (near node, far node, henry)}."""
    coils = {}
    for line in text.splitlines():
        match = COIL_LINE.match(line)
        if not match:
            continue
        name = match[1].lower()
        if name in coils:
            raise SweepError(f"{name} is given twice in {TOP}")
        coils[name] = (match[2], match[3], spice_number(match[4]))
    missing = [name for name in COILS if name not in coils]
    if missing:
        raise SweepError(f"no coil line for {', '.join(missing)} in {TOP}")
    return coils


def scale_coils(text, factor):
    coils = find_coils(text)
    lines = []
    for line in text.splitlines(keepends=True):
        match = COIL_LINE.match(line)
        if match:
            value = henry_text(coils[match[1].lower()][2] * factor)
            line = line[:match.start(4)] + value + line[match.end(4):]
        lines.append(line)
    return "".join(lines)


def short_coils(text):
    """Removes the four coil lines and joins each coil's far node to its near node."""
    coils = find_coils(text)
    lines = text.splitlines(keepends=True)
    coil_rows = [number for number, line in enumerate(lines) if COIL_LINE.match(line)]
    starts = [number for number in range(coil_rows[0]) if lines[number].lower().startswith(".subckt")]
    ends = [number for number in range(coil_rows[-1], len(lines)) if lines[number].lower().startswith(".ends")]
    if not starts or not ends:
        raise SweepError(f"the coils of {TOP} lie outside a subcircuit")
    first, last = starts[-1], ends[0]

    joined = {far.lower(): near for near, far, _ in coils.values()}
    for far in joined:
        while joined[far].lower() in joined:
            joined[far] = joined[joined[far].lower()]
    ports = [node.lower() for node in lines[first].split()[2:]]
    for far in joined:
        if far in ports:
            raise SweepError(f"node {far} is a port of the subcircuit and cannot be joined")

    out = lines[:first + 1]
    used = set()
    for number in range(first + 1, last):
        line = lines[number]
        if number in coil_rows:
            continue
        if not line.lstrip().startswith("*"):
            for far, near in joined.items():
                line, count = re.subn(rf"(?<!\S){re.escape(far)}(?!\S)", near, line, flags=re.I)
                if count:
                    used.add(far)
        out.append(line)
    unused = sorted(set(joined) - used)
    if unused:
        raise SweepError(f"node {', '.join(unused)} reaches nothing but its coil")
    return "".join(out + lines[last:])


# ----------------------------------------------------------------------------
#  Series resistance of the coil model
# ----------------------------------------------------------------------------
def coil_resistor(text):
    """Line number and match of the one resistor inside .subckt coil."""
    inside, found = False, []
    for number, line in enumerate(text.splitlines()):
        lower = line.strip().lower()
        if lower.startswith(".subckt"):
            inside = lower.split()[1:2] == ["coil"]
        elif lower.startswith(".ends"):
            inside = False
        elif inside:
            match = RESISTOR.match(line)
            if match:
                found.append((number, match))
    if len(found) != 1:
        raise SweepError(f"{len(found)} resistor lines in .subckt coil of {COIL}, one expected")
    return found[0]


def evaluate(expression, inductance):
    """Value of a resistor expression in l, with + - * / and numbers only."""
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() == "l":
            return inductance
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -walk(node.operand)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATIONS:
            return OPERATIONS[type(node.op)](walk(node.left), walk(node.right))
        raise SweepError(f"unreadable resistor expression '{expression}'")
    if expression.startswith("{"):
        try:
            tree = ast.parse(expression.strip("{}"), mode="eval")
        except SyntaxError:
            raise SweepError(f"unreadable resistor expression '{expression}'") from None
        try:
            return walk(tree)
        except ZeroDivisionError:
            raise SweepError(f"resistor expression '{expression}' divides by zero") from None
    return spice_number(expression)


def series_resistance(text, inductance):
    return evaluate(coil_resistor(text)[1][2], inductance)


def coil_q(text):
    inductance = 1e-9
    return 2 * math.pi * Q_FREQUENCY * inductance / series_resistance(text, inductance)


def double_resistance(text):
    number, match = coil_resistor(text)
    value = match[2]
    doubled = "{2*(" + value[1:-1] + ")}" if value.startswith("{") else f"{2 * spice_number(value):.6g}"
    lines = text.splitlines(keepends=True)
    ending = lines[number][len(lines[number].rstrip("\r\n")):]
    lines[number] = match[1] + doubled + match[3] + ending
    return "".join(lines)


# ----------------------------------------------------------------------------
#  What signoff prints and leaves
# ----------------------------------------------------------------------------
def bench_figures(output, bench, corner):
    """Every figure that signoff printed for one bench at one corner."""
    prefix = f"{bench} {corner}: "
    lines = [line[len(prefix):].strip() for line in output.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise SweepError(f"{bench} printed {len(lines)} result lines")
    figures = {}
    for item in lines[0].split(", "):
        match = re.fullmatch(r"(\w+)=(\S+)", item)
        if not match:
            raise SweepError(f"{bench}: {lines[0][:100]}")
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            raise SweepError(f"{bench}: {match[1]} reads '{match[2]}'") from None
    return figures


def wanted_figures(figures, bench):
    """The sweep's figures of one bench, and a failure for each one missing."""
    found, failures = {}, []
    for name in FIGURES[bench]:
        value = figures.get(name)
        if value is None or not math.isfinite(value):
            failures.append(f"{bench}: {name} not printed")
        else:
            found[name] = value
    return found, failures


def extension(bandwidth, shorted):
    """Bandwidth with the coils over bandwidth with them shorted."""
    values = []
    for name, value in (("bandwidth", bandwidth), ("shorted bandwidth", shorted)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SweepError(f"{name} '{value}' is not a positive number")
        values.append(float(value))
    return values[0] / values[1]


def signoff_ran(returncode, output):
    """signoff exits 1 when a row of the specification is missed, which a sweep
    expects, so only a missing figure or curve is a failure then."""
    if returncode == 0:
        return True
    return returncode == 1 and re.search(r"^row \S+, missed", output, re.M) is not None


def run_folder(output):
    match = re.search(r"runs in (\S+)", output)
    if not match:
        raise SweepError("signoff printed no run folder")
    return Path(match[1])


def read_curve(path):
    """Two columns under a header line, as a list of (x, y)."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SweepError(f"cannot read {path}: {error.strerror}") from None
    points = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            if len(words) != 2:
                raise ValueError
            points.append((float(words[0]), float(words[1])))
        except ValueError:
            raise SweepError(f"{path}: line {number} is garbled") from None
    if len(points) < 2:
        raise SweepError(f"{path}: fewer than two points")
    return points


# ----------------------------------------------------------------------------
#  Cases
# ----------------------------------------------------------------------------
@dataclass
class Case:
    name: str
    label: str
    top: str
    coil: str
    henry: list = field(default_factory=list)
    results: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)


def sweep_cases(top, coil):
    cases = []
    for factor in FACTORS:
        scaled = scale_coils(top, factor)
        henry = [value for _, _, value in (find_coils(scaled)[name] for name in COILS)]
        cases.append(Case(f"lt_{factor:.1f}", f"{factor:.1f}", scaled, coil, henry))
    cases.append(Case("lt_shorted", "shorted", short_coils(top), coil, [0.0] * len(COILS)))
    return cases


def q_cases(top, coil):
    halved = double_resistance(coil)
    return [Case("q_designed", f"{coil_q(coil):.3g}", top, coil),
            Case("q_halved", f"{coil_q(halved):.3g}", top, halved)]


def project_copy(case):
    copy = ROOT / SWEEP / case.name
    shutil.rmtree(copy, ignore_errors=True)
    copy.mkdir(parents=True)
    kept = ["--include=/build/"] + [f"--include=/build/{folder}/***" for folder in ("netlist", "extracted", "layout")]
    command = ["rsync", "-a", "--exclude=/.git"] + kept + ["--exclude=/build/*", f"{ROOT}/", f"{copy}/"]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise SweepError(f"rsync failed: {done.stderr.strip()[:200]}")
    for path in NEEDED:
        if not (copy / path).is_file():
            raise SweepError(f"the copy lacks {path}")
    (copy / TOP).write_text(case.top)
    (copy / COIL).write_text(case.coil)
    (copy / "curves").mkdir()
    return copy


def run_corner(copy, corner):
    command = ["signoff", "sim", CONFIG, "ac", "pulse", "--corner", corner, "--samples", "0", "-j", "1"]
    done = subprocess.run(command, cwd=copy, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (copy / f"signoff_{corner}.log").write_text(output)

    figures, failures = {}, []
    if not signoff_ran(done.returncode, output):
        failures.append(f"signoff exited {done.returncode}")
    try:
        folder = copy / run_folder(output)
    except SweepError as error:
        folder = None
        failures.append(str(error))
    for bench in FIGURES:
        try:
            found, missing = wanted_figures(bench_figures(output, bench, corner), bench)
            figures.update(found)
            failures.extend(missing)
        except SweepError as error:
            failures.append(str(error))
            continue
        if folder is None:
            continue
        try:
            source = folder / bench / corner / CURVES[bench]
            read_curve(source)
            shutil.copyfile(source, copy / "curves" / f"{bench}_{corner}.txt")
        except SweepError as error:
            failures.append(str(error))
    return figures, failures


def run_case(case):
    try:
        copy = project_copy(case)
    except (SweepError, OSError) as error:
        for corner in CORNERS:
            case.failures.append((corner, f"no copy: {error}"))
        return case
    for corner in CORNERS:
        figures, failures = run_corner(copy, corner)
        case.results[corner] = figures
        case.failures.extend((corner, failure) for failure in failures)
        state = "ran" if not failures else "FAILED: " + "; ".join(failures)
        print(f"sweep_coils: {case.name} at {corner} {state}", flush=True)
    return case


def run_cases(cases):
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL_CASES) as pool:
        return list(pool.map(run_case, cases))


# ----------------------------------------------------------------------------
#  Record
# ----------------------------------------------------------------------------
def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout.strip()
        # The sweeps' own records and figures do not count as local changes,
        # because the plot is drawn after the record is written.
        status = subprocess.run(["git", "status", "--porcelain", "--", ".", ":!records", ":!doc/figures"],
                                cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise SweepError("git cannot name the commit") from None
    return head + (" with local changes" if status else "")


def table(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]


def figure_text(figures, name):
    if name not in figures:
        return "failed"
    text = f"{figures[name]:.{DIGITS[name]}f}"
    return text[1:] if text.startswith("-") and float(text) == 0 else text


def failure_lines(cases):
    lines = [f"{case.name} at {corner}: {failure}" for case in cases for corner, failure in case.failures]
    count = 2 * len(CORNERS) * len(cases)
    if not lines:
        return ["", f"Every one of the {count} simulations ran."]
    return ["", f"Failures among the {count} simulations:"] + ["  " + line for line in lines]


def extension_text(case, shorted, corner):
    bandwidth = case.results.get(corner, {}).get("bw_ghz")
    try:
        return f"{extension(bandwidth, shorted.results.get(corner, {}).get('bw_ghz')):.2f}"
    except SweepError:
        return "failed"


def sweep_record(cases, revision):
    chosen = next(case for case in cases if case.label == "1.0")
    shorted = next(case for case in cases if case.label == "shorted")
    lines = ["# sweep_lt.txt    written by make sweep-lt, do not edit",
             f"# commit {revision}",
             "",
             f"The inter-stage coils of {TOP} scaled together by the L_T factor, and shorted",
             "with the half-sections kept. ac and pulse benches on the extracted core. bw_ghz is",
             "the first fall 3 dB below the 100 MHz level, as the ac bench measures it, and",
             "extension is bw_ghz over that of the coils-shorted chain at the same corner.",
             ""]
    rows = [["L_T factor"] + [f"{name} (nH)" for name in COILS]]
    for case in cases:
        rows.append([case.label] + [f"{value * 1e9:.4g}" for value in case.henry])
    lines += table(rows)

    names = FIGURES["ac"] + FIGURES["pulse"]
    for corner in CORNERS:
        rows = [["L_T factor"] + names + ["extension"]]
        for case in cases:
            figures = case.results.get(corner, {})
            rows.append([case.label] + [figure_text(figures, name) for name in names]
                        + [extension_text(case, shorted, corner) if case is not shorted else ""])
        lines += ["", f"## {corner}", ""] + table(rows)
        lines += ["", f"The chosen coils extend the bandwidth {extension_text(chosen, shorted, corner)} times "
                  "over the coils-shorted chain."]
    return lines + failure_lines(cases)


def q_record(cases, revision):
    designed, halved = cases
    names = FIGURES["ac"] + FIGURES["pulse"]
    lines = ["# sweep_q.txt    written by make sweep-q, do not edit",
             f"# commit {revision}",
             "",
             f"Every coil's series resistance doubled in {COIL} (inter-stage coils and",
             f"half-sections), so Q at 2 GHz falls from {designed.label} to {halved.label}. ac and pulse benches on",
             "the extracted core. Reported only, never judged. The reference is",
             f"{PAPER}."]
    for corner in CORNERS:
        rows = [["coil Q"] + names]
        for case in cases:
            rows.append([case.label] + [figure_text(case.results.get(corner, {}), name) for name in names])
        before, after = designed.results.get(corner, {}), halved.results.get(corner, {})
        zt_change = bw_change = "failed"
        if "zt_100mhz_dbohm" in before and "zt_100mhz_dbohm" in after:
            zt_change = f"{after['zt_100mhz_dbohm'] - before['zt_100mhz_dbohm']:+.2f} dB"
        if "bw_ghz" in before and "bw_ghz" in after:
            bw_change = f"{100 * (after['bw_ghz'] / before['bw_ghz'] - 1):+.1f} %"
        rows.append(["change", bw_change, zt_change, "", ""])
        rows.append(["reference", f"{PAPER_BW_PCT:+.0f} %", f"{PAPER_ZT_DB:+.0f} dB", "", ""])
        lines += ["", f"## {corner}", ""] + table(rows)
    return lines + failure_lines(cases)


# ----------------------------------------------------------------------------
#  Figure
# ----------------------------------------------------------------------------
def corner_titles():
    import tomllib
    with open(ROOT / LIMITS, "rb") as f:
        corners = {corner["name"]: corner for corner in tomllib.load(f).get("corner", [])}
    titles = {}
    for name in CORNERS:
        if name not in corners:
            raise SweepError(f"corner {name} is not in {LIMITS}")
        corner = corners[name]
        titles[name] = f"{name} ({corner['vdd']:.2f} V, {corner['temp']} C)"
    return titles


def normalised(points):
    """Transimpedance in dB relative to its 100 MHz value, from 100 MHz up."""
    below = [point for point in points if point[0] <= 100e6]
    above = [point for point in points if point[0] >= 100e6]
    if not below or not above:
        raise SweepError("the curve does not reach 100 MHz")
    (f1, z1), (f2, z2) = below[-1], above[0]
    reference = z1 if f2 == f1 else z1 + (z2 - z1) * math.log(100e6 / f1) / math.log(f2 / f1)
    return [f for f, _ in above], [z - reference for _, z in above]


def plot(png, revision):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    titles = corner_titles()
    labels = [f"{factor:.1f}" for factor in FACTORS] + ["shorted"]
    names = [f"lt_{label}" for label in labels]
    colours = plt.get_cmap("viridis")
    figure, axes = plt.subplots(2, 3, figsize=(12, 6.5), dpi=100, sharex=True, sharey=True)
    missing = []
    for axis, corner in zip(axes.flat, CORNERS):
        for number, (label, name) in enumerate(zip(labels, names)):
            path = ROOT / SWEEP / name / "curves" / f"ac_{corner}.txt"
            try:
                frequency, gain = normalised(read_curve(path))
            except SweepError:
                missing.append(f"{label} at {corner}")
                continue
            if label == "shorted":
                style = dict(color="0.45", linestyle="--", linewidth=1.2, label="coils shorted")
            else:
                style = dict(color=colours(number / (len(FACTORS) - 1)), linewidth=2.0 if label == "1.0" else 1.1,
                             label=f"L_T x {label}")
            axis.semilogx([f / 1e9 for f in frequency], gain, **style)
        axis.axhline(-3, color="0.6", linewidth=0.7, linestyle=":")
        axis.set_title(titles[corner], fontsize=10)
        axis.set_xlim(0.1, 20)
        axis.set_ylim(-12, 6)
        axis.set_yticks(range(-12, 7, 3))
        axis.set_xticks([0.1, 0.2, 0.5, 1, 2, 5, 10, 20])
        axis.set_xticklabels(["0.1", "0.2", "0.5", "1", "2", "5", "10", "20"])
        axis.grid(True, which="both", color="0.9", linewidth=0.5)
    # The legend takes the place of the sixth plot, so the one above it shows its own frequencies.
    columns = axes.shape[1]
    spare = axes.flat[len(CORNERS)]
    spare.set_axis_off()
    above = axes.flat[len(CORNERS) - columns]
    above.tick_params(labelbottom=True)
    for axis in list(axes[1][:len(CORNERS) - columns]) + [above]:
        axis.set_xlabel("Frequency (GHz)")
    for axis in axes[:, 0]:
        axis.set_ylabel("Zt / Zt(100 MHz) (dB)")
    handles, legend_labels = axes.flat[0].get_legend_handles_labels()
    spare.legend(handles, legend_labels, loc="center", fontsize=9, frameon=False)
    figure.text(0.5, 0.01, f"Extracted core, inter-stage coils scaled by L_T or shorted. "
                f"Run: make sweep-lt, commit {revision}.", ha="center", fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(png, dpi=100, pil_kwargs={"optimize": True})
    if missing:
        print("sweep_coils: no curve for " + ", ".join(missing), file=sys.stderr)
    return not missing


# ----------------------------------------------------------------------------
#  Main
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--q", action="store_true", help="double every coil's series resistance")
    parser.add_argument("--record", help="record to write (default records/sweep_lt.txt or sweep_q.txt)")
    parser.add_argument("--plot", metavar="PNG", help="draw the L_T sweep's curves from build/sweep and stop")
    args = parser.parse_args()

    try:
        revision = commit()
        if args.plot:
            sys.exit(0 if plot(args.plot, revision) else 1)

        for path in NEEDED:
            if not (ROOT / path).is_file():
                raise SweepError(f"{path} is missing; run make netlist extract")
        top = (ROOT / TOP).read_text()
        coil = (ROOT / COIL).read_text()
        cases = q_cases(top, coil) if args.q else sweep_cases(top, coil)
    except (SweepError, OSError) as error:
        sys.exit(f"sweep_coils: {error}")

    cases = run_cases(cases)
    lines = q_record(cases, revision) if args.q else sweep_record(cases, revision)
    record = ROOT / (args.record or ("records/sweep_q.txt" if args.q else "records/sweep_lt.txt"))
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if any(case.failures for case in cases):
        sys.exit(f"sweep_coils: simulations failed; see {record}")


if __name__ == "__main__":
    main()
