#!/usr/bin/env python3
"""sp and noise at every corner on the extracted core, over a grid of the off-core coils.

The coils sit outside the drawn core, so the match can be re-centred on the extraction without
redrawing. Run `signoff extract signoff/lna_core.toml lna_core` first (``make match`` does).
With --ground, one pin's feed inductance is set in the sp bench, and only sp is run. With --feeds,
every ground pin is fed through each inductance in turn, and --bond adds the package's bond wire
before rf_in with Lg1 drawn shorter by as much, so that one grid is judged on the bench and in the
package. --c2 sets the drawn length of the output capacitor, --iref the bench's reference current,
and --corners takes corners of signoff/lna.limits.toml and of the crossings in design/crossings.toml.
"""
import argparse
import itertools
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ground_sweep import package  # noqa: E402
from runs import Variant, add_jobs, coil, corners, extracted_core, run_all  # noqa: E402

COILS = ("lg1", "ls1", "ld1", "lg2", "ld2")

# resistors of the extracted core whose drawn length can be tried, by the nets at their ends
RESISTORS = {"rg2": "lg2b gate2", "damp2": r"\S+damp2 d2", "damp1": r"\S+damp1 d1",
             "rstep": r"xstep\d_block switch\d"}

# worst case over the corners of each figure, with the sense that is worse
FIGURES = [("s21_min_db", min), ("s11_max_db", max), ("k_min", min), ("delta_max", max),
           ("nf_max_db", max)]


# ground pins by the instance of ground_feed that feeds each in the sp bench
PINS = {"vss_ls1": "xground_ls1", "vss_in": "xground_in", "vss": "xground", "vss_supply": "xground_supply"}


def feed(pin, nanohenry):
    """Edit of the sp bench that feeds one ground pin through 0.05 ohm and the given inductance."""
    return ("bench/sp.sp", rf"^{PINS[pin]} {pin} 0 ground_feed$", f"{PINS[pin]} {pin} 0 ground_feed inductance={nanohenry:g}n")


def length(name, value):
    return ("ip/lna_core.spice", rf"^(X\d+ {RESISTORS[name]} vss_in rppd l=)[0-9.]+u", rf"\g<1>{value:g}u")


def output_capacitor(value):
    return ("ip/lna_core.spice", r"^(X\d+ d2 out cap_cmim l=)[0-9.]+u", rf"\g<1>{value:g}u")


def reference(microamps):
    return ("bench/iref_source.sp", r"^ibias gate vss dc 100u$", f"ibias gate vss dc {microamps:g}u")


def every_corner():
    table = corners()
    table.update(corners("design/crossings.toml"))
    return table


EDITS = dict({name: coil for name in COILS}, **{name: length for name in RESISTORS})
EDITS["c2"] = lambda name, value: output_capacitor(value)
EDITS["iref"] = lambda name, value: reference(value)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    for name in COILS:
        parser.add_argument(f"--{name}", type=float, nargs="+", help="nH, default as committed")
    for name in RESISTORS:
        parser.add_argument(f"--{name}", type=float, nargs="+", help="drawn length in um")
    parser.add_argument("--c2", type=float, nargs="+", help="drawn length of c2 in um")
    parser.add_argument("--iref", type=float, nargs="+", help="reference current in uA")
    parser.add_argument("--corners", nargs="+", default=["typical", "slow_hot", "slow_cold", "fast_cold", "fast_hot"])
    parser.add_argument("--ground", nargs=2, metavar=("PIN", "NH"))
    parser.add_argument("--feeds", type=float, nargs="+", default=[0.1], help="nH on every ground pin")
    parser.add_argument("--bond", type=int, nargs="+", choices=(0, 1), default=[0],
                        help="1 for the bond wire before rf_in")
    add_jobs(parser)
    args = parser.parse_args()

    known = every_corner()
    unknown = [name for name in args.corners if name not in known]
    if unknown:
        parser.error(f"unknown corner {', '.join(unknown)}; known: {', '.join(known)}")
    table = {name: known[name] for name in args.corners}
    swept = [name for name in EDITS if getattr(args, name)]
    grid = list(itertools.product(*(getattr(args, name) for name in swept)))
    benches = ("sp",) if args.ground else ("sp", "noise")
    conditions = [(0.1, 0)] if args.ground else list(itertools.product(args.feeds, args.bond))
    points = list(itertools.product(grid, conditions))
    variants = []
    for point, (nanohenry, bond) in points:
        edits = [extracted_core()] + [EDITS[name](name, value) for name, value in zip(swept, point)]
        if args.ground:
            edits.append(feed(args.ground[0], float(args.ground[1])))
        else:
            edits += package(nanohenry, bond)
        label = "_".join(f"{name}_{value:g}" for name, value in zip(swept, point)) or "committed"
        variants.append(Variant(f"match/{label}_{nanohenry:g}nh_bond{bond}", edits))
    jobs = [(variant, bench, corner, "") for variant in variants for bench in benches
            for corner in table.values()]
    flat = run_all(jobs, args.jobs)

    figures = [(name, pick) for name, pick in FIGURES if name != "nf_max_db" or not args.ground]
    print(" ".join(swept) + " feed_nh bond " + " ".join(name for name, _ in figures) + " s11_typical_db"
          + "  (worst of " + ", ".join(table) + ")")
    for variant, (point, (nanohenry, bond)) in zip(variants, points):
        results = {name: {} for name in table}
        for (job_variant, bench, corner, _), values in zip(jobs, flat):
            if job_variant is variant:
                if "error" in values:
                    raise SystemExit(f"match: {bench} failed at {corner['name']} for {variant.folder}")
                results[corner["name"]].update(values)
        worst = [pick(values[name] for values in results.values()) for name, pick in figures]
        print(" ".join(f"{value:g}" for value in point) + f" {nanohenry:g} {bond} "
              + " ".join(f"{value:.3f}" for value in worst)
              + f" {results.get('typical', {}).get('s11_max_db', math.nan):.3f}", flush=True)


if __name__ == "__main__":
    main()
