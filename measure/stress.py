#!/usr/bin/env python3
"""Input level at which each peak device voltage of a stress sweep first reaches a limit."""
import argparse
import math
import os
import sys

from reading import MeasureError, numbers

QUANTITIES = ("m1_vds", "m1_vgd", "m1_vgs", "m1_vdb", "m2_vds", "m2_vgd", "m2_vgs", "m2_vdb")
SWITCH_QUANTITIES = ("switch1_vds", "switch1_vgd", "switch1_vgs", "switch2_vds", "switch2_vgd", "switch2_vgs")
HEADER = ("pin_dbm",) + QUANTITIES
SWITCH_HEADER = HEADER + SWITCH_QUANTITIES
END = "end"


def write_sweep(path, title, rows, quantities=QUANTITIES):
    """rows: (level in dBm, {quantity: peak in V}) in the order swept."""
    with open(path, "w") as handle:
        handle.write(f"# {title}\n")
        handle.write(" ".join(("pin_dbm",) + tuple(quantities)) + "\n")
        for level, peaks in rows:
            handle.write(" ".join([f"{level:g}"] + [f"{peaks[name]:.6f}" for name in quantities]) + "\n")
        handle.write(END + "\n")


def read_sweep(path):
    """Levels and peaks of one sweep table, checked line by line."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        text = handle.read()
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: last line is cut off")
    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1)
             if line.strip() and not line.startswith("#")]
    header = tuple(lines[0][1].split()) if lines else ()
    if header not in (HEADER, SWITCH_HEADER):
        raise MeasureError(f"{path}: no header '{' '.join(HEADER)}', with or without the switch columns")
    if lines[-1][1].strip() != END:
        raise MeasureError(f"{path}: ends at line {lines[-1][0]} without '{END}'")
    rows = [numbers(line, len(header), f"{path}:{number}") for number, line in lines[1:-1]]
    if not rows:
        raise MeasureError(f"{path}: no data")
    levels = [row[0] for row in rows]
    steps = [high - low for low, high in zip(levels, levels[1:])]
    if any(step <= 0 for step in steps):
        raise MeasureError(f"{path}: levels do not rise")
    if steps and max(steps) - min(steps) > 1e-6:
        raise MeasureError(f"{path}: levels are not evenly spaced")
    for row in rows:
        if any(value < 0 for value in row[1:]):
            raise MeasureError(f"{path}: a peak of an absolute value is negative at {row[0]:g} dBm")
    peaks = {name: [row[index] for row in rows] for index, name in enumerate(header[1:], start=1)}
    return levels, peaks


def crossing(levels, peaks, limit):
    """(kind, level): 'below' the first level, 'at' a level interpolated in volts, or 'above' the last."""
    if len(levels) != len(peaks) or not levels:
        raise MeasureError("levels and peaks differ in length or are empty")
    for index, peak in enumerate(peaks):
        if not math.isfinite(peak):
            raise MeasureError(f"peak at {levels[index]:g} dBm is not finite")
        if peak >= limit:
            if index == 0:
                return "below", levels[0]
            low, high = peaks[index - 1], peak
            fraction = (limit - low) / (high - low)
            return "at", levels[index - 1] + fraction * (levels[index] - levels[index - 1])
    return "above", levels[-1]


def crossings(levels, peaks, limit):
    return {name: crossing(levels, values, limit) for name, values in peaks.items()}


def first(found):
    """Quantities that reach the limit at the lowest level, or an empty list if none does."""
    reached = {name: level for name, (kind, level) in found.items() if kind != "above"}
    if not reached:
        return []
    below = [name for name, (kind, _) in found.items() if kind == "below"]
    if below:
        return below
    lowest = min(reached.values())
    return [name for name, level in reached.items() if level == lowest]


def describe(kind, level):
    if kind == "at":
        return f"{level:.2f}"
    return f"{'below' if kind == 'below' else 'above'} {level:g}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", required=True, help="sweep table written by design/stress_sweep.py, "
                        "with the step switches' columns after M2's in a low-gain sweep")
    parser.add_argument("--limit", type=float, default=1.6, help="V")
    args = parser.parse_args(argv)
    try:
        levels, peaks = read_sweep(args.file)
        found = crossings(levels, peaks, args.limit)
    except MeasureError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    for name, (kind, level) in found.items():
        if kind == "at":
            print(f"{name}_dbm = {level:.6g}")
        else:
            print(f"{name}: {describe(kind, level)} dBm")
    print(f"first: {' '.join(first(found)) or 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
