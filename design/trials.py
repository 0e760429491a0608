#!/usr/bin/env python3
"""sp and noise at every corner for single changes to the committed netlists.

Each trial is a list of text edits to a copy of ip/ or bench/. The figures justify the values
kept in ip/ against the alternatives that were tried.
"""
import argparse
import glob
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from runs import ROOT, Variant, add_jobs, coil, corners, run_all  # noqa: E402


def square(instance, path, side):
    return (path, rf"^({instance} .* )w=[0-9.]+u l=[0-9.]+u", rf"\g<1>w={side}u l={side}u")


def length(instance, path, value):
    return (path, rf"^({instance} .* l=)[0-9.]+u", rf"\g<1>{value}u")


GATE_SOURCE = ("ip/lna_stage1.sp", r"^(xdamp s1 .*)$", r"\1\nxcgs gate s1 cap_cmim w=10u l=10u")

TRIALS = {
    "committed": [],
    "no_c1": [("ip/lna_stage2.sp", r"^xc1 .*\n", ""), coil("ld1", 1.55)],
    "c1_16um": [square("xc1", "ip/lna_stage2.sp", 16), coil("ld1", 1.2)],
    "gate_source_150ff": [GATE_SOURCE, coil("lg1", 1.45)],
    "gate_source_150ff_short_lg1": [GATE_SOURCE, coil("lg1", 1.25)],
    "rb1_double": [length("xrb1", "ip/lna_stage1.sp", 14.425)],
    "rb2_double": [length("xrb2", "ip/lna_stage2.sp", 7.69)],
    "damp1_higher": [length("xdamp1", "ip/lna_stage2.sp", 6.5)],
    "stage1_current_low": [("ip/lna_bias.sp", r"(fingers source1 .*count=)38", r"\g<1>33")],
    "rg2_rsil": [("ip/lna_stage2.sp", r"^xrg2 lg2b gate vss_in rppd w=20u l=[0-9.]+u",
                  "xrg2 lg2b gate vss_in rsil w=2u l=2u")],
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("names", nargs="*", help="trials to run (default: all)")
    add_jobs(parser)
    args = parser.parse_args()
    table = corners()
    names = args.names or list(TRIALS)
    variants = [Variant(f"trials/{name}", TRIALS[name]) for name in names]
    for variant in variants:
        files = glob.glob(os.path.join(variant.folder, "ip", "lna_*.sp"))
        subprocess.run([sys.executable, os.path.join(ROOT, "ip", "fingers.py"), *files], check=True)
    jobs = [(variant, bench, corner, "") for variant in variants for bench in ("sp", "noise")
            for corner in table.values()]
    flat = run_all(jobs, args.jobs)
    print(f"{'trial':28s} {'corner':10s} {'s21_min':>7s} {'s11_max':>7s} {'k_min':>6s} {'at_ghz':>6s} "
          f"{'s12_max':>7s} {'nf_max':>6s}")
    for name, variant in zip(names, variants):
        for corner in table:
            values = {}
            for job, result in zip(jobs, flat):
                if job[0] is variant and job[2]["name"] == corner:
                    values.update(result)
            if "error" in values or "k_min" not in values or "nf_max_db" not in values:
                print(f"{name:28s} {corner:10s} failed")
                continue
            print(f"{name:28s} {corner:10s} {values['s21_min_db']:7.2f} {values['s11_max_db']:7.2f} "
                  f"{values['k_min']:6.3f} {values['k_min_ghz']:6.2f} {values['s12_max_db']:7.2f} "
                  f"{values['nf_max_db']:6.3f}")


if __name__ == "__main__":
    main()
