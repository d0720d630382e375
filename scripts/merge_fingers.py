#!/usr/bin/env python3
# ============================================================================
#  merge_fingers.py    Parallel extracted fingers joined into one device
# ============================================================================
"""Joins the transistors of an extracted netlist that are the same device in
parallel (same model, gate, bulk, channel terminals and sizes) into one line
with m and mult, and keeps every other line as it is."""
import argparse
import re
import sys

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\S+)\s+(.*)$", re.I)
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def parameters(text):
    pairs = {}
    for item in text.split():
        if "=" not in item:
            raise ValueError(f"unreadable parameter '{item}'")
        name, value = item.split("=", 1)
        pairs[name.lower()] = value
    if "m" in pairs or "mult" in pairs:
        raise ValueError("a device already carries m or mult")
    return pairs


def merge(lines):
    """Returns the netlist with parallel transistors joined, and the count before and after."""
    joined = {}
    body = []
    for number, line in enumerate(lines, 1):
        if line.startswith("+"):
            raise ValueError(f"line {number}: continuation lines are not read")
        match = MOS.match(line.strip())
        if not match:
            body.append(line.rstrip("\n"))
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        try:
            sizes = parameters(rest)
        except ValueError as error:
            raise ValueError(f"line {number}: {error}") from None
        # A finger drawn the other way round is the same device with its
        # drain and source, and their areas, exchanged.
        if drain > source:
            drain, source = source, drain
            sizes = {SWAPPED.get(key, key): value for key, value in sizes.items()}
        key = (model, drain, gate, source, bulk, tuple(sorted(sizes.items())))
        if key not in joined:
            joined[key] = [name, 0]
            body.append(key)
        joined[key][1] += 1
    out = []
    for item in body:
        if isinstance(item, tuple):
            model, drain, gate, source, bulk, sizes = item
            name, count = joined[item]
            text = " ".join(f"{k}={v}" for k, v in sizes)
            # m copies share one mismatch draw, and the kit divides that draw
            # by sqrt(mult), so mult keeps the spread of independent fingers.
            out.append(f"{name} {drain} {gate} {source} {bulk} {model} {text} m={count} mult={count}")
        else:
            out.append(item)
    before = sum(count for _, count in joined.values())
    return out, before, len(joined)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("output")
    args = parser.parse_args()
    try:
        with open(args.netlist) as f:
            lines = f.readlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise ValueError("no .subckt")
        out, before, after = merge(lines)
    except (OSError, ValueError) as error:
        sys.exit(f"merge_fingers: {args.netlist}: {error}")
    if before == 0:
        sys.exit(f"merge_fingers: {args.netlist}: no transistor found")
    with open(args.output, "w") as f:
        f.write("* written by scripts/merge_fingers.py from " + args.netlist + "\n")
        f.write("\n".join(out) + "\n")
    print(f"merge_fingers: {before} transistors joined into {after} devices")


if __name__ == "__main__":
    main()
