#!/usr/bin/env python3
"""Largest ground inductance of each pin for which Rollett K stays above 1, by bisection.

The other pins keep the bench feed of 0.05 ohm and 0.1 nH.
"""
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from runs import Variant, corners  # noqa: E402

PINS = {"vss_in": "xground_in", "vss": "xground", "vss_supply": "xground_supply"}


def k_min(pin, henry, corner, step):
    instance = PINS[pin]
    feed = f"rsweep {pin} sweep_bond 0.05\nlsweep sweep_bond 0 {henry:.4e}"
    variant = Variant(f"ground/{pin}_{step}", [("bench/sp.sp", rf"^{instance} {pin} 0 ground_feed$", feed)])
    values = variant.run("sp", corner)
    if "error" in values or "k_min" not in values:
        raise SystemExit(f"ground sweep: sp failed for {pin} at {henry:.3g} H")
    return values["k_min"]


def bisect(pin, corner, low, high, steps):
    k_low = k_min(pin, low, corner, "low")
    k_high = k_min(pin, high, corner, "high")
    if k_low <= 1:
        return pin, None, k_low, k_high
    if k_high > 1:
        return pin, high, k_low, k_high
    for step in range(steps):
        middle = 0.5 * (low + high)
        if k_min(pin, middle, corner, step) > 1:
            low = middle
        else:
            high = middle
    return pin, low, k_low, k_high


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="fast_cold")
    parser.add_argument("--low", type=float, default=0.0)
    parser.add_argument("--high", type=float, default=2e-9)
    parser.add_argument("--steps", type=int, default=8)
    args = parser.parse_args()
    corner = corners()[args.corner]
    with ThreadPoolExecutor(max_workers=len(PINS)) as pool:
        found = list(pool.map(lambda pin: bisect(pin, corner, args.low, args.high, args.steps), PINS))
    resolution = (args.high - args.low) / 2 ** args.steps
    print(f"ground inductance a pin tolerates with K above 1, {args.corner}, "
          f"others at 0.1 nH, to within {resolution * 1e9:.3f} nH")
    print(f"{'pin':12s} {'largest_nh':>10s} {'k_at_low':>9s} {'k_at_high':>9s}")
    for pin, largest, k_low, k_high in found:
        if largest is None:
            text = "none"
        elif largest == args.high:
            text = f">{args.high * 1e9:.2f}"
        else:
            text = f"{largest * 1e9:.3f}"
        print(f"{pin:12s} {text:>10s} {k_low:9.3f} {k_high:9.3f}")


if __name__ == "__main__":
    main()
