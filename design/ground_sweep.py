#!/usr/bin/env python3
"""Rollett K against the ground inductance of each pin, on a fixed list of values.

The other pins keep the bench feed of 0.05 ohm and 0.1 nH. For each pin the range of inductance
around the bench value over which K stays above 1 is printed.
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from runs import Variant, corners, extracted_core, run_all  # noqa: E402

PINS = {"vss_in": "xground_in", "vss": "xground", "vss_supply": "xground_supply"}
BENCH_NH = 0.1


def feed(pin, nanohenry):
    """Edit of the sp bench that feeds one ground pin through 0.05 ohm and the given inductance."""
    lines = f"rsweep {pin} sweep_bond 0.05\nlsweep sweep_bond 0 {nanohenry:.4f}n"
    return ("bench/sp.sp", rf"^{PINS[pin]} {pin} 0 ground_feed$", lines)


def variant(pin, nanohenry, extracted):
    edits = [feed(pin, nanohenry)]
    if extracted:
        edits.append(extracted_core())
    return Variant(f"ground/{pin}_{nanohenry:.4f}", edits)


def span(values):
    """Lowest and highest inductance of the run of K above 1 that holds the bench value."""
    ordered = sorted(values)
    start = min(range(len(ordered)), key=lambda index: abs(ordered[index][0] - BENCH_NH))
    if ordered[start][1] <= 1:
        return None, None
    low = high = start
    while low > 0 and ordered[low - 1][1] > 1:
        low -= 1
    while high < len(ordered) - 1 and ordered[high + 1][1] > 1:
        high += 1
    return ordered[low][0], ordered[high][0], low == 0, high == len(ordered) - 1


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="fast_cold")
    parser.add_argument("--step", type=float, default=0.025, help="nH")
    parser.add_argument("--count", type=int, default=41)
    parser.add_argument("--schematic", action="store_true", help="the core as schematic, not extracted")
    args = parser.parse_args()
    corner = corners()[args.corner]
    grid = [round(index * args.step, 4) for index in range(args.count)]
    jobs = [(variant(pin, value, not args.schematic), "sp", corner, "") for pin in PINS for value in grid]
    results = run_all(jobs)
    table = {pin: [] for pin in PINS}
    for (job, values), (pin, value) in zip(zip(jobs, results), [(p, v) for p in PINS for v in grid]):
        if "error" in values or "k_min" not in values:
            raise SystemExit(f"ground sweep: sp failed for {pin} at {value} nH")
        table[pin].append((value, values["k_min"], values["k_min_ghz"]))

    print(f"Rollett K at {args.corner}, other pins at {BENCH_NH} nH, {grid[0]} to {grid[-1]} nH "
          f"in steps of {args.step} nH")
    print(f"{'pin':12s} {'lowest_nh':>9s} {'largest_nh':>10s} {'k_at_0':>7s} {'k_at_bench':>10s}")
    for pin, values in table.items():
        found = span([(value, k) for value, k, _ in values])
        k_zero = values[0][1]
        k_bench = min(values, key=lambda item: abs(item[0] - BENCH_NH))[1]
        if found[0] is None:
            print(f"{pin:12s} {'none':>9s} {'none':>10s} {k_zero:7.3f} {k_bench:10.3f}")
            continue
        low, high, at_start, at_end = found
        low_text = f"{low:.3f}" if not at_start else f"{low:.3f}"
        high_text = f">{high:.3f}" if at_end else f"{high:.3f}"
        print(f"{pin:12s} {low_text:>9s} {high_text:>10s} {k_zero:7.3f} {k_bench:10.3f}")
    print()
    print(f"{'pin':12s} " + " ".join(f"{value:6.3f}" for value, _, _ in table['vss'][::4]))
    for pin, values in table.items():
        print(f"{pin:12s} " + " ".join(f"{k:6.3f}" for _, k, _ in values[::4]))


if __name__ == "__main__":
    main()
