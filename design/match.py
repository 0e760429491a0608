#!/usr/bin/env python3
"""sp and noise at every corner on the extracted core, over a grid of the off-core coils.

The coils sit outside the drawn core, so the match can be re-centred on the extraction without
redrawing. Run `signoff extract signoff/lna_core.toml lna_core` first (``make match`` does).
"""
import argparse
import itertools
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from runs import ROOT, Variant, corners, run_all  # noqa: E402

EXTRACTED = os.path.join(ROOT, "build", "extracted", "lna_core.spice")

# worst case over the corners of each figure, with the sense that is worse
FIGURES = [("s21_min_db", min), ("s11_max_db", max), ("k_min", min), ("delta_max", max),
           ("nf_max_db", max)]


def coil(name, value):
    return ("ip/lna.sp", rf"{name}_inductance=[0-9.]+n", f"{name}_inductance={value:g}n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ld1", type=float, nargs="+", default=[1.35, 1.45, 1.55])
    parser.add_argument("--lg1", type=float, nargs="+", default=[1.70, 1.85])
    parser.add_argument("--ls1", type=float, nargs="+", default=[0.46])
    args = parser.parse_args()
    if not os.path.isfile(EXTRACTED):
        raise SystemExit(f"match: {EXTRACTED} is missing; run signoff extract first")

    table = corners()
    grid = list(itertools.product(args.ld1, args.lg1, args.ls1))
    variants = []
    for ld1, lg1, ls1 in grid:
        edits = [("ip/lna.sp", r"^\.include lna_core\.sp$", f".include {EXTRACTED}"),
                 coil("ld1", ld1), coil("lg1", lg1), coil("ls1", ls1)]
        variants.append(Variant(f"match/ld1_{ld1:g}_lg1_{lg1:g}_ls1_{ls1:g}", edits))
    jobs = [(variant, bench, corner, "") for variant in variants for bench in ("sp", "noise")
            for corner in table.values()]
    flat = run_all(jobs)

    print("ld1 lg1 ls1 " + " ".join(name for name, _ in FIGURES) + " s11_typical_db")
    for index, (ld1, lg1, ls1) in enumerate(grid):
        results = {name: {} for name in table}
        for (variant, bench, corner, _), values in zip(jobs, flat):
            if variant is variants[index]:
                if "error" in values:
                    raise SystemExit(f"match: {bench} failed at {corner['name']} for {variant.folder}")
                results[corner["name"]].update(values)
        worst = [pick(values[name] for values in results.values()) for name, pick in FIGURES]
        print(f"{ld1:g} {lg1:g} {ls1:g} " + " ".join(f"{value:.3f}" for value in worst)
              + f" {results['typical']['s11_max_db']:.3f}", flush=True)


if __name__ == "__main__":
    main()
