#!/usr/bin/env python3
"""Noise figure from the input-referred noise table of the noise bench."""
import argparse
import sys

import numpy as np

from reading import MeasureError, read_table, run_file

BOLTZMANN = 1.380649e-23
T0 = 290.0
RESISTOR_RATIO = (0.8, 1.25)


def noise_figure_db(inoise, source_ohm):
    """inoise is the input-referred noise voltage density, the source resistor at 290 K included."""
    return 10 * np.log10(inoise**2 / (4 * BOLTZMANN * T0 * source_ohm))


def check_resistor_noise(path):
    """rppd noise against a plain resistor of the same value, two points at 1 and 2 MHz."""
    table = read_table(path, 2, 1e6, 2e6, 2)
    low, high = RESISTOR_RATIO
    if np.any(table[:, 1] < low) or np.any(table[:, 1] > high):
        raise MeasureError(f"{path}: rppd noise is {table[:, 1].min():.3g} to {table[:, 1].max():.3g} "
                           f"times a plain resistor's, outside {low} to {high}, so .noise misses resistor noise")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", help="noise table (default: noise.txt in $SIGNOFF_DIR)")
    parser.add_argument("--start", type=float, default=5.15e9)
    parser.add_argument("--stop", type=float, default=5.85e9)
    parser.add_argument("--points", type=int, default=71)
    parser.add_argument("--source-ohm", type=float, default=50.0)
    parser.add_argument("--prefix", default="", help="put before every figure's name, such as package_")
    parser.add_argument("--mode", default="", help="put after nf in every figure's name, such as low")
    parser.add_argument("--resistor-file", help="rppd noise ratio table (default: rppd_noise.txt in $SIGNOFF_DIR "
                        "when --file is not given)")
    args = parser.parse_args(argv)
    try:
        path = run_file(args.file, "noise.txt")
        table = read_table(path, 2, args.start, args.stop, args.points)
        if np.any(table[:, 1] <= 0):
            raise MeasureError(f"{path}: noise density is not positive")
        nf = noise_figure_db(table[:, 1], args.source_ohm)
        if args.resistor_file or not args.file:
            check_resistor_noise(run_file(args.resistor_file, "rppd_noise.txt"))
    except MeasureError as error:
        print(f"noise_figure: {error}", file=sys.stderr)
        return 1
    worst = int(np.argmax(nf))
    name = args.prefix + "nf" + (f"_{args.mode}" if args.mode else "")
    print(f"{name}_max_db = {nf[worst]:.6g}")
    print(f"{name}_max_ghz = {table[worst, 0] / 1e9:.6g}")
    print(f"{name}_mid_db = {float(np.interp(5.5e9, table[:, 0], nf)):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
