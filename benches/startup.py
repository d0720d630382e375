#!/usr/bin/env python3
# ============================================================================
#  startup.py    Largest node excursion beyond the supplies at start-up
# ============================================================================
import argparse
import os
import re
import sys

import numpy as np

# ----------------------------------------------------------------------------
#  Settings
# ----------------------------------------------------------------------------
RAW_FILES = ("startup_1ua.raw", "startup_100ua.raw")
DECK_FILE = "run.sp"
RECEIVER  = "xdut"
SUPPLY    = "vdd"
GROUND    = "vss"


class InputError(Exception):
    pass


# ----------------------------------------------------------------------------
#  ngspice binary raw file
# ----------------------------------------------------------------------------
def read_raw(path):
    """Names and values of a real binary raw file, values as one row a point."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise InputError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    for number, line in enumerate(header):
        key, colon, value = line.partition(":")
        if colon and key in ("Flags", "No. Variables", "No. Points"):
            fields[key] = value.strip()
        if key == "Variables":
            for entry in header[number + 1:]:
                words = entry.split()
                if len(words) < 3:
                    raise InputError(f"{path}: garbled variable line '{entry.strip()}'")
                names.append(words[1])
            break
    if fields.get("Flags", "").split()[:1] != ["real"]:
        raise InputError(f"{path}: only real data is read, found flags '{fields.get('Flags')}'")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise InputError(f"{path}: no variable or point count") from None
    if count != len(names) or count < 2 or points < 2:
        raise InputError(f"{path}: {len(names)} variables listed against {count}, {points} points")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise InputError(f"{path}: {len(body)} bytes of data, expected {8 * count * points}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise InputError(f"{path}: a value is not finite")
    return names, values


# ----------------------------------------------------------------------------
#  Nodes of the receiver
# ----------------------------------------------------------------------------
def receiver_nets(deck):
    """The nets on the receiver's instance line of the deck."""
    try:
        with open(deck) as handle:
            text = handle.read().replace("\n+", " ")
    except OSError as error:
        raise InputError(f"cannot read {deck}: {error.strerror}") from None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == RECEIVER:
            return {word.lower() for word in words[1:-1]}
    raise InputError(f"{deck}: no instance {RECEIVER}")


def excursion(names, values, nets):
    """Largest excursion of a receiver node above the supply or below ground:
    (volts, node, time, 'above' or 'below')."""
    index = {}
    for column, name in enumerate(names):
        match = re.fullmatch(r"v\((.+)\)", name.lower())
        if match:
            index[match[1]] = column
    for net in (SUPPLY, GROUND):
        if net not in index:
            raise InputError(f"no voltage of {net} in the raw file")
    if names[0].lower() != "time":
        raise InputError("the first variable is not time")
    nodes = [node for node in index if node.startswith(RECEIVER + ".") or node in nets]
    if len(nodes) < 3:
        raise InputError(f"only {len(nodes)} nodes of {RECEIVER} in the raw file")
    supply = values[:, index[SUPPLY]]
    ground = values[:, index[GROUND]]
    worst = (-np.inf, None, None, None)
    for node in nodes:
        volts = values[:, index[node]]
        for side, over in (("above", volts - supply), ("below", ground - volts)):
            point = int(np.argmax(over))
            if over[point] > worst[0]:
                worst = (float(over[point]), node, float(values[point, 0]), side)
    return worst


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Largest excursion of any receiver node beyond its supplies.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder holding the raw files and the deck (default: $SIGNOFF_DIR)")
    args = parser.parse_args(arguments)
    if not args.folder:
        print("error: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        nets = receiver_nets(os.path.join(args.folder, DECK_FILE))
        results = []
        for name in RAW_FILES:
            names, values = read_raw(os.path.join(args.folder, name))
            results.append(excursion(names, values, nets) + (name,))
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    volts, node, time, side, name = max(results, key=lambda result: result[0])
    print(f"largest excursion in {name}: {node}, {volts * 1e3:.1f} mV {side} the rail at {time * 1e6:.3f} us")
    print(f"node_excursion_v = {volts:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
