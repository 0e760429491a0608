#!/usr/bin/env python3
"""Input level at which M1 and M2 first reach the kit's 1.6 V, on the bench feed and in the package.

bench/stress.sp runs on the extracted core at each level, from -30 dBm up in steps of 1 dB, one
transient from the operating point a level. With --low-gain the bench's low-gain run is swept
instead, from -10 dBm up, and the step switches are judged beside M1 and M2. The bench feed is the deck as it stands. The package
feeds every ground pin through 0.25 nH and rf_in through the 1 nH bond wire with lg1_bond=1n, as
bench/package_sp.sp does. A sweep stops once every voltage has reached the limit or at its top
level. Each sweep's table is kept in build/stress/. Run `signoff extract signoff/lna_core.toml
lna_core` first (``make stress`` does).
"""
import argparse
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "measure"))
from runs import ROOT, Variant, add_jobs, corners, extracted_core  # noqa: E402
from stress import QUANTITIES, SWITCH_QUANTITIES, crossings, describe, first, read_sweep, write_sweep  # noqa: E402

LIMIT = 1.6
FEEDS = {
    "bench": "every ground pin through 0.1 nH, rf_in straight from the source",
    "package": "every ground pin through 0.25 nH, rf_in through a 1 nH bond wire, lg1_bond=1n",
}


def package():
    """Edits of the stress deck for the package of bench/package_sp.sp."""
    return [("bench/supply.sp", r"^(\.subckt ground_feed pin bench inductance=)\S+$", r"\g<1>0.25n"),
            ("bench/stress.sp", r"^rsource source rf_in 50$", "rsource source pin 50\nxbond pin rf_in bond_wire inductance=1n"),
            ("bench/stress.sp", r"^(xdut .* lna)$", r"\g<1> lg1_bond=1n")]


class Mode:
    """The bench's run that a sweep reads: its level parameter, figure prefix and devices."""

    def __init__(self, low_gain):
        self.parameter = "pin_low_dbm" if low_gain else "pin_dbm"
        self.prefix = "low_" if low_gain else ""
        self.quantities = QUANTITIES + SWITCH_QUANTITIES if low_gain else QUANTITIES
        self.name = "low" if low_gain else "high"

    def level_edit(self, level):
        return ("bench/stress.sp", rf"^\.param {self.parameter} = \S+$", f".param {self.parameter} = {level:g}")


def sweep(variants, mode, feed, corner, levels, folder):
    """Levels upward until every voltage has reached the limit; the table is written either way."""
    rows = []
    stem = f"{mode.prefix.replace('_', '.')}{feed}.{corner['name']}"
    for level in levels:
        values = variants[(feed, level)].run("stress", corner)
        peaks = {name: values.get(f"{mode.prefix}{name}_v") for name in mode.quantities}
        missing = [name for name, value in peaks.items() if value is None]
        change = values.get(f"{mode.prefix}settle_change_mv")
        if "error" in values or missing or change is None:
            write_sweep(os.path.join(folder, f"{stem}.failed.txt"),
                        f"stress sweep, {mode.name} gain, {feed}, {corner['name']}, failed at {level:g} dBm", rows,
                        mode.quantities)
            raise RuntimeError(f"stress sweep: the run at {level:g} dBm failed for {feed}, {corner['name']}, "
                               f"in {variants[(feed, level)].folder}")
        rows.append((level, peaks, change))
        if all(any(row[1][name] >= LIMIT for row in rows) for name in mode.quantities):
            break
    path = os.path.join(folder, f"{stem}.txt")
    write_sweep(path, f"stress sweep, {mode.name} gain, {feed}, {corner['name']}",
                [(level, peaks) for level, peaks, _ in rows], mode.quantities)
    return path, max(change for _, _, change in rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=["typical", "slow_hot", "slow_cold", "fast_cold", "fast_hot"],
                        help="corner names of signoff/lna.limits.toml")
    parser.add_argument("--low-gain", action="store_true", help="sweep the low-gain run, switches included")
    parser.add_argument("--first", type=float, help="lowest level, dBm (default -30, or -10 with --low-gain)")
    parser.add_argument("--step", type=float, default=1, help="dB")
    parser.add_argument("--count", type=int, default=21, help="largest number of levels a sweep")
    add_jobs(parser)
    args = parser.parse_args()
    table = corners()
    unknown = [name for name in args.corners if name not in table]
    if unknown:
        parser.error(f"unknown corner {', '.join(unknown)}; known: {', '.join(table)}")
    mode = Mode(args.low_gain)
    if args.first is None:
        args.first = -10 if args.low_gain else -30
    levels = [args.first + index * args.step for index in range(args.count)]

    variants = {}
    for feed in FEEDS:
        for level in levels:
            edits = [extracted_core(), mode.level_edit(level)] + (package() if feed == "package" else [])
            variants[(feed, level)] = Variant(f"stress/{mode.prefix}{feed}_{level:g}", edits)
    folder = os.path.join(ROOT, "build", "stress")
    os.makedirs(folder, exist_ok=True)

    chains = [(feed, name) for name in args.corners for feed in FEEDS]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(sweep, variants, mode, feed, table[name], levels, folder) for feed, name in chains]
        failures, results = [], {}
        for chain, future in zip(chains, futures):
            try:
                results[chain] = future.result()
            except RuntimeError as error:
                failures.append(str(error))

    print(f"{mode.name} gain; limit {LIMIT:g} V on every peak; levels from {levels[0]:g} dBm in steps of {args.step:g} dB, "
          f"at most {levels[-1]:g} dBm; a crossing is interpolated linearly in volts between the levels "
          f"either side; extracted core")
    for feed, description in FEEDS.items():
        print(f"{feed}: {description}")
    print()
    header = " ".join(f"{name:>11s}" for name in mode.quantities)
    print(f"{'feed':8s} {'corner':10s} {header} {'settle_mv':>9s} first")
    worst = {}
    for chain in chains:
        if chain not in results:
            continue
        path, change = results[chain]
        found = crossings(*read_sweep(path), LIMIT)
        names = first(found)
        cells = " ".join(f"{describe(*found[name]):>11s}" for name in mode.quantities)
        print(f"{chain[0]:8s} {chain[1]:10s} {cells} {change:9.3f} {' '.join(names) or 'none'}")
        if names:
            kind, level = found[names[0]]
            if chain[0] not in worst or level < worst[chain[0]][0]:
                worst[chain[0]] = (level, kind, chain[1], names)
    print()
    for feed, (level, kind, name, names) in worst.items():
        print(f"lowest on the {feed} feed: {describe(kind, level)} dBm at {name} ({' '.join(names)})")
    if len(worst) == len(FEEDS):
        level, kind, name, names = min(worst.values())
        feed = next(feed for feed, value in worst.items() if value[0] == level)
        print(f"absolute maximum rf input: {describe(kind, level)} dBm ({feed} feed, {name}, {' '.join(names)})")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu time of the ngspice runs: {usage.ru_utime + usage.ru_stime:.0f} s")
    for failure in failures:
        print(failure)
    if failures:
        sys.exit(1)


if __name__ == "__main__":
    main()
