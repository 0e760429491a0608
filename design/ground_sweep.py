#!/usr/bin/env python3
"""sp and noise on the extracted core with every ground pin at the same feed inductance.

Every ground pin is fed through 0.05 ohm and the same inductance, 0.1 to 0.5 nH in steps of
0.05 nH, as a package's downbonds are. Two conditions each get a table: bench, rf_in straight to
the port or source, and package, rf_in reached through a 1 nH bond wire with Lg1 drawn shorter by
as much. Each row is judged against the specification's limits in signoff/lna.limits.toml. Run
`signoff extract signoff/lna_core.toml lna_core` first (``make ground`` does).
"""
import argparse
import math
import os
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from runs import ROOT, Variant, corners, extracted_core, run_all  # noqa: E402

GRID_NH = [round(0.1 + 0.05 * step, 2) for step in range(9)]
BOND_NH = 1
# specification rows judged here; K and |Delta| must lie strictly above and below their limit
ROWS = ("s21", "s11", "nf", "rollett_k", "delta")
STABILITY = ("rollett_k", "delta")


def limits():
    with open(os.path.join(ROOT, "signoff/lna.limits.toml"), "rb") as handle:
        specs = {spec["name"]: spec for spec in tomllib.load(handle)["spec"]}
    return {name: specs[name] for name in ROWS}


def figure(spec):
    return spec["figure"].split(".", 1)[1]


def missed(spec, value):
    if "min" in spec:
        return value <= spec["min"] if spec["name"] in STABILITY else value < spec["min"]
    return value >= spec["max"] if spec["name"] in STABILITY else value > spec["max"]


def words(spec):
    strict = spec["name"] in STABILITY
    if "min" in spec:
        return f"{'above' if strict else 'at least'} {spec['min']:g} {spec['unit']}".strip()
    return f"{'below' if strict else 'at most'} {spec['max']:g} {spec['unit']}".strip()


def package(nanohenry, bond):
    """Edits that feed every ground pin through the inductance, and put the bond wire before rf_in."""
    edits = [("bench/supply.sp", r"^(\.subckt ground_feed pin bench inductance=)\S+$", rf"\g<1>{nanohenry:g}n")]
    if bond:
        wire = f"\nxbond port_in rf_in bond_wire inductance={BOND_NH}n"
        edits += [("bench/sp.sp", r"^vport1 rf_in 0 (.*)$", r"vport1 port_in 0 \g<1>" + wire),
                  ("bench/noise.sp", r"^rsource source rf_in (.*)$", r"rsource source port_in \g<1>" + wire)]
        edits += [(deck, r"^(xdut .* lna)$", rf"\g<1> lg1_bond={BOND_NH}n")
                  for deck in ("bench/sp.sp", "bench/noise.sp")]
    return edits


def variant(condition, nanohenry):
    edits = [extracted_core()] + package(nanohenry, condition == "package")
    return Variant(f"ground/{condition}_{nanohenry:.2f}", edits)


def reach(rows, names):
    """Largest inductance up to which every row holds for the named rows, and the first miss."""
    last = None
    for nanohenry in GRID_NH:
        misses = [f"{name} at {corner}" for value, corner, marks in rows if value == nanohenry
                  for name in marks if name in names]
        if misses:
            return last, f"{nanohenry:.2f} nH ({', '.join(misses)})"
        last = nanohenry
    return last, None


def summary(text, rows, names):
    last, miss = reach(rows, names)
    if last is None:
        return f"{text}: at no inductance of the sweep, missed at {miss}"
    if miss is None:
        return f"{text}: to {last:.2f} nH, the end of the sweep"
    return f"{text}: to {last:.2f} nH, missed at {miss}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=["typical", "slow_hot", "fast_cold"],
                        help="corner names of signoff/lna.limits.toml")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once")
    args = parser.parse_args()
    table = corners()
    unknown = [name for name in args.corners if name not in table]
    if unknown:
        parser.error(f"unknown corner {', '.join(unknown)}; known: {', '.join(table)}")
    specs = limits()

    points = [(condition, nanohenry) for condition in ("bench", "package") for nanohenry in GRID_NH]
    copies = [variant(*point) for point in points]
    jobs = [(copy, bench, table[name], "") for copy in copies for name in args.corners
            for bench in ("sp", "noise")]
    flat = iter(run_all(jobs, args.jobs))

    results = {}
    for point, copy in zip(points, copies):
        for name in args.corners:
            values = {}
            for bench in ("sp", "noise"):
                found = next(flat)
                if "error" in found:
                    raise SystemExit(f"ground sweep: {bench} failed for {point[0]} at {point[1]:.2f} nH, "
                                     f"{name}, in {copy.folder}")
                values.update(found)
            for wanted in [figure(spec) for spec in specs.values()] + ["k_min_ghz"]:
                if not math.isfinite(values.get(wanted, math.nan)):
                    raise SystemExit(f"ground sweep: {wanted} missing for {point[0]} at {point[1]:.2f} nH, "
                                     f"{name}, in {copy.folder}")
            results[point + (name,)] = values

    descriptions = {
        "bench": "rf_in straight to the port or source",
        "package": f"rf_in through a {BOND_NH} nH bond wire of Q 30, lg1_bond={BOND_NH}n",
    }
    print("limits: " + ", ".join(f"{row} {words(spec)}" for row, spec in specs.items())
          + "; a row that misses one is marked")
    print()
    for condition, description in descriptions.items():
        print(f"{condition}: {description}; every ground pin through 0.05 ohm and the inductance; "
              f"extracted core")
        print(f"{'nh':>5s} {'corner':10s} {'s21_min_db':>10s} {'s11_max_db':>10s} {'nf_max_db':>9s} "
              f"{'k_min':>6s} {'k_min_ghz':>9s} {'delta_max':>9s} missed")
        rows = []
        for nanohenry in GRID_NH:
            for name in args.corners:
                values = results[(condition, nanohenry, name)]
                marks = [row for row, spec in specs.items() if missed(spec, values[figure(spec)])]
                rows.append((nanohenry, name, marks))
                print(f"{nanohenry:5.2f} {name:10s} {values['s21_min_db']:10.2f} {values['s11_max_db']:10.2f} "
                      f"{values['nf_max_db']:9.2f} {values['k_min']:6.3f} {values['k_min_ghz']:9.2f} "
                      f"{values['delta_max']:9.3f} {' '.join(marks) or '-'}")
        print(summary(f"every row holds at {', '.join(args.corners)}", rows, ROWS))
        print(summary("K above 1 and |Delta| below 1", rows, STABILITY))
        print()


if __name__ == "__main__":
    main()
