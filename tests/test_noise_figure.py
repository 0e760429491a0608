import os

import numpy as np
import pytest

from conftest import CASES, figures, run_ngspice, run_script


def measure(path):
    result = run_script("noise_figure.py", "--file", str(path))
    assert result.returncode == 0, result.stderr
    return figures(result.stdout)


def test_series_resistor(tmp_path):
    result = measure(run_ngspice("noise_series.sp", tmp_path))
    assert result["nf_max_db"] == pytest.approx(10 * np.log10(2), abs=0.005)


def test_attenuator_noise_figure_is_its_loss(tmp_path):
    result = measure(run_ngspice("noise_attenuator.sp", tmp_path))
    assert result["nf_max_db"] == pytest.approx(3.0, abs=0.005)


@pytest.mark.parametrize("name, where", [("noise_worst_first.txt", 5.15), ("noise_worst_last.txt", 5.85)])
def test_worst_point_at_either_end(name, where):
    result = measure(os.path.join(CASES, name))
    assert result["nf_max_db"] == pytest.approx(3.0, abs=0.001)
    assert result["nf_max_ghz"] == pytest.approx(where, abs=1e-6)
    assert result["nf_mid_db"] == pytest.approx(2.0, abs=0.001)


def test_factor_of_two_in_density(tmp_path):
    source = os.path.join(CASES, "noise_worst_first.txt")
    table = np.loadtxt(source)
    table[:, 1] *= 2
    path = tmp_path / "doubled.txt"
    np.savetxt(path, table)
    result = measure(path)
    assert result["nf_max_db"] == pytest.approx(3.0 + 20 * np.log10(2), abs=0.001)


def damaged(folder, name):
    with open(os.path.join(CASES, "noise_worst_first.txt")) as handle:
        text = handle.read()
    lines = text.splitlines(keepends=True)
    body = {
        "cut_at_line": "".join(lines[:-5]),
        "cut_mid_line": text[:-12],
        "garbled": text.replace(lines[30].split()[1], "n0ise", 1),
        "negative": text.replace(lines[30].split()[1], "-" + lines[30].split()[1], 1),
        "empty": "",
        "extra_column": "".join(line.rstrip("\n") + " 1.0\n" for line in lines),
    }[name]
    path = folder / (name + ".txt")
    path.write_text(body)
    return path


@pytest.mark.parametrize("name", ["cut_at_line", "cut_mid_line", "garbled", "negative", "empty", "extra_column"])
def test_damaged_table_fails(tmp_path, name):
    result = run_script("noise_figure.py", "--file", str(damaged(tmp_path, name)))
    assert result.returncode != 0
    assert "noise_figure:" in result.stderr
    assert result.stdout == ""


def test_wrong_grid_fails():
    result = run_script("noise_figure.py", "--file", os.path.join(CASES, "noise_worst_first.txt"),
                        "--start", "5.1e9", "--stop", "5.8e9")
    assert result.returncode != 0
    assert "grid" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run_script("noise_figure.py", "--file", str(tmp_path / "absent.txt"))
    assert result.returncode != 0
    assert "no such file" in result.stderr


def resistor_check(name):
    table = os.path.join(CASES, "noise_worst_first.txt")
    return run_script("noise_figure.py", "--file", table, "--resistor-file", os.path.join(CASES, name))


def test_resistor_noise_present():
    result = resistor_check("rppd_noise_thermal.txt")
    assert result.returncode == 0, result.stderr


def test_silent_resistor_fails():
    result = resistor_check("rppd_noise_silent.txt")
    assert result.returncode != 0
    assert "misses resistor noise" in result.stderr


def test_missing_resistor_table_fails():
    result = resistor_check("no_such_table.txt")
    assert result.returncode != 0


def test_mode_in_the_names():
    result = run_script("noise_figure.py", "--file", os.path.join(CASES, "noise_worst_last.txt"), "--mode", "low")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["nf_low_max_db"] == pytest.approx(3.0, abs=0.001)
    assert values["nf_low_max_ghz"] == pytest.approx(5.85, abs=1e-6)
    assert "nf_max_db" not in values
