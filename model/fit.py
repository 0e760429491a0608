"""Fit of the Verilog-A lna model (model/lna.va) to transistor runs at one corner.

Every search is a scan over a fixed grid, with linear least squares for the remaining elements.
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "measure"))
from reading import MeasureError, numbers  # noqa: E402

BOLTZMANN = 1.380649e-23
T0 = 290.0
Z0 = 50.0
TONE_HZ = 5.5e9

# first grids of the scans, resonances in Hz
INPUT_GRIDS = (np.linspace(0, 1e-12, 26), np.linspace(2e9, 10e9, 33), np.linspace(4.5e9, 7e9, 26),
               np.geomspace(0.5, 20, 16))
OUTPUT_GRIDS = (np.linspace(0, 5e12, 101), np.linspace(2e9, 12e9, 101))
GAIN_GRIDS = (np.linspace(1e9, 12e9, 111), np.geomspace(0.02, 20, 81))


# elements that each mode fits for itself, named as in the high-gain set
MODE_PARAMETERS = ("pad_capacitance", "input_resistance", "input_inductance", "gate_capacitance",
                   "miller_resistance", "miller_frequency", "miller_q", "middle_frequency", "middle_q",
                   "output_conductance", "output_capacitance", "output_inductance", "coupling_capacitance",
                   "a1", "a3", "input_noise_voltage", "output_noise_current")
LOW_SUFFIX = "_low"


class FitError(Exception):
    pass


def available_dbm(amplitude):
    return 10 * np.log10(np.asarray(amplitude) ** 2 / (8 * Z0) / 1e-3)


def source_amplitude(dbm):
    return np.sqrt(8 * Z0 * 1e-3 * 10 ** (np.asarray(dbm) / 10))


# the two modes

def join_modes(high, low):
    """One parameter set for lna.va, the low-gain elements under their _low names."""
    missing = [name for name in MODE_PARAMETERS if name not in high or name not in low]
    if missing:
        raise FitError(f"the modes lack {', '.join(missing)}")
    joined = dict(high)
    joined.update({name + LOW_SUFFIX: low[name] for name in MODE_PARAMETERS})
    return joined


def mode(parameters, low_gain):
    """The elements of one mode of a joined set, under the high-gain names."""
    if not low_gain:
        return {name: parameters[name] for name in parameters if not name.endswith(LOW_SUFFIX)}
    missing = [name for name in MODE_PARAMETERS if name + LOW_SUFFIX not in parameters]
    if missing:
        raise FitError(f"the set has no low-gain {', '.join(missing)}")
    selected = mode(parameters, False)
    selected.update({name: parameters[name + LOW_SUFFIX] for name in MODE_PARAMETERS})
    return selected


# network of the model, as in lna.va

def network(parameters, freq):
    p = parameters
    omega = 2 * np.pi * np.asarray(freq)
    miller = 2 * np.pi * p["miller_frequency"]
    series = (p["input_resistance"] + 1j * omega * p["input_inductance"]
              + 1 / (1j * omega * p["gate_capacitance"])
              + p["miller_resistance"] / (1 + 1j * p["miller_q"] * (omega / miller - miller / omega)))
    zin = 1 / (1j * omega * p["pad_capacitance"] + 1 / series)
    gate = zin / (zin + Z0) / (series * 1j * omega * p["gate_capacitance"])

    centre = 2 * np.pi * p["middle_frequency"]
    middle = -gate / (1 + 1j * p["middle_q"] * (omega / centre - centre / omega))

    tank = (p["output_conductance"] + 1j * omega * p["output_capacitance"]
            + 1 / (1j * omega * p["output_inductance"]))
    branch = Z0 + 1 / (1j * omega * p["coupling_capacitance"])
    zout = 1 / (1j * omega * p["coupling_capacitance"]) + 1 / tank

    current = p["a1"] * middle
    return {
        "zin": zin,
        "zout": zout,
        "s11": (zin - Z0) / (zin + Z0),
        "s22": (zout - Z0) / (zout + Z0),
        "s21": -2 * current * Z0 / (branch * tank + 1),
        "middle": middle,
        "current": current,
    }


def noise_factor(parameters, freq):
    source = 4 * BOLTZMANN * T0 * Z0
    current = network(parameters, freq)["current"]
    return (1 + parameters["input_noise_voltage"] / source
            + parameters["output_noise_current"] / (source * np.abs(current) ** 2))


# grid scans

def refine(grid, value, points):
    """A finer grid spanning the neighbours of the grid point nearest to value."""
    best = int(np.argmin(np.abs(grid - value)))
    low = grid[max(best - 1, 0)]
    high = grid[min(best + 1, len(grid) - 1)]
    return np.linspace(low, high, points)


def scan(grids, prepare, passes=3, points=9):
    """Least error over the product of the grids, then over finer grids around the best point.

    prepare(*rest) takes flat arrays of every combination of the grids after the first and returns
    error(value), which for one value of the first grid gives the errors (nan where the solution is
    not passive) and the solutions of those combinations.
    """
    best = None
    for _ in range(passes):
        rest = [axis.ravel() for axis in np.meshgrid(*grids[1:], indexing="ij")]
        error = prepare(*rest)
        for value in grids[0]:
            errors, solutions = error(value)
            if np.all(np.isnan(errors)):
                continue
            index = int(np.nanargmin(errors))
            if best is None or errors[index] < best[0]:
                best = (float(errors[index]), [value] + [axis[index] for axis in rest], solutions[index])
        if best is None:
            raise FitError("no point of the grid gives a passive network")
        grids = [refine(grid, value, points) for grid, value in zip(grids, best[1])]
    return best


def weighted_solve(columns, target, weight):
    """Real coefficients x minimising |weight (columns x - target)|, for a batch of column sets."""
    scaled = columns * weight[None, :, None]
    adjoint = np.conj(np.swapaxes(scaled, 1, 2))
    normal = (adjoint @ scaled).real
    right = (adjoint @ (target * weight)[:, None]).real
    return np.linalg.solve(normal, right)[..., 0]


def combine(columns, solution):
    return (columns @ solution[..., None])[..., 0]


def resonance(omega, centre, quality=None):
    """omega - centre^2 / omega for a series or parallel resonator, or its normalised response."""
    detune = omega[None, :] / centre[:, None] - centre[:, None] / omega[None, :]
    if quality is None:
        return centre[:, None] * detune
    return 1 / (1 + 1j * quality[:, None] * detune)


def reflection(impedance):
    return (impedance - Z0) / (impedance + Z0)


def check_passive(name, value):
    worst = float(np.max(np.abs(value)))
    if worst >= 1:
        raise FitError(f"|{name}| reaches {20 * np.log10(worst):.2f} dB, so the port is active "
                       "and no passive network fits it")


def fit_input(freq, s11):
    """Pad capacitance, series R, L and C, and the Miller resonator in series, fitted to S11."""
    check_passive("S11", s11)
    omega = 2 * np.pi * freq
    zin = Z0 * (1 + s11) / (1 - s11)

    def prepare(series_centre, miller_centre, miller_q):
        columns = np.stack([np.ones((len(series_centre), len(omega))),
                            1j * resonance(omega, series_centre),
                            resonance(omega, miller_centre, miller_q)], axis=-1)

        def error(pad):
            series = 1 / (1 / zin - 1j * omega * pad)
            weight = np.abs(2 * Z0 / (zin + Z0) ** 2 * (zin / series) ** 2)
            solution = weighted_solve(columns, series, weight)
            model = 1 / (1j * omega * pad + 1 / combine(columns, solution))
            errors = np.sqrt(np.mean(np.abs(reflection(model) - s11) ** 2, axis=1))
            errors[np.any(solution <= 0, axis=1)] = np.nan
            return errors, solution
        return error

    pad, series, miller, quality = INPUT_GRIDS
    grids = [pad, 2 * np.pi * series, 2 * np.pi * miller, quality]
    rms, (pad, series_centre, miller_centre, miller_q), (resistance, inductance, miller_resistance) = \
        scan(grids, prepare)
    return {
        "pad_capacitance": pad,
        "input_resistance": resistance,
        "input_inductance": inductance,
        "gate_capacitance": 1 / (series_centre ** 2 * inductance),
        "miller_resistance": miller_resistance,
        "miller_frequency": miller_centre / (2 * np.pi),
        "miller_q": miller_q,
    }, rms


def fit_output(freq, s22):
    """Parallel G, C and L behind a coupling capacitance, fitted to S22."""
    check_passive("S22", s22)
    omega = 2 * np.pi * freq
    zout = Z0 * (1 + s22) / (1 - s22)

    def prepare(centre):
        columns = np.stack([np.ones((len(centre), len(omega))), 1j * resonance(omega, centre)], axis=-1)

        def error(elastance):
            tank = 1 / (zout - elastance / (1j * omega))
            weight = np.abs(2 * Z0 / (zout + Z0) ** 2 / tank ** 2)
            solution = weighted_solve(columns, tank, weight)
            model = elastance / (1j * omega) + 1 / combine(columns, solution)
            errors = np.sqrt(np.mean(np.abs(reflection(model) - s22) ** 2, axis=1))
            errors[np.any(solution <= 0, axis=1)] = np.nan
            return errors, solution
        return error

    # the coupling capacitance is scanned as its inverse, from a short (written as 1 F) to 0.2 pF
    grids = [OUTPUT_GRIDS[0], 2 * np.pi * OUTPUT_GRIDS[1]]
    rms, (elastance, centre), (conductance, capacitance) = scan(grids, prepare)
    return {
        "output_conductance": conductance,
        "output_capacitance": capacitance,
        "output_inductance": 1 / (centre ** 2 * capacitance),
        "coupling_capacitance": 1 / elastance if elastance > 0 else 1.0,
    }, rms


def fit_gain(freq, s21, parameters):
    """Centre and Q of the band-pass between the stages, and a1, fitted to |S21| in dB."""
    measured = 20 * np.log10(np.abs(s21))

    def prepare(qualities):
        def error(centre):
            shapes = np.array([20 * np.log10(np.abs(network(
                dict(parameters, a1=1.0, middle_frequency=centre, middle_q=quality), freq)["s21"]))
                for quality in qualities])
            offsets = np.mean(measured - shapes, axis=1)
            return np.sqrt(np.mean((measured - shapes - offsets[:, None]) ** 2, axis=1)), offsets
        return error

    rms, (centre, quality), offset = scan(list(GAIN_GRIDS), prepare)
    return {"middle_frequency": centre, "middle_q": quality, "a1": 10 ** (offset / 20)}, rms


def fit_noise(freq, nf_db, parameters):
    """Input noise voltage and output noise current, both zero or more, fitted to F - 1."""
    source = 4 * BOLTZMANN * T0 * Z0
    excess = 10 ** (np.asarray(nf_db) / 10) - 1
    columns = np.column_stack([np.ones_like(excess),
                               1 / np.abs(network(parameters, freq)["current"]) ** 2])
    candidates = []
    solution, *_ = np.linalg.lstsq(columns, excess, rcond=None)
    if np.all(solution >= 0):
        candidates.append(solution)
    for keep in (0, 1):
        column = columns[:, keep]
        value = max(float(column @ excess / (column @ column)), 0.0)
        candidates.append(np.where(np.arange(2) == keep, value, 0.0))
    best = min(candidates, key=lambda c: float(np.sum((columns @ c - excess) ** 2)))
    error = float(np.sqrt(np.mean((10 * np.log10(1 + columns @ best) - nf_db) ** 2)))
    return {"input_noise_voltage": best[0] * source, "output_noise_current": best[1] * source}, error


def fit_cubic(amplitudes, gains):
    """Small-signal gain and gain(V) = g0 (1 - k V^2) from tone levels, V the source amplitude."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if len(amplitudes) < 2 or len(set(amplitudes)) != len(amplitudes):
        raise FitError("the cubic needs at least two distinct tone levels")
    columns = np.column_stack([np.ones_like(amplitudes), -amplitudes ** 2])
    (small, drop), *_ = np.linalg.lstsq(columns, gains, rcond=None)
    if drop <= 0:
        raise FitError(f"gain does not fall with level ({', '.join(f'{g:.4g}' for g in gains)}), "
                       "so there is no cubic to fit")
    return small, drop / small


def fit_a3(parameters, amplitudes, gains, frequency=TONE_HZ):
    """a3 from the relative compression of the tones, through the model's own gain to x."""
    _, k = fit_cubic(amplitudes, gains)
    to_middle = abs(complex(network(parameters, np.array([frequency]))["middle"][0]))
    return 4 * parameters["a1"] * k / (3 * to_middle ** 2)


def fit(freq, s11, s21, s22, nf_db, amplitudes, gains):
    parameters, errors = {}, {}
    found, errors["s11_rms"] = fit_input(freq, s11)
    parameters.update(found)
    found, errors["s22_rms"] = fit_output(freq, s22)
    parameters.update(found)
    found, errors["s21_rms_db"] = fit_gain(freq, s21, parameters)
    parameters.update(found)
    found, errors["nf_rms_db"] = fit_noise(freq, nf_db, parameters)
    parameters.update(found)
    parameters["a3"] = fit_a3(parameters, amplitudes, gains)
    return parameters, errors


# transient reduction

def tone_amplitude(time, value, frequency, start, cycles):
    """Amplitude of the fundamental by a DFT over a whole number of cycles from start."""
    time = np.asarray(time)
    if len(time) < 2:
        raise FitError("tone waveform has fewer than two points")
    step = (time[-1] - time[0]) / (len(time) - 1)
    grid = time[0] + step * np.arange(len(time))
    if np.max(np.abs(time - grid)) > 1e-3 * step:
        raise FitError("tone waveform is not on a uniform time grid")
    per_cycle = 1 / (frequency * step)
    if abs(per_cycle - round(per_cycle)) > 1e-4:
        raise FitError(f"time step {step:.6g} s is not a whole fraction of a cycle")
    first = int(round((start - time[0]) / step))
    count = int(round(per_cycle)) * cycles
    if first < 0 or first + count > len(time):
        raise FitError(f"tone waveform ends at {time[-1]:.6g} s, before the window "
                       f"{start:.6g} s plus {cycles} cycles")
    window = slice(first, first + count)
    phase = 2 * np.pi * frequency * grid[window]
    in_phase = 2 * np.mean(value[window] * np.cos(phase))
    quadrature = 2 * np.mean(value[window] * np.sin(phase))
    return math.hypot(in_phase, quadrature)


def compression_point(pin_dbm, gain_db, drop_db=1.0):
    """Input power where the gain is drop_db below its value at the lowest level, interpolated."""
    pin_dbm = np.asarray(pin_dbm, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if len(pin_dbm) < 2 or np.any(np.diff(pin_dbm) <= 0):
        raise FitError("the power sweep must rise in at least two steps")
    limit = gain_db[0] - drop_db
    below = np.nonzero(gain_db <= limit)[0]
    if len(below) == 0:
        raise FitError(f"gain stays within {drop_db:g} dB of its small-signal value up to "
                       f"{pin_dbm[-1]:g} dBm")
    last = below[0]
    low, high = gain_db[last - 1], gain_db[last]
    return float(pin_dbm[last - 1] + (pin_dbm[last] - pin_dbm[last - 1]) * (low - limit) / (low - high))


# readers

def read_columns(path, names):
    """A table written by ngspice wrdata with wr_vecnames and wr_singlescale, checked whole."""
    if not os.path.isfile(path):
        raise FitError(f"{path}: no such file")
    with open(path) as handle:
        text = handle.read()
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise FitError(f"{path}: no data")
    if not text.endswith("\n"):
        raise FitError(f"{path}: last line is cut off")
    header = lines[0].split()
    if header != list(names):
        raise FitError(f"{path}: columns {header}, expected {list(names)}")
    try:
        rows = [numbers(line, len(names), f"{path}:{number}") for number, line in enumerate(lines[1:], start=2)]
    except MeasureError as error:
        raise FitError(str(error)) from None
    if not rows:
        raise FitError(f"{path}: no data")
    return np.array(rows)


def read_tone(path, names, stop):
    """Waveforms of one transient; the run must have reached stop."""
    table = read_columns(path, names)
    if abs(table[-1, 0] - stop) > 1e-15 + 1e-9 * stop:
        raise FitError(f"{path}: ends at {table[-1, 0]:.6g} s, not at {stop:.6g} s")
    return table


def read_value(path):
    """The one value that ngspice wrdata writes for an operating point, after its scale."""
    if not os.path.isfile(path):
        raise FitError(f"{path}: no such file")
    with open(path) as handle:
        text = handle.read()
    fields = text.split()
    if not text.endswith("\n") or len(fields) != 2:
        raise FitError(f"{path}: expected one line of two numbers")
    try:
        value = float(fields[1])
    except ValueError:
        raise FitError(f"{path}: not a number in '{text.strip()}'") from None
    if not math.isfinite(value):
        raise FitError(f"{path}: value is not finite")
    return value
