#!/usr/bin/env python3
# ============================================================================
#  datasheet_table.py    Electrical characteristics include from a signoff run
# ============================================================================
import argparse
import csv
import math
import os
import re
import sys
import tempfile
import textwrap
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

HEADER  = ["row", "where", "value", "unit", "netlist"]
SAMPLE  = re.compile(r"^(\S+) sample (\d+)$")
SUMMARY = re.compile(r"^(\S+), (\S+) of (\d+) samples$")
NOT_RUN = "not run"
BLANK   = "\u2013"

# Datasheet names of the rows. A row that is not listed is named by its
# about text.
PARAMETERS = {
    "transimpedance":             "Transimpedance at 100 MHz",
    "bandwidth":                  "Bandwidth, -3 dB",
    "overshoot":                  "Overshoot, 20 uA 1 ns pulse",
    "noise":                      "Input noise current, 1 MHz to 2 GHz average",
    "overload_recovery":          "Overload error from 3 ns after a 2 mA 1 ns pulse",
    "op_shift":                   "Output operating point shift, 1 uA to 100 uA",
    "op_shift_mismatch":          "Output operating point shift over the mismatch run",
    "dcr_phase_margin":           "DC-restore loop phase margin",
    "power":                      "Supply power",
    "bandwidth_stretch":          "Bandwidth, -3 dB",
    "noise_stretch":              "Input noise current, 1 MHz to 2 GHz average",
    "function_typical":           "Ranging pulses missed or misplaced, typical corner",
    "function":                   "Ranging pulses missed or misplaced",
    "stage_stability":            "Least phase margin of the five stage loops",
    "startup":                    "Settling time after a 1 us supply ramp",
    "model_agreement":            "Model bandwidth error against the transistors",
    "sink_standing":              "Least sink current at 1 uA ambient",
    "sink_standing_mismatch":     "Least sink current over the mismatch run",
    "well_phase_margin":          "Well-bias loop phase margin where it regulates",
    "substrate_current":          "Substrate current at the operating point",
    "substrate_startup":          "Substrate current during a 1 us supply ramp",
    "bandwidth_mismatch_ss_cold": "Bandwidth over the mismatch run",
    "input_peak":                 "Stage 1 input peak during a 2 mA 1 ns pulse",
    "node_excursion":             "Largest node excursion beyond the rails in the supply ramp",
}


class InputError(Exception):
    pass


# ----------------------------------------------------------------------------
#  Configuration
# ----------------------------------------------------------------------------
def read_toml(path, seen):
    """Returns (path, table) for the file and everything it includes, includes first."""
    full = path if os.path.isabs(path) else os.path.join(ROOT, path)
    key = os.path.realpath(full)
    if key in seen:
        raise InputError(f"{path}: included twice")
    seen.add(key)
    try:
        with open(full, "rb") as f:
            data = tomllib.load(f)
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: {error}") from None

    include = data.get("include", [])
    if isinstance(include, str):
        include = [include]
    parts = []
    for name in include:
        parts.extend(read_toml(name, seen))
    parts.append((path, data))
    return parts


def load_config(path):
    config = {"path": path, "corners": [], "specs": [], "benches": {}, "cells": {}, "library": []}
    for source, data in read_toml(os.path.abspath(path), set()):
        config["corners"].extend(data.get("corner", []))
        for spec in data.get("spec", []):
            config["specs"].append(dict(spec, source=source))
        for bench in data.get("bench", []):
            config["benches"][bench["name"]] = bench
        for cell in data.get("cell", []):
            config["cells"][cell["name"]] = cell
        config["library"].extend(data.get("library", {}).get("cells", []))

    names = [spec.get("name") for spec in config["specs"]]
    for spec in config["specs"]:
        if not spec.get("name") or not spec.get("figure"):
            raise InputError(f"{spec['source']}: a [[spec]] row lacks its name or figure")
        if "min" not in spec and "max" not in spec and not spec.get("stretch"):
            raise InputError(f"{spec['source']}: row {spec['name']} has neither min nor max")
        if names.count(spec["name"]) > 1:
            raise InputError(f"{path}: row {spec['name']} is given twice")
    if not config["corners"]:
        raise InputError(f"{path}: no [[corner]]")
    return config


def corner_names(config):
    return [corner["name"] for corner in config["corners"]]


def typical_corner(config):
    for corner in config["corners"]:
        if corner.get("process") == "tt":
            return corner
    return config["corners"][0]


def row_corners(spec, config):
    return list(spec.get("corners") or corner_names(config))


def sample_corners(spec, config):
    return list(spec.get("corners") or [typical_corner(config)["name"]])


# ----------------------------------------------------------------------------
#  Values
# ----------------------------------------------------------------------------
def read_values(path, config):
    """Returns {row: {"corners": {corner: value}, "samples": {(corner, n): value}, "netlist": set}}."""
    if os.path.isdir(path):
        path = os.path.join(path, "spec", "values.csv")
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such values file")
    specs = {spec["name"]: spec for spec in config["specs"]}
    corners = set(corner_names(config))
    values, unknown = {}, set()

    with open(path, newline="") as f:
        reader = csv.reader(f)
        try:
            if next(reader, None) != HEADER:
                raise InputError(f"{path}: the header is not {','.join(HEADER)}")
            for fields in reader:
                number = reader.line_num
                if not fields:
                    continue
                if len(fields) != len(HEADER):
                    raise InputError(f"{path}, line {number}: {len(fields)} fields, expected {len(HEADER)}")
                row, where, text, unit, netlist = (field.strip() for field in fields)
                try:
                    value = float(text)
                except ValueError:
                    raise InputError(f"{path}, line {number}: value '{text}' is not a number") from None
                if not math.isfinite(value):
                    raise InputError(f"{path}, line {number}: value '{text}' is not finite")
                if row not in specs:
                    unknown.add(row)
                    continue
                if unit != specs[row].get("unit", ""):
                    raise InputError(f"{path}, line {number}: unit '{unit}', the row's is "
                                     f"'{specs[row].get('unit', '')}'")

                match = SAMPLE.match(where)
                summary = SUMMARY.match(where)
                corner = (match or summary).group(1) if (match or summary) else where
                if corner not in corners:
                    raise InputError(f"{path}, line {number}: '{where}' is no corner of {config['path']}")
                entry = values.setdefault(row, {"corners": {}, "samples": {}, "summary": {}, "netlist": set()})
                if summary:
                    if summary.group(2) != specs[row].get("statistic"):
                        raise InputError(f"{path}, line {number}: '{where}' is not the row's statistic")
                    bucket, key = entry["summary"], corner
                elif match:
                    bucket, key = entry["samples"], (corner, int(match.group(2)))
                else:
                    bucket, key = entry["corners"], corner
                if key in bucket:
                    raise InputError(f"{path}, line {number}: {row} at {where} is given twice")
                bucket[key] = value
                entry["netlist"].add(netlist)
        except csv.Error as error:
            raise InputError(f"{path}, line {reader.line_num}: {error}") from None

    for row in sorted(unknown):
        print(f"datasheet_table: note: {path} holds row {row}, which {config['path']} does not", file=sys.stderr)
    return values


# ----------------------------------------------------------------------------
#  Netlist of a row's bench
# ----------------------------------------------------------------------------
def logical_lines(path):
    lines = []
    with open(path) as f:
        for line in f:
            line = line.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    return lines


def reaches(deck, cells):
    """True when the deck, through its own includes, instantiates one of the cells."""
    pending, seen = [os.path.join(ROOT, deck)], set()
    if not os.path.isfile(pending[0]):
        raise InputError(f"{deck}: no such deck")
    while pending:
        path = os.path.realpath(pending.pop())
        if path in seen or not os.path.isfile(path):
            continue
        seen.add(path)
        for line in logical_lines(path):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".include" and len(words) > 1:
                pending.append(os.path.join(os.path.dirname(path), words[1].strip("'\"")))
            elif words[0][0] in "xX":
                names = [word for word in words[1:] if "=" not in word]
                if names and names[-1].lower() in cells:
                    return True
    return False


def drawn_cells(config):
    return sorted(name for name, cell in config["cells"].items() if "extracted" in cell or "layout" in cell)


def netlist_text(spec, config, entry):
    bench = config["benches"].get(spec["figure"].split(".")[0], {})
    drawn = {name.lower() for name in drawn_cells(config)}

    # A command bench names its cells, and signoff hands it their netlists
    listed = bench.get("cell", [])
    listed = [listed] if isinstance(listed, str) else listed
    if drawn & {name.lower() for name in listed}:
        return "extracted core"
    if "deck" in bench and drawn and reaches(bench["deck"], drawn):
        return "extracted core"
    words = sorted(entry["netlist"]) if entry else []
    return ", ".join(words) if words else BLANK


# ----------------------------------------------------------------------------
#  Table cells
# ----------------------------------------------------------------------------
def number(value):
    if value == 0:
        return "0"
    digits = max(0, 2 - math.floor(math.log10(abs(value))))
    text = f"{value:.{digits}f}"
    # Rounding up may add a digit (9.996 to 10.00)
    if digits and abs(float(text)) >= 10 ** (3 - digits):
        text = f"{value:.{digits - 1}f}"
    return text


def span(values):
    low, high = number(min(values)), number(max(values))
    return low if low == high else f"{low} to {high}"


def limit_text(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        text = f"{spec['min']:g} to {spec['max']:g}"
    elif "min" in spec:
        text = f"min {spec['min']:g}"
    elif "max" in spec:
        text = f"max {spec['max']:g}"
    else:
        return "none"
    return f"{text} {unit}".strip()


def parameter(spec, config):
    if spec["name"] in PARAMETERS:
        return PARAMETERS[spec["name"]]
    about = spec.get("about")
    if not about:
        about = next((other["about"] for other in config["specs"]
                      if other.get("about") and other["figure"] == spec["figure"] and not other.get("stretch")),
                     spec["name"])
    return about[0].upper() + about[1:]


def sample_span(spec, entry, config, missing):
    corners = sample_corners(spec, config)
    if spec.get("statistic"):
        found = entry["summary"] if entry else {}
        if any(corner not in found for corner in corners):
            missing.add(spec["name"])
            return NOT_RUN
        return "; ".join(f"{number(found[corner])}, {spec['statistic']} of {spec['samples']} at {corner}"
                         for corner in corners)
    found = [value for (corner, _), value in (entry["samples"].items() if entry else []) if corner in corners]
    expected = spec["samples"] * len(corners)
    if not found:
        missing.add(spec["name"])
        return NOT_RUN
    where = ", ".join(corners)
    if len(found) < expected:
        missing.add(spec["name"])
        return f"{span(found)}, {len(found)} of {expected} at {where}"
    return f"{span(found)}, {len(found)} at {where}"


def corner_cells(spec, entry, config, missing):
    corners = row_corners(spec, config)
    found = entry["corners"] if entry else {}
    if any(corner not in found for corner in corners):
        missing.add(spec["name"])
        return [NOT_RUN] * 3
    values = [found[corner] for corner in corners]
    typical = typical_corner(config)["name"]
    return [number(min(values)), number(found[typical]) if typical in corners else BLANK, number(max(values))]


def crossing_cell(name, crossings, missing):
    if not crossings:
        return BLANK
    config, values = crossings
    spec = next((spec for spec in config["specs"] if spec["name"] == name), None)
    if spec is None:
        return BLANK
    found = values.get(name, {}).get("corners", {})
    corners = row_corners(spec, config)
    if any(corner not in found for corner in corners):
        missing.add(f"{name} at the crossings")
        return NOT_RUN
    return span([found[corner] for corner in corners])


def table_row(spec, config, values, crossings, missing):
    entry = values.get(spec["name"])
    if spec.get("samples"):
        corner_part = [BLANK] * 3
        mismatch = sample_span(spec, entry, config, missing)
    else:
        corner_part = corner_cells(spec, entry, config, missing)
        matching = [other for other in config["specs"]
                    if other.get("samples") and other["figure"] == spec["figure"]
                    and other["name"].startswith(spec["name"] + "_mismatch")]
        mismatch = "; ".join(sample_span(other, values.get(other["name"]), config, missing)
                             for other in matching) or BLANK
    return ([parameter(spec, config)] + corner_part
            + [crossing_cell(spec["name"], crossings, missing), mismatch, limit_text(spec),
               netlist_text(spec, config, entry)])


# ----------------------------------------------------------------------------
#  RST
# ----------------------------------------------------------------------------
def rst_text(text):
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    text = re.sub(r"_(?=\s|$)", r"\\_", text)
    if text[:1] in "-+#":
        text = "\\" + text
    return text


def list_table(title, rows, label):
    header = ["Parameter", "Min", "Typ", "Max", "Crossings", "Mismatch", "Limit",
              f"Netlist [#{label}]_"]
    lines = [f".. list-table:: {rst_text(title)}", "   :header-rows: 1", "   :widths: 30 7 7 7 11 16 11 11", ""]
    for row in [header] + rows:
        for column, cell in enumerate(row):
            cell = cell if column == len(header) - 1 and row is header else rst_text(cell)
            lines.append(("   * - " if column == 0 else "     - ") + cell)
    return lines


def conditions(config):
    corners = config["corners"]
    vdd = sorted(corner["vdd"] for corner in corners if "vdd" in corner)
    temp = sorted(corner["temp"] for corner in corners if "temp" in corner)
    parts = []
    if vdd:
        parts.append(f"{vdd[0]:.2f} to {vdd[-1]:.2f} V")
    if temp:
        parts.append(f"{temp[0]:g} to {temp[-1]:g} C")
    return ", ".join(parts)


def wrap(text, indent=""):
    """Fills a paragraph so that no line opens like an RST list item."""
    for width in range(88, 60, -1):
        lines = textwrap.wrap(text, width, subsequent_indent=indent, break_on_hyphens=False)
        if not any(re.match(r"\s*([-+*#]|\d+\.\s)", line) for line in lines[1:]):
            break
    return "\n".join(lines)


def names_text(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def document(run, config, tables, crossings, name="datasheet_characteristics.rst"):
    # Each included file needs a footnote label of its own in the datasheet.
    label = "netlist-" + os.path.splitext(name)[0].replace("_", "-")
    typical = typical_corner(config)
    lines = [f".. {name}    written by scripts/datasheet_table.py from {run}, do not edit",
             ""]
    intro = (f"Every figure below comes from {run}. The typical figure is at "
             f"{typical['name']} ({typical.get('vdd', 0):.2f} V, {typical.get('temp', 0):g} C), and the minimum "
             f"and maximum are taken over the corners {names_text(corner_names(config))} "
             f"({conditions(config)}).")
    if crossings:
        intro += (f" The crossings column gives the range over {names_text(corner_names(crossings[0]))}, "
                  f"where resistor and transistor corners cross.")
    intro += (" The mismatch column gives the range over the fixed-seed mismatch run and the number of samples."
              " A row whose figure is missing from the run is printed as not run.")
    lines += [wrap(intro), ""]

    sentences = {
        "specification": "The rows of the specification are held in the table below.",
        "design": "The design's own rows, beyond the specification, are held in the same run.",
        "stretch": "The stretch rows, the specification's and the design's own, are printed only and gate nothing.",
    }
    titles = {
        "specification": f"Electrical characteristics, {run}",
        "design": f"Design rows, {run}",
        "stretch": f"Stretch rows, {run}",
    }
    for group in ("specification", "design", "stretch"):
        if tables[group]:
            lines += [wrap(sentences[group]), ""] + list_table(titles[group], tables[group], label) + [""]

    drawn = drawn_cells(config)
    schematic = [cell for cell in config["library"] if cell not in drawn]
    extracted = f"Every receiver testbench simulates {names_text(drawn)} as extracted from its layout"
    kept = (f"the cells {names_text(schematic)} are simulated from "
            f"their schematics")
    if drawn and schematic:
        note = f"{extracted}, and the sign-off report names the netlist of each row as schematic because {kept}."
    elif drawn:
        note = f"{extracted}."
    else:
        note = f"{kept[0].upper()}{kept[1:]}."
    lines += [wrap(f".. [#{label}] {note}", "   "), ""]
    return "\n".join(lines)


def write(path, text):
    folder = os.path.dirname(os.path.abspath(path))
    handle, staging = tempfile.mkstemp(prefix=".datasheet-", dir=folder)
    with os.fdopen(handle, "w") as f:
        f.write(text)
    os.chmod(staging, 0o644)
    os.replace(staging, path)


# ----------------------------------------------------------------------------
#  Main
# ----------------------------------------------------------------------------
def build(args):
    config = load_config(args.config)
    values = read_values(args.values, config)
    crossings = None
    if args.crossings:
        crossing_config = load_config(args.crossings_config)
        crossings = (crossing_config, read_values(args.crossings, crossing_config))

    missing = set()
    tables = {"specification": [], "design": [], "stretch": []}
    for spec in config["specs"]:
        if spec.get("stretch"):
            group = "stretch"
        elif spec["source"].endswith(".limits.toml"):
            group = "specification"
        else:
            group = "design"
        tables[group].append(table_row(spec, config, values, crossings, missing))

    # Crossing rows with no row of the same name in the main configuration
    if crossings:
        names = {spec["name"] for spec in config["specs"]}
        for spec in crossings[0]["specs"]:
            if spec["name"] not in names:
                row = [parameter(spec, crossings[0]), BLANK, BLANK, BLANK,
                       crossing_cell(spec["name"], crossings, missing), BLANK, limit_text(spec),
                       netlist_text(spec, crossings[0], crossings[1].get(spec["name"]))]
                tables["stretch" if spec.get("stretch") else "design"].append(row)
    return document(args.run, config, tables, crossings, os.path.basename(args.out)), missing


def main():
    parser = argparse.ArgumentParser(description="Write the datasheet's characteristics table from a signoff run.")
    parser.add_argument("values", help="run folder of a whole signoff run, or its spec/values.csv")
    parser.add_argument("crossings", nargs="?", help="run folder of the crossings configuration, or its values.csv")
    parser.add_argument("--run", required=True, help="name of the run, printed in the captions")
    parser.add_argument("--config", default="signoff/kokpeak.toml")
    parser.add_argument("--crossings-config", default="signoff/crossings.toml")
    parser.add_argument("--out", default="doc/datasheet_characteristics.rst")
    args = parser.parse_args()

    try:
        text, missing = build(args)
    except InputError as error:
        sys.exit(f"datasheet_table: {error}")
    write(args.out, text)
    print(f"wrote {args.out}")
    if missing:
        sys.exit(f"datasheet_table: not run: {', '.join(sorted(missing))}")


if __name__ == "__main__":
    main()
