#!/usr/bin/env python3
"""Inductance, Q, series resistance and self-resonance of a coil from Y11 of its two-port, the far
end shorted.

L = Im(1/Y11) / (2 pi f) and Q = Im(1/Y11) / Re(1/Y11), equations (1) and (2) of "Design of
Integrated CMOS LNA using Suspended MEMS Inductor for Wireless Applications" (section 2).
"""
import argparse
import sys

import numpy as np

from reading import MeasureError, read_touchstone, run_file


def coil_figures(freq, y11, at_hz):
    impedance = 1 / y11
    inductance = impedance.imag / (2 * np.pi * freq)
    quality = impedance.imag / impedance.real
    crossing = np.where((impedance.imag[:-1] > 0) & (impedance.imag[1:] <= 0))[0]
    if len(crossing) == 0:
        raise MeasureError("Im(1/Y11) never crosses zero, so no self-resonance in the sweep")
    first = crossing[0]
    low, high = impedance.imag[first], impedance.imag[first + 1]
    resonance = freq[first] + (freq[first + 1] - freq[first]) * low / (low - high)
    if not freq[0] <= at_hz <= freq[-1]:
        raise MeasureError(f"{at_hz:.6g} Hz is outside the sweep")
    return {
        "l_nh": float(np.interp(at_hz, freq, inductance) * 1e9),
        "q": float(np.interp(at_hz, freq, quality)),
        "r_ohm": float(np.interp(at_hz, freq, impedance.real)),
        "srf_ghz": float(resonance / 1e9),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", help="two-port Touchstone file (default: coil.s2p in $SIGNOFF_DIR)")
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True)
    parser.add_argument("--points", type=int, required=True)
    parser.add_argument("--at", type=float, default=5e9)
    args = parser.parse_args(argv)
    try:
        network = read_touchstone(run_file(args.file, "coil.s2p"), args.start, args.stop, args.points)
        result = coil_figures(network.f, network.y[:, 0, 0], args.at)
    except MeasureError as error:
        print(f"coil: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
