#!/usr/bin/env python3
"""S21, S11, S12, Rollett K and |Delta| from the Touchstone file of the sp bench."""
import argparse
import sys

import numpy as np

from reading import MeasureError, band, read_touchstone, run_file


def figures(network, band_low, band_high):
    freq = network.f
    inside = band(freq, band_low, band_high, "band")
    s = network.s
    s11_db = 20 * np.log10(np.abs(s[:, 0, 0]))
    s21_db = 20 * np.log10(np.abs(s[:, 1, 0]))
    s12_db = 20 * np.log10(np.abs(s[:, 0, 1]))
    stability = network.stability
    delta = np.abs(np.linalg.det(s))
    return {
        "s21_min_db": float(np.min(s21_db[inside])),
        "s11_max_db": float(np.max(s11_db[inside])),
        "s12_max_db": float(np.max(s12_db[inside])),
        "k_min": float(np.min(stability)),
        "k_min_ghz": float(freq[np.argmin(stability)] / 1e9),
        "delta_max": float(np.max(delta)),
    }


def s21_db_at(network, frequency):
    freq = network.f
    if not freq[0] <= frequency <= freq[-1]:
        raise MeasureError(f"{frequency:.6g} Hz lies outside the sweep")
    return float(np.interp(frequency, freq, 20 * np.log10(np.abs(network.s[:, 1, 0]))))


def renamed(name, prefix, mode):
    # the mode goes after the quantity, as in s11_low_max_db and k_low_min
    if mode:
        quantity, rest = name.split("_", 1)
        name = f"{quantity}_{mode}_{rest}"
    return prefix + name


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", help="Touchstone file (default: lna.s2p in $SIGNOFF_DIR)")
    parser.add_argument("--start", type=float, default=0.1e9)
    parser.add_argument("--stop", type=float, default=20e9)
    parser.add_argument("--points", type=int, default=1991)
    parser.add_argument("--band", type=float, nargs=2, default=(5.15e9, 5.85e9))
    parser.add_argument("--prefix", default="", help="put before every figure's name, such as package_")
    parser.add_argument("--mode", default="", help="put after each figure's quantity, such as low")
    parser.add_argument("--step-from", help="Touchstone file of the other mode on the same grid; prints step_db, "
                        "its S21 less that of --file at --step-at")
    parser.add_argument("--step-at", type=float, default=5.5e9)
    args = parser.parse_args(argv)
    try:
        path = run_file(args.file, "lna.s2p")
        network = read_touchstone(path, args.start, args.stop, args.points)
        result = {renamed(name, args.prefix, args.mode): value
                  for name, value in figures(network, *args.band).items()}
        if args.step_from:
            other = read_touchstone(args.step_from, args.start, args.stop, args.points)
            step = s21_db_at(other, args.step_at) - s21_db_at(network, args.step_at)
            result[args.prefix + "step_db"] = step
    except MeasureError as error:
        print(f"sparams: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
