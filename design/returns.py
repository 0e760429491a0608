#!/usr/bin/env python3
"""The returns of the input loop and of the d1 tank, tried on the bench and in the package.

Each case moves some returns of the committed lna to another ground pin and runs sp on the
extracted core at three corners, with every ground pin at 0.1 nH on the bench and at 0.25 nH in the
package, where rf_in also comes through the bond wire. Run `signoff extract signoff/lna_core.toml
lna_core` first (``make returns`` does).
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ground_sweep import package  # noqa: E402
from runs import Variant, add_jobs, corners, extracted_core, run_all  # noqa: E402

CORNERS = ("typical", "slow_hot", "fast_cold")
CONDITIONS = (("bench", 0.1, False), ("package", 0.25, True))


def lna(old, new):
    return ("ip/lna.sp", rf"^{old}", new)


LS1_ON_VSS_IN = lna(r"xls1 s1 vss_ls1 vss_ls1 ", "xls1 s1 vss_in vss_ls1 ")
LS1_SHIELD_ON_VSS_IN = lna(r"xls1 s1 (\S+) vss_ls1 ", r"xls1 s1 \g<1> vss_in ")
PAD_ON_VSS_IN = lna(r"xpad_in rf_in vdd vss_ls1 ", "xpad_in rf_in vdd vss_in ")
LG1_SHIELD_ON_VSS_IN = lna(r"xlg1 rf_in lg1 vss_ls1 ", "xlg1 rf_in lg1 vss_in ")
THREE_PINS = [LS1_ON_VSS_IN, LS1_SHIELD_ON_VSS_IN, PAD_ON_VSS_IN, LG1_SHIELD_ON_VSS_IN]


def tank_on(net):
    """C1, the d1 damping capacitor and the vdd1 filter capacitors of the extracted core on another net."""
    edits = [("ip/lna_core.spice", r"^(X\d+ (?:d1|vdd1|xstage2_damp1)) vss_in cap_cmim", rf"\g<1> {net} cap_cmim")]
    if net == "vss_tank":
        edits += [("ip/lna_core.spice", r"^(\.subckt lna_core .*)$", r"\g<1> vss_tank"),
                  lna(r"(xcore .*) lna_core$", r"\g<1> vss_tank lna_core"),
                  lna(r"(\.subckt lna .*) lg1_bond=0$", r"\g<1> vss_tank lg1_bond=0")]
        edits.append(("bench/sp.sp", r"^(xdut .* pd low_gain) lna$", r"\g<1> vss_tank lna\nxground_tank vss_tank 0 ground_feed"))
    return edits


CASES = {
    "three pins, every input return on vss_in": THREE_PINS,
    "Ls1 alone on vss_ls1": [LS1_SHIELD_ON_VSS_IN, PAD_ON_VSS_IN, LG1_SHIELD_ON_VSS_IN],
    "Ls1 and the input pad on vss_ls1": [LS1_SHIELD_ON_VSS_IN, LG1_SHIELD_ON_VSS_IN],
    "Ls1 and both shields on vss_ls1": [PAD_ON_VSS_IN],
    "Ls1, the input pad and both shields on vss_ls1": [],
    "three pins, d1 tank on vss": THREE_PINS + tank_on("vss"),
    "three pins, d1 tank on vss_supply": THREE_PINS + tank_on("vss_supply"),
    "three pins, d1 tank on a pin of its own": THREE_PINS + tank_on("vss_tank"),
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    add_jobs(parser)
    args = parser.parse_args()
    table = corners()
    points = [(case, condition) for case in CASES for condition in CONDITIONS]
    variants = [Variant(f"returns/{index}_{condition[0]}",
                        [extracted_core()] + CASES[case] + package(condition[1], condition[2]))
                for index, (case, condition) in enumerate(points)]
    jobs = [(variant, "sp", table[name], "") for variant in variants for name in CORNERS]
    flat = iter(run_all(jobs, args.jobs))

    print(f"{'case':48s} {'condition':9s} {'corner':10s} {'s21_min_db':>10s} {'s11_max_db':>10s} "
          f"{'k_min':>7s} {'k_min_ghz':>9s} {'delta_max':>9s}")
    for (case, condition), variant in zip(points, variants):
        for name in CORNERS:
            values = next(flat)
            if "error" in values or "k_min" not in values:
                raise SystemExit(f"returns: sp failed for '{case}', {condition[0]}, {name}, in {variant.folder}")
            print(f"{case:48s} {condition[0]:9s} {name:10s} {values['s21_min_db']:10.2f} "
                  f"{values['s11_max_db']:10.2f} {values['k_min']:7.3f} {values['k_min_ghz']:9.2f} "
                  f"{values['delta_max']:9.3f}", flush=True)


if __name__ == "__main__":
    main()
