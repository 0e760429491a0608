#!/usr/bin/env python3
"""Loop gain and phase margin of one feedback loop from a double injection at a break point.

The break puts a voltage source from y (positive) to x in series with the loop, and a current
source into y. Driving the series source gives Tv = -v(x) / v(y). Driving the current source, with
the series one at zero, gives Ti = -i(x) / i(y), where i(x) flows from x into y through the series
source, the negative of what ngspice reports for it. The loop gain is then
T = (Tv Ti - 1) / (Tv + Ti + 2) for any loading on either side of the break (R. D. Middlebrook,
"Measurement of loop gain in feedback systems", section 3).
"""
import argparse
import math
import os
import sys

import numpy as np

from reading import MeasureError, numbers


def read_complex(path, vectors, start, stop, per_decade):
    """An ngspice wrdata file of complex vectors from a decade sweep, as (freq, [columns])."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        text = handle.read()
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: last line is cut off")
    rows = [numbers(line, 3 * vectors, f"{path}:{number}")
            for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    points = round(per_decade * math.log10(stop / start)) + 1
    if len(rows) != points:
        raise MeasureError(f"{path}: {len(rows)} points, expected {points}")
    data = np.array(rows)
    freq = data[:, 0]
    expected = start * 10 ** (np.arange(points) / per_decade)
    if np.max(np.abs(freq / expected - 1)) > 1e-6:
        raise MeasureError(f"{path}: grid {freq[0]:.6g} to {freq[-1]:.6g} Hz is not {per_decade} points "
                           f"a decade from {start:.6g} to {stop:.6g} Hz")
    for vector in range(1, vectors):
        if np.any(data[:, 3 * vector] != freq):
            raise MeasureError(f"{path}: vector {vector + 1} is on another grid")
    return freq, [data[:, 3 * vector + 1] + 1j * data[:, 3 * vector + 2] for vector in range(vectors)]


def loop_gain(vx, vy, current):
    """T from the side voltages of the series injection and, from the shunt injection of 1 A, the
    series source's current as ngspice reports it (from y to x)."""
    voltage_ratio = -vx / vy
    current_ratio = current / (1 - current)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def margins(freq, gain):
    """DC gain, unity-gain frequency, phase margin and the number of unity crossings."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain is {magnitude[0]:.3g} at {freq[0]:.3g} Hz, not above 1")
    if gain[0].real <= 0:
        raise MeasureError(f"loop gain at {freq[0]:.3g} Hz is {gain[0]:.3g}, so the feedback is not negative")
    down = np.where((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    up = np.where((magnitude[:-1] <= 1) & (magnitude[1:] > 1))[0]
    if len(down) == 0:
        raise MeasureError("loop gain never falls below 1 in the sweep")
    index = down[0]
    low, high = np.log10(magnitude[index]), np.log10(magnitude[index + 1])
    fraction = low / (low - high)
    unity = 10 ** (np.log10(freq[index]) + fraction * np.log10(freq[index + 1] / freq[index]))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    at_unity = phase[index] + fraction * (phase[index + 1] - phase[index])
    return {
        "dc_gain_db": float(20 * np.log10(magnitude[0])),
        "unity_mhz": float(unity / 1e6),
        "phase_margin_deg": float(180 + at_unity),
        "crossings": len(down) + len(up),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--voltage", required=True, help="wrdata of v(x) and v(y), series source driven")
    parser.add_argument("--current", required=True, help="wrdata of the series source's current, shunt source driven")
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True)
    parser.add_argument("--per-decade", type=int, required=True)
    args = parser.parse_args(argv)
    try:
        freq, (vx, vy) = read_complex(args.voltage, 2, args.start, args.stop, args.per_decade)
        other, (current,) = read_complex(args.current, 1, args.start, args.stop, args.per_decade)
        if np.any(other != freq):
            raise MeasureError("the two runs are on different grids")
        result = margins(freq, loop_gain(vx, vy, current))
    except MeasureError as error:
        print(f"loop_gain: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
