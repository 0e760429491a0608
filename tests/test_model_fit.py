import json
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT

sys.path.insert(0, os.path.join(ROOT, "model"))
import bench  # noqa: E402
import fit  # noqa: E402
from fit import FitError  # noqa: E402


def on_grid(grid, value):
    return float(grid[np.argmin(np.abs(grid - value))])


def known_parameters(name="model_parameters.json"):
    """Typical fitted values, with every scanned element moved onto its first grid."""
    with open(os.path.join(CASES, name)) as handle:
        known = json.load(handle)
    pad, series, miller, quality = fit.INPUT_GRIDS
    known["pad_capacitance"] = on_grid(pad, known["pad_capacitance"])
    series_hz = on_grid(series, 1 / (2 * np.pi * np.sqrt(known["input_inductance"] * known["gate_capacitance"])))
    known["gate_capacitance"] = 1 / ((2 * np.pi * series_hz) ** 2 * known["input_inductance"])
    known["miller_frequency"] = on_grid(miller, known["miller_frequency"])
    known["miller_q"] = on_grid(quality, known["miller_q"])

    elastance, tank = fit.OUTPUT_GRIDS
    known["coupling_capacitance"] = 1 / on_grid(elastance, 1 / known["coupling_capacitance"])
    tank_hz = on_grid(tank, 1 / (2 * np.pi * np.sqrt(known["output_inductance"] * known["output_capacitance"])))
    known["output_inductance"] = 1 / ((2 * np.pi * tank_hz) ** 2 * known["output_capacitance"])

    centre, middle_q = fit.GAIN_GRIDS
    known["middle_frequency"] = on_grid(centre, known["middle_frequency"])
    known["middle_q"] = on_grid(middle_q, known["middle_q"])
    return known


KNOWN = known_parameters()
KNOWN_LOW = known_parameters("model_parameters_low.json")
KNOWN_BOTH = fit.join_modes(KNOWN, KNOWN_LOW)


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH")
    path = str(tmp_path_factory.mktemp("osdi") / "lna.osdi")
    result = subprocess.run(["openvaf", os.path.join(ROOT, "model", "lna.va"), "-o", path],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return path


def model_bench(folder, osdi):
    runner = bench.Bench(str(folder), os.path.join(CASES, "model_header.sp"))
    runner.spiceinit(osdi)
    return runner


@pytest.fixture(scope="module")
def known_runs(tmp_path_factory, osdi):
    """The known model in ngspice, read back as the bench reads the transistor runs."""
    runner = model_bench(tmp_path_factory.mktemp("known"), osdi)
    network = bench.model_sp(runner, KNOWN)
    _, nf = bench.model_noise(runner, KNOWN)
    tones = bench.model_sweep(runner, KNOWN, levels=np.array(bench.TONES_DBM), name="tones")
    return runner, network, nf, 10 ** (tones / 20)


def test_model_follows_its_equations(known_runs):
    _, network, nf, _ = known_runs
    expected = fit.network(KNOWN, network.f)
    for name, row, column in (("s11", 0, 0), ("s21", 1, 0), ("s22", 1, 1)):
        simulated = network.s[:, row, column]
        assert np.max(np.abs(simulated - expected[name]) / np.abs(expected[name])) < 1e-3, name
    assert np.max(np.abs(network.s[:, 0, 1])) < 1e-9
    assert nf == pytest.approx(10 * np.log10(fit.noise_factor(KNOWN, network.f)), abs=0.01)


def test_fit_gives_back_a1_and_a3(known_runs):
    _, network, nf, gains = known_runs
    s = network.s
    found, errors = fit.fit(network.f, s[:, 0, 0], s[:, 1, 0], s[:, 1, 1], nf,
                            fit.source_amplitude(bench.TONES_DBM), gains)
    assert found["a1"] == pytest.approx(KNOWN["a1"], rel=0.02)
    assert found["a3"] == pytest.approx(KNOWN["a3"], rel=0.03)
    assert found["input_noise_voltage"] == pytest.approx(KNOWN["input_noise_voltage"], rel=0.05)
    assert found["output_noise_current"] == pytest.approx(KNOWN["output_noise_current"], rel=0.05)
    assert errors["s21_rms_db"] < 0.01


@pytest.fixture(scope="module")
def both_runs(tmp_path_factory, osdi):
    """The known two-mode model in ngspice, in each mode."""
    runner = model_bench(tmp_path_factory.mktemp("both"), osdi)
    runs = {}
    for low_gain, levels, name in ((False, bench.TONES_DBM, "tones_high"), (True, bench.TONES_LOW_DBM, "tones_low")):
        network = bench.model_sp(runner, KNOWN_BOTH, low_gain)
        _, nf = bench.model_noise(runner, KNOWN_BOTH, low_gain)
        tones = bench.model_sweep(runner, KNOWN_BOTH, levels=np.array(levels), name=name, low_gain=low_gain)
        runs[low_gain] = network, nf, fit.source_amplitude(levels), 10 ** (tones / 20)
    return runner, runs


def test_modes_differ_enough_to_tell_apart():
    high, low = fit.mode(KNOWN_BOTH, False), fit.mode(KNOWN_BOTH, True)
    assert high == KNOWN
    step = np.abs(fit.network(high, [fit.TONE_HZ])["s21"] / fit.network(low, [fit.TONE_HZ])["s21"])
    assert 20 * np.log10(step[0]) > 10


@pytest.mark.parametrize("low_gain", [False, True])
def test_each_mode_follows_its_own_equations(both_runs, low_gain):
    network, nf, _, _ = both_runs[1][low_gain]
    known = fit.mode(KNOWN_BOTH, low_gain)
    expected = fit.network(known, network.f)
    for name, row, column in (("s11", 0, 0), ("s21", 1, 0), ("s22", 1, 1)):
        simulated = network.s[:, row, column]
        assert np.max(np.abs(simulated - expected[name]) / np.abs(expected[name])) < 1e-3, name
    assert np.max(np.abs(network.s[:, 0, 1])) < 1e-9
    assert nf == pytest.approx(10 * np.log10(fit.noise_factor(known, network.f)), abs=0.01)


@pytest.mark.parametrize("low_gain", [False, True])
def test_fit_gives_back_each_mode(both_runs, low_gain):
    network, nf, amplitudes, gains = both_runs[1][low_gain]
    s = network.s
    found, errors = fit.fit(network.f, s[:, 0, 0], s[:, 1, 0], s[:, 1, 1], nf, amplitudes, gains)
    known = fit.mode(KNOWN_BOTH, low_gain)
    assert found["a1"] == pytest.approx(known["a1"], rel=0.02)
    assert found["a3"] == pytest.approx(known["a3"], rel=0.03)
    assert found["input_noise_voltage"] == pytest.approx(known["input_noise_voltage"], rel=0.05)
    assert found["output_noise_current"] == pytest.approx(known["output_noise_current"], rel=0.05)
    assert errors["s21_rms_db"] < 0.01


def test_low_gain_p1db_follows_its_own_cubic(tmp_path, osdi):
    runner = model_bench(tmp_path, osdi)
    sweep = bench.model_sweep(runner, KNOWN_BOTH, bench.SWEEP_LOW_DBM, "low", low_gain=True)
    found = fit.compression_point(bench.SWEEP_LOW_DBM, sweep)

    # as for high gain, 1 dB is lost where 3/4 (a3/a1) x^2 reaches 1 - 10^(-1/20)
    to_middle = abs(fit.network(KNOWN_LOW, np.array([fit.TONE_HZ]))["middle"][0])
    swing = np.sqrt(4 * (1 - 10 ** (-1 / 20)) * KNOWN_LOW["a1"] / (3 * KNOWN_LOW["a3"]))
    assert found == pytest.approx(float(fit.available_dbm(swing / to_middle)), abs=0.05)


def test_incomplete_mode_is_refused():
    with pytest.raises(FitError, match="lack a3"):
        fit.join_modes(KNOWN, {name: value for name, value in KNOWN_LOW.items() if name != "a3"})
    with pytest.raises(FitError, match="no low-gain"):
        fit.mode(KNOWN, True)


def test_double_a3_lowers_p1db_by_3_db(tmp_path, osdi):
    runner = model_bench(tmp_path, osdi)
    weak = fit.compression_point(bench.SWEEP_DBM, bench.model_sweep(runner, KNOWN, name="weak"))
    strong = fit.compression_point(bench.SWEEP_DBM, bench.model_sweep(runner, dict(KNOWN, a3=2 * KNOWN["a3"]),
                                                                     name="strong"))
    assert weak - strong == pytest.approx(10 * np.log10(2), abs=0.05)

    # a pure cubic loses 1 dB where 3/4 (a3/a1) x^2 reaches 1 - 10^(-1/20)
    to_middle = abs(fit.network(KNOWN, np.array([fit.TONE_HZ]))["middle"][0])
    swing = np.sqrt(4 * (1 - 10 ** (-1 / 20)) * KNOWN["a1"] / (3 * KNOWN["a3"]))
    assert weak == pytest.approx(float(fit.available_dbm(swing / to_middle)), abs=0.05)


def test_cubic_from_tones_in_either_order():
    amplitudes = fit.source_amplitude(np.array([-40.0, -22.0, -18.0]))
    gains = 7.0 * (1 - 3.0 * amplitudes ** 2)
    for order in (slice(None), slice(None, None, -1)):
        small, k = fit.fit_cubic(amplitudes[order], gains[order])
        assert small == pytest.approx(7.0, rel=1e-9)
        assert k == pytest.approx(3.0, rel=1e-9)


def test_expanding_gain_is_refused():
    amplitudes = fit.source_amplitude(np.array([-40.0, -22.0, -18.0]))
    with pytest.raises(FitError, match="does not fall"):
        fit.fit_cubic(amplitudes, 7.0 * (1 + 3.0 * amplitudes ** 2))


def test_compression_point_interpolates():
    levels = np.arange(-40.0, 0.25, 0.5)
    gains = 18.0 - 0.1 * np.maximum(levels + 20.0, 0.0)
    assert fit.compression_point(levels, gains) == pytest.approx(-10.0, abs=1e-9)
    with pytest.raises(FitError, match="stays within"):
        fit.compression_point(levels, np.full_like(levels, 18.0))


def test_tone_amplitude_over_whole_cycles():
    time = np.arange(0, 7e-9, 1 / (48 * fit.TONE_HZ))
    phase = 2 * np.pi * fit.TONE_HZ * time
    value = 0.01 + 0.3 * np.sin(phase + 0.4) + 0.05 * np.cos(3 * phase)
    assert fit.tone_amplitude(time, value, fit.TONE_HZ, 3e-9, 22) == pytest.approx(0.3, rel=1e-9)
    with pytest.raises(FitError, match="before the window"):
        fit.tone_amplitude(time, value, fit.TONE_HZ, 3e-9, 40)
    with pytest.raises(FitError, match="whole fraction"):
        fit.tone_amplitude(time * 1.01, value, fit.TONE_HZ, 3e-9, 22)


def damaged(folder, source):
    with open(source) as handle:
        text = handle.read()
    lines = text.splitlines(keepends=True)
    copies = {
        "cut_at_line": "".join(lines[:-10]),
        "cut_mid_line": text[:-20],
        "garbled": text.replace(lines[40].split()[1], "1.0e-0x", 1),
        "empty": "",
    }
    paths = {}
    for name, body in copies.items():
        paths[name] = os.path.join(folder, name + ".txt")
        with open(paths[name], "w") as handle:
            handle.write(body)
    return paths


def test_missing_or_truncated_waveform_fails(known_runs, tmp_path):
    runner = known_runs[0]
    names = ["time"] + [f"v(out{index})" for index in range(1, len(bench.TONES_DBM) + 1)]
    source = runner.path("tones.txt")
    fit.read_tone(source, names, bench.STOP)
    expected = {"cut_at_line": "ends at", "cut_mid_line": "cut off", "garbled": "not a number", "empty": "no data"}
    for name, path in damaged(tmp_path, source).items():
        with pytest.raises(FitError, match=expected[name]):
            fit.read_tone(path, names, bench.STOP)
    with pytest.raises(FitError, match="no such file"):
        fit.read_tone(str(tmp_path / "absent.txt"), names, bench.STOP)
    with pytest.raises(FitError, match="columns"):
        fit.read_tone(source, names[:-1] + ["v(rf_out)"], bench.STOP)


def test_operating_point_value_must_be_whole(tmp_path):
    path = tmp_path / "supply.txt"
    path.write_text(" 1.2 1.1e-02\n")
    assert fit.read_value(str(path)) == pytest.approx(0.011)
    path.write_text(" 1.2 1.1e-0")
    with pytest.raises(FitError, match="one line"):
        fit.read_value(str(path))
    with pytest.raises(FitError, match="no such file"):
        fit.read_value(str(tmp_path / "absent.txt"))


def test_failed_simulation_stops_the_bench(tmp_path, osdi):
    runner = model_bench(tmp_path, osdi)
    with pytest.raises(FitError, match="ngspice failed"):
        runner.run("broken", "broken deck\nx1 a b no_such_cell\n.end\n")
    with pytest.raises(FitError, match="make model"):
        runner.spiceinit(str(tmp_path / "absent.osdi"))


def test_active_input_is_refused():
    freq = np.linspace(5.15e9, 5.85e9, 71)
    with pytest.raises(FitError, match="active"):
        fit.fit_input(freq, np.full(71, 1.2 + 0j))
