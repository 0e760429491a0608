#!/usr/bin/env python3
"""Input third-order intercept from the two-tone transients of the iip3 benches."""
import argparse
import math
import os
import sys

import numpy as np

from reading import MeasureError, numbers, run_file

Z0 = 50.0
LEVELS_FILE = "two_tone_levels.txt"
LEVEL_COLUMNS = ["level", "pin_dbm", "f1_hz", "f2_hz", "settle_s", "window_s", "windows"]
WAVE_COLUMNS = ["time", "v(source)", "v(rf_out)"]
TONES = ("f1", "f2", "lower", "upper")

# last two windows must agree this closely, in dB
SETTLED_FUNDAMENTAL_DB = 0.05
SETTLED_PRODUCT_DB = 0.2

# source tones against the level asked for, in dB
SOURCE_DB = 0.05

# fitted slopes over the levels
FUNDAMENTAL_SLOPE = (0.9, 1.1)
PRODUCT_SLOPE = (2.7, 3.3)


def dbm(amplitude, resistance):
    """Power of a sine of this peak amplitude into resistance, in dBm."""
    return 10 * math.log10(amplitude ** 2 / (2 * resistance) / 1e-3)


def available_dbm(amplitude):
    """Available power of a source of this open-circuit amplitude behind Z0."""
    return dbm(amplitude / 2, Z0)


def read_rows(path, names):
    """A table with a header of names, every line whole and every field a finite number."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        text = handle.read()
    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: no data")
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: last line is cut off")
    header = lines[0][1].split()
    if header != list(names):
        raise MeasureError(f"{path}: columns {header}, expected {list(names)}")
    rows = [numbers(line, len(names), f"{path}:{number}") for number, line in lines[1:]]
    if not rows:
        raise MeasureError(f"{path}: no data")
    return np.array(rows)


def read_levels(path):
    table = read_rows(path, LEVEL_COLUMNS)
    if len(table) < 2:
        raise MeasureError(f"{path}: {len(table)} level, at least two are needed for the slopes")
    if np.any(table[:, 0] != np.arange(len(table))):
        raise MeasureError(f"{path}: levels are not numbered 0 to {len(table) - 1}")
    if np.any(np.diff(table[:, 1]) <= 0):
        raise MeasureError(f"{path}: input levels do not rise")
    setup = table[:, 2:]
    if np.any(setup != setup[0]):
        raise MeasureError(f"{path}: tones, settling or windows differ between levels")
    f1, f2, settle, window, windows = setup[0]
    if not 0 < f1 < f2:
        raise MeasureError(f"{path}: tones {f1:.6g} and {f2:.6g} Hz are not f1 < f2")
    if settle < 0 or window <= 0 or windows < 2 or windows != round(windows):
        raise MeasureError(f"{path}: settling {settle:.6g} s, window {window:.6g} s and {windows:g} windows; "
                           "two windows at least are needed to show the run settled")
    for name, frequency in (("f1", f1), ("f2", f2), ("f2 - f1", f2 - f1)):
        periods = frequency * window
        if abs(periods - round(periods)) > 1e-6 * periods:
            raise MeasureError(f"{path}: the window of {window:.6g} s is {periods:.6g} periods of {name}, "
                               "not a whole number")
    return table[:, 1], f1, f2, settle, window, int(windows)


def read_waveform(path, stop):
    table = read_rows(path, WAVE_COLUMNS)
    if len(table) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    if abs(table[-1, 0] - stop) > 1e-15 + 1e-9 * stop:
        raise MeasureError(f"{path}: ends at {table[-1, 0]:.6g} s, not at {stop:.6g} s")
    return table


def frequencies(f1, f2):
    return {"f1": f1, "f2": f2, "lower": 2 * f1 - f2, "upper": 2 * f2 - f1}


def fit_tones(time, value, tones):
    """Peak amplitudes of the given tones by linear least squares, with a constant and the fifth-order products."""
    f1, f2 = tones["f1"], tones["f2"]
    every = list(tones.values()) + [3 * f1 - 2 * f2, 3 * f2 - 2 * f1]
    columns = [np.ones_like(time)]
    for frequency in every:
        phase = 2 * np.pi * frequency * time
        columns += [np.cos(phase), np.sin(phase)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), value, rcond=None)
    return {name: math.hypot(solution[1 + 2 * index], solution[2 + 2 * index])
            for index, name in enumerate(tones)}


def windows_of(table, settle, window, count, path):
    """Row slices of each window after settle, on the uniform grid of linearize."""
    time = table[:, 0]
    step = (time[-1] - time[0]) / (len(time) - 1)
    if np.max(np.abs(time - (time[0] + step * np.arange(len(time))))) > 1e-3 * step:
        raise MeasureError(f"{path}: time points are not on a uniform grid")
    per_window = window / step
    if abs(per_window - round(per_window)) > 1e-3:
        raise MeasureError(f"{path}: the window is {per_window:.6g} steps, not a whole number")
    first = int(round((settle - time[0]) / step))
    size = int(round(per_window))
    if first < 0 or first + count * size > len(time) - 1 + 1e-9:
        raise MeasureError(f"{path}: {count} windows from {settle:.6g} s do not fit the run")
    return [slice(first + index * size, first + (index + 1) * size) for index in range(count)]


def level_figures(table, pin_dbm, f1, f2, settle, window, count, path):
    tones = frequencies(f1, f2)
    fits = []
    for rows in windows_of(table, settle, window, count, path):
        time = table[rows, 0]
        fits.append((fit_tones(time, table[rows, 1], tones), fit_tones(time, table[rows, 2], tones)))

    # settled: the last two windows agree
    (_, before), (source, output) = fits[-2], fits[-1]
    for name in TONES:
        moved = abs(20 * math.log10(output[name] / before[name]))
        allowed = SETTLED_FUNDAMENTAL_DB if name in ("f1", "f2") else SETTLED_PRODUCT_DB
        if moved > allowed:
            raise MeasureError(f"{path}: the {name} tone moved {moved:.3g} dB between the last two windows "
                               f"(at most {allowed:g}), so the run has not settled")

    for name in ("f1", "f2"):
        measured = available_dbm(source[name])
        if abs(measured - pin_dbm) > SOURCE_DB:
            raise MeasureError(f"{path}: source tone {name} is {measured:.4g} dBm, not {pin_dbm:.4g} dBm")

    out = {name: dbm(output[name], Z0) for name in TONES}
    return {
        "pin_dbm": pin_dbm,
        "out": out,
        "gain_db": {name: 20 * math.log10(2 * output[name] / source[name]) for name in ("f1", "f2")},
        "iip3_lower_dbm": pin_dbm + (out["f1"] - out["lower"]) / 2,
        "iip3_upper_dbm": pin_dbm + (out["f2"] - out["upper"]) / 2,
    }


def slope(x, y):
    return float(np.polyfit(x, y, 1)[0])


def reduce(folder):
    levels_path = os.path.join(folder, LEVELS_FILE)
    pins, f1, f2, settle, window, count = read_levels(levels_path)
    stop = settle + count * window
    results = []
    for index, pin in enumerate(pins):
        path = os.path.join(folder, f"two_tone_{index}.txt")
        results.append(level_figures(read_waveform(path, stop), pin, f1, f2, settle, window, count, path))

    slopes = {name: slope(pins, [result["out"][name] for result in results]) for name in TONES}
    for name in TONES:
        low, high = FUNDAMENTAL_SLOPE if name in ("f1", "f2") else PRODUCT_SLOPE
        if not low <= slopes[name] <= high:
            raise MeasureError(f"{folder}: {name} rises {slopes[name]:.3f} dB per dB over the levels, outside "
                               f"{low:g} to {high:g}, so the levels are not in the third-order region")

    lowest = results[0]
    iip3 = min(lowest["iip3_lower_dbm"], lowest["iip3_upper_dbm"])
    gain = (lowest["gain_db"]["f1"] + lowest["gain_db"]["f2"]) / 2
    figures = {
        "iip3_dbm": iip3,
        "iip3_lower_dbm": lowest["iip3_lower_dbm"],
        "iip3_upper_dbm": lowest["iip3_upper_dbm"],
        "oip3_dbm": iip3 + gain,
        "gain_db": gain,
        "lower_slope": slopes["lower"],
        "upper_slope": slopes["upper"],
        "f1_slope": slopes["f1"],
        "f2_slope": slopes["f2"],
    }
    return results, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder with the levels table and waveforms (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        folder = args.folder or os.path.dirname(run_file(None, LEVELS_FILE))
        results, figures = reduce(folder)
    except MeasureError as error:
        print(f"iip3: {error}", file=sys.stderr)
        return 1
    for result in results:
        out = result["out"]
        print(f"level {result['pin_dbm']:.2f} dBm a tone: out f1 {out['f1']:.3f}, f2 {out['f2']:.3f}, "
              f"2f1-f2 {out['lower']:.3f}, 2f2-f1 {out['upper']:.3f} dBm; "
              f"iip3 {result['iip3_lower_dbm']:.3f} (2f1-f2) and {result['iip3_upper_dbm']:.3f} dBm (2f2-f1)")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
