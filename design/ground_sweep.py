#!/usr/bin/env python3
"""sp and noise on the extracted core with every ground pin at the same feed inductance.

Every ground pin is fed through 0.05 ohm and the same inductance, 0.1 to 0.5 nH in steps of
0.05 nH, as a package's downbonds are. Three conditions each get a table: bench, rf_in straight to
the port or source; package, rf_in reached through a 1 nH bond wire with Lg1 drawn shorter by as
much; and test_package, which adds a 1 nH bond wire from rf_out to the port and feeds vdd through a
1 nH bond wire from 100 pF at the package pin, with the bench supply feed behind it. Each row is
judged against the specification's limits in signoff/lna.limits.toml.

With --isolation, the package sp bench runs instead with one ground pin at a time brought back to
0.1 nH, or with the bond wire removed, and S12 in the band is printed for each case. Run `signoff
extract signoff/lna_core.toml lna_core` first (``make ground`` and ``make isolation`` do).
"""
import argparse
import math
import os
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import runs  # noqa: E402
from runs import ROOT, Variant, add_jobs, corners, extracted_core, run_all  # noqa: E402

GRID_NH = [round(0.1 + 0.05 * step, 2) for step in range(9)]
BOND_NH = 1
# specification rows judged here; K and |Delta| must lie strictly above and below their limit
ROWS = ("s21", "s11", "nf", "rollett_k", "delta")
STABILITY = ("rollett_k", "delta")
CONDITIONS = ("bench", "package", "test_package")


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


def test_package(nanohenry):
    """The package edits, with a bond wire from rf_out to the port and vdd bonded from 100 pF at its pin."""
    edits = package(nanohenry, True)
    edits += [(deck, r"^xfeed supply vdd supply_feed$", f"xfeed supply vdd bonded_supply inductance={BOND_NH}n")
              for deck in ("bench/sp.sp", "bench/noise.sp")]
    wire = f"\nxbond_out rf_out port_out bond_wire inductance={BOND_NH}n"
    edits += [("bench/sp.sp", r"^vport2 rf_out 0 (.*)$", r"vport2 port_out 0 \g<1>" + wire),
              ("bench/noise.sp", r"^rload rf_out 0 (.*)$", r"rload port_out 0 \g<1>" + wire),
              ("bench/noise.sp", r"^noise v\(rf_out\) ", "noise v(port_out) ")]
    return edits


def variant(condition, nanohenry):
    if condition == "test_package":
        edits = test_package(nanohenry)
    else:
        edits = package(nanohenry, condition == "package")
    return Variant(f"ground/{condition}_{nanohenry:.2f}", [extracted_core()] + edits)


# one change at a time to bench/package_sp.sp
PIN_FEEDS = {"vss_ls1": "xground_ls1", "vss_in": "xground_in", "vss": "xground", "vss_supply": "xground_supply"}
ISOLATION = {"package as it stands": []}
ISOLATION.update({f"{pin} at 0.1 nH": [("bench/package_sp.sp", rf"^({feed} {pin} 0 ground_feed inductance=)0\.25n$",
                                        r"\g<1>0.1n")] for pin, feed in PIN_FEEDS.items()})
ISOLATION["every pin at 0.1 nH"] = [("bench/package_sp.sp", r"^(xground\S* \S+ 0 ground_feed inductance=)0\.25n$",
                                     r"\g<1>0.1n")]
ISOLATION["bond wire removed"] = [("bench/package_sp.sp", r"^vport1 pin 0 ", "vport1 rf_in 0 "),
                                  ("bench/package_sp.sp", r"^xbond pin rf_in bond_wire .*$", ""),
                                  ("bench/package_sp.sp", r"^(xdut .* lna) lg1_bond=1n$", r"\g<1>")]


def isolation(names, jobs):
    # runs.py reduces the sp bench alone, and the package bench writes the same Touchstone file
    runs.POST.setdefault("package_sp", runs.POST["sp"])
    table = corners()
    variants = [Variant(f"isolation/{index}", [extracted_core()] + edits)
                for index, edits in enumerate(ISOLATION.values())]
    flat = iter(run_all([(copy, "package_sp", table[name], "") for copy in variants for name in names], jobs))
    print("package sp bench (every ground pin through 0.25 nH, rf_in through a 1 nH bond wire) with one "
          "change at a time; S12, S21 and S11 in the band, K from 0.1 to 20 GHz; extracted core")
    print(f"{'case':24s} {'corner':10s} {'s12_max_db':>10s} {'s21_min_db':>10s} {'s11_max_db':>10s} {'k_min':>6s}")
    for case, copy in zip(ISOLATION, variants):
        for name in names:
            values = next(flat)
            if "error" in values or not all(key in values for key in ("s12_max_db", "s21_min_db", "s11_max_db", "k_min")):
                raise SystemExit(f"isolation: package_sp failed for '{case}', {name}, in {copy.folder}")
            print(f"{case:24s} {name:10s} {values['s12_max_db']:10.2f} {values['s21_min_db']:10.2f} "
                  f"{values['s11_max_db']:10.2f} {values['k_min']:6.3f}", flush=True)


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
    add_jobs(parser)
    parser.add_argument("--isolation", action="store_true", help="trace the pin that sets S12 in the package")
    args = parser.parse_args()
    table = corners()
    unknown = [name for name in args.corners if name not in table]
    if unknown:
        parser.error(f"unknown corner {', '.join(unknown)}; known: {', '.join(table)}")
    if args.isolation:
        isolation(args.corners, args.jobs)
        return
    specs = limits()

    points = [(condition, nanohenry) for condition in CONDITIONS for nanohenry in GRID_NH]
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
        "bench": "rf_in straight to the port or source; vdd through the bench feed; rf_out on the port",
        "package": f"rf_in through a {BOND_NH} nH bond wire of Q 30, lg1_bond={BOND_NH}n; "
                   "vdd through the bench feed; rf_out on the port",
        "test_package": f"rf_in through a {BOND_NH} nH bond wire, lg1_bond={BOND_NH}n; rf_out through a "
                        f"{BOND_NH} nH bond wire to the port; vdd through a {BOND_NH} nH bond wire from 100 pF "
                        "at the package pin, with the bench feed behind it",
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
