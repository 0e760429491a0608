#!/usr/bin/env python3
"""Coordinate search of the coil, capacitor and resistor values against sp and noise at every corner.

Prints the values it chose and the figures at each corner. The search starts from ip/ as
committed and stops after --evaluations evaluations of all five corners.
"""
import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from runs import Variant, add_jobs, corners, run_all  # noqa: E402

GRID_UM = 0.005
GRID_NH = 0.01

# name, file, instance or parameter, kind, least, most
KNOBS = [
    ("lg1", "ip/lna.sp", "lg1_inductance", "inductance", 0.5, 3.0),
    ("ls1", "ip/lna.sp", "ls1_inductance", "inductance", 0.2, 1.0),
    ("ld1", "ip/lna.sp", "ld1_inductance", "inductance", 0.5, 3.0),
    ("lg2", "ip/lna.sp", "lg2_inductance", "inductance", 0.5, 3.0),
    ("ld2", "ip/lna.sp", "ld2_inductance", "inductance", 0.5, 3.0),
    ("cgs", "ip/lna_stage1.sp", "xcgs", "square", 5.0, 30.0),
    ("cin", "ip/lna_stage1.sp", "xcin", "square", 20.0, 70.0),
    ("c1", "ip/lna_stage2.sp", "xc1", "square", 5.0, 40.0),
    ("cc", "ip/lna_stage2.sp", "xcc", "square", 20.0, 70.0),
    ("c2", "ip/lna_stage2.sp", "xc2", "square", 8.0, 40.0),
    ("damp1", "ip/lna_stage2.sp", "xdamp1", "length", 1.0, 30.0),
    ("rg2", "ip/lna_stage2.sp", "xrg2", "length", 0.5, 3.0),
    ("damp2", "ip/lna_stage2.sp", "xdamp2", "length", 5.0, 75.0),
]

# figure, corner or None for every corner, target, scale, sense
TARGETS = [
    ("k_min", None, 1.25, 0.05, 1),
    ("s21_min_db", None, 13.5, 0.5, 1),
    ("s11_max_db", None, -9.5, 0.5, -1),
    ("nf_max_db", None, 3.3, 0.05, -1),
]


def read(knob):
    name, path, item, kind, _, _ = knob
    with open(os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), path)) as handle:
        text = handle.read()
    if kind == "inductance":
        match = re.search(rf"{item}=([0-9.]+)n", text)
    elif kind == "square":
        match = re.search(rf"^{item} .* w=([0-9.]+)u l=\1u", text, re.M)
    else:
        match = re.search(rf"^{item} .* l=([0-9.]+)u", text, re.M)
    if not match:
        raise SystemExit(f"{name}: no value found in {path}")
    return float(match.group(1))


def snap(knob, value):
    least, most = knob[4], knob[5]
    value = min(max(value, least), most)
    grid = GRID_NH if knob[3] == "inductance" else GRID_UM
    return round(round(value / grid) * grid, 4)


def edit(knob, value):
    name, path, item, kind, _, _ = knob
    if kind == "inductance":
        return (path, rf"{item}=[0-9.]+n", f"{item}={value:g}n")
    if kind == "square":
        return (path, rf"^({item} .* )w=[0-9.]+u l=[0-9.]+u", rf"\g<1>w={value:g}u l={value:g}u")
    return (path, rf"^({item} .* l=)[0-9.]+u", rf"\g<1>{value:g}u")


def score(results):
    worst = None
    for figure, corner, target, scale, sense in TARGETS:
        for name, values in results.items():
            if corner and name != corner:
                continue
            if figure not in values or "error" in values:
                return -1e9
            margin = sense * (values[figure] - target) / scale
            worst = margin if worst is None else min(worst, margin)
    return worst + 0.01 * results["typical"]["s21_min_db"]


def evaluate(states, table, label, workers):
    variants = [Variant(f"recentre/{label}_{index}", [edit(knob, state[knob[0]]) for knob in KNOBS])
                for index, state in enumerate(states)]
    jobs = [(variant, bench, corner, "") for variant in variants for bench in ("sp", "noise")
            for corner in table.values()]
    flat = run_all(jobs, workers)
    outcomes = []
    for index in range(len(states)):
        results = {name: {} for name in table}
        for (variant, bench, corner, _), values in zip(jobs, flat):
            if variant is variants[index]:
                results[corner["name"]].update(values)
        outcomes.append((score(results), results))
    return outcomes


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--evaluations", type=int, default=120)
    parser.add_argument("--step", type=float, default=0.15)
    parser.add_argument("--knobs", help="comma-separated subset of knob names")
    parser.add_argument("--write", action="store_true", help="write the chosen values into ip/")
    add_jobs(parser)
    args = parser.parse_args()
    table = corners()
    knobs = [knob for knob in KNOBS if not args.knobs or knob[0] in args.knobs.split(",")]
    state = {knob[0]: read(knob) for knob in KNOBS}
    best, results = evaluate([state], table, "start", args.jobs)[0]
    print(f"start score {best:.3f}", flush=True)
    used = 1
    step = args.step
    rounds = 0
    while used < args.evaluations and step > 0.01:
        improved = False
        for knob in knobs:
            if used >= args.evaluations:
                break
            trials = []
            for factor in (1 + step, 1 / (1 + step)):
                trial = dict(state)
                trial[knob[0]] = snap(knob, state[knob[0]] * factor)
                if trial[knob[0]] != state[knob[0]]:
                    trials.append(trial)
            if not trials:
                continue
            outcomes = evaluate(trials, table, f"{rounds}_{knob[0]}", args.jobs)
            used += len(trials)
            for trial, (value, trial_results) in zip(trials, outcomes):
                if value > best + 1e-3:
                    best, state, results, improved = value, trial, trial_results, True
            print(f"{used:4d} {knob[0]:6s} {state[knob[0]]:g} score {best:.3f}", flush=True)
        rounds += 1
        if not improved:
            step /= 2

    if args.write:
        root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
        for knob in KNOBS:
            path, old, new = edit(knob, state[knob[0]])
            with open(os.path.join(root, path)) as handle:
                text = handle.read()
            with open(os.path.join(root, path), "w") as handle:
                handle.write(re.sub(old, new, text, flags=re.M))

    print("\nchosen values")
    for knob in KNOBS:
        unit = "nH" if knob[3] == "inductance" else "um"
        print(f"{knob[0]:6s} {state[knob[0]]:g} {unit}")
    print("\ncorner      s21_min_db s11_max_db k_min  delta_max nf_max_db")
    for name, values in results.items():
        print(f"{name:11s} {values['s21_min_db']:10.2f} {values['s11_max_db']:10.2f} "
              f"{values['k_min']:6.3f} {values['delta_max']:9.3f} {values['nf_max_db']:9.3f}")


if __name__ == "__main__":
    main()
