"""Strict readers for the files that the benches write into their run folder."""
import math
import os

import numpy as np


class MeasureError(Exception):
    pass


def run_file(path, name):
    """Resolve a file name against $SIGNOFF_DIR when no path is given."""
    if path:
        return path
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError(f"no file given and SIGNOFF_DIR is not set (looked for {name})")
    return os.path.join(folder, name)


def numbers(line, count, where):
    fields = line.split()
    if len(fields) != count:
        raise MeasureError(f"{where}: {len(fields)} fields, expected {count}")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise MeasureError(f"{where}: not a number in '{line.strip()}'") from None
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{where}: value is not finite in '{line.strip()}'")
    return values


def check_grid(freq, start, stop, points, where):
    """The sweep must be exactly the linear grid the bench asked for."""
    if len(freq) != points:
        raise MeasureError(f"{where}: {len(freq)} points, expected {points}")
    expected = np.linspace(start, stop, points)
    step = (stop - start) / (points - 1) if points > 1 else stop
    if np.max(np.abs(freq - expected)) > 1e-3 * step:
        raise MeasureError(
            f"{where}: grid {freq[0]:.6g} to {freq[-1]:.6g} Hz is not {points} points "
            f"from {start:.6g} to {stop:.6g} Hz"
        )


def read_table(path, columns, start, stop, points):
    """A whitespace table of numbers, first column frequency, as written by ngspice wrdata."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        text = handle.read()
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: last line is cut off")
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        rows.append(numbers(line, columns, f"{path}:{number}"))
    if not rows:
        raise MeasureError(f"{path}: no data")
    table = np.array(rows)
    check_grid(table[:, 0], start, stop, points, path)
    return table


def read_touchstone(path, start, stop, points):
    """A two-port Touchstone file in Hz, S, RI, 50 ohm, checked line by line, as a scikit-rf Network."""
    import skrf

    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        text = handle.read()
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: last line is cut off")
    option = None
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        body = line.split("!", 1)[0].strip()
        if not body:
            continue
        if body.startswith("#"):
            option = body.upper().split()
            continue
        if option is None:
            raise MeasureError(f"{path}:{number}: data before the option line")
        rows.append(numbers(body, 9, f"{path}:{number}"))
    if option != ["#", "HZ", "S", "RI", "R", "50"]:
        raise MeasureError(f"{path}: option line {option} is not '# Hz S RI R 50'")
    if not rows:
        raise MeasureError(f"{path}: no data")
    table = np.array(rows)
    check_grid(table[:, 0], start, stop, points, path)

    network = skrf.Network(path)
    if network.nports != 2 or len(network.f) != points:
        raise MeasureError(f"{path}: scikit-rf read {network.nports} ports and {len(network.f)} points")
    return network


def band(freq, low, high, where):
    inside = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    if not inside.any():
        raise MeasureError(f"{where}: no point from {low:.6g} to {high:.6g} Hz")
    return inside
