import math
import os

import numpy as np
import pytest

from conftest import CASES, figures, run_ngspice, run_script

GRID = ("--start", "0.1e9", "--stop", "20e9", "--points", "200")


def measure(path, *grid):
    result = run_script("sparams.py", "--file", path, *(grid or GRID))
    assert result.returncode == 0, result.stderr
    return figures(result.stdout)


def rewrite(source, target, change):
    """Copy a Touchstone file, passing each data row (freq and 8 numbers) through change."""
    with open(source) as handle:
        lines = handle.read().splitlines()
    out = []
    for line in lines:
        if line.startswith(("!", "#")):
            out.append(line)
            continue
        values = [float(field) for field in line.split()]
        out.append(" ".join(f"{value:.6e}" for value in change(values)))
    with open(target, "w") as handle:
        handle.write("\n".join(out) + "\n")
    return target


def test_attenuator_against_closed_form(tmp_path):
    path = run_ngspice("attenuator.sp", tmp_path)
    result = measure(path, "--start", "0.1e9", "--stop", "20e9", "--points", "1991")
    s21 = 10 ** (-3 / 20)
    assert result["s21_min_db"] == pytest.approx(-3.0, abs=0.005)
    assert result["s11_max_db"] < -60
    assert result["k_min"] == pytest.approx((1 + s21**4) / (2 * s21**2), abs=1e-3)
    assert result["delta_max"] == pytest.approx(s21**2, abs=1e-3)


def test_asymmetric_two_port():
    result = measure(os.path.join(CASES, "asymmetric.s2p"))
    assert result["s21_min_db"] == pytest.approx(20 * math.log10(4), abs=0.005)
    assert result["s11_max_db"] == pytest.approx(20 * math.log10(0.3), abs=0.005)
    assert result["s12_max_db"] == pytest.approx(20 * math.log10(0.02), abs=0.005)
    assert result["k_min"] == pytest.approx(3.5, abs=0.005)
    assert result["delta_max"] == pytest.approx(0.10, abs=0.001)


def test_swapped_ports_are_seen(tmp_path):
    swapped = rewrite(
        os.path.join(CASES, "asymmetric.s2p"), tmp_path / "swapped.s2p",
        lambda v: [v[0], v[7], v[8], v[5], v[6], v[3], v[4], v[1], v[2]],
    )
    result = measure(str(swapped))
    assert result["s21_min_db"] == pytest.approx(20 * math.log10(0.02), abs=0.005)
    assert result["s11_max_db"] == pytest.approx(20 * math.log10(0.6), abs=0.005)
    assert result["s12_max_db"] == pytest.approx(20 * math.log10(4), abs=0.005)


@pytest.mark.parametrize("name", ["asymmetric_worst_first.s2p", "asymmetric_worst_last.s2p"])
def test_worst_point_at_either_end(name):
    result = measure(os.path.join(CASES, name))
    assert result["s21_min_db"] == pytest.approx(20 * math.log10(3.0), abs=0.005)
    assert result["s11_max_db"] == pytest.approx(20 * math.log10(0.5), abs=0.005)
    assert result["k_min"] == pytest.approx((0.55 + 0.34**2) / 0.32, abs=0.005)
    assert result["delta_max"] == pytest.approx(0.34, abs=0.001)


def test_factor_of_two_in_s21(tmp_path):
    doubled = rewrite(
        os.path.join(CASES, "asymmetric.s2p"), tmp_path / "doubled.s2p",
        lambda v: v[:3] + [2 * v[3], 2 * v[4]] + v[5:],
    )
    result = measure(str(doubled))
    assert result["s21_min_db"] == pytest.approx(20 * math.log10(8), abs=0.005)
    assert result["k_min"] == pytest.approx((0.55 + 0.02**2) / 0.32, abs=0.005)


def test_sign_of_s12(tmp_path):
    flipped = rewrite(
        os.path.join(CASES, "asymmetric.s2p"), tmp_path / "flipped.s2p",
        lambda v: v[:5] + [-v[5], -v[6]] + v[7:],
    )
    result = measure(str(flipped))
    assert result["delta_max"] == pytest.approx(0.26, abs=0.001)
    assert result["k_min"] == pytest.approx((0.55 + 0.26**2) / 0.16, abs=0.005)


def damaged_copies(folder):
    source = os.path.join(CASES, "asymmetric.s2p")
    with open(source) as handle:
        text = handle.read()
    lines = text.splitlines(keepends=True)
    copies = {
        "cut_at_line": "".join(lines[:-10]),
        "cut_mid_line": text[:-40],
        "garbled": text.replace(lines[50].split()[3], "4.0e+0x", 1),
        "empty": "",
        "no_option_line": "".join(line for line in lines if not line.startswith("#")),
    }
    paths = {}
    for name, body in copies.items():
        path = os.path.join(folder, name + ".s2p")
        with open(path, "w") as handle:
            handle.write(body)
        paths[name] = path
    return paths


@pytest.mark.parametrize("name", ["cut_at_line", "cut_mid_line", "garbled", "empty", "no_option_line"])
def test_damaged_file_fails(tmp_path, name):
    path = damaged_copies(tmp_path)[name]
    result = run_script("sparams.py", "--file", path, *GRID)
    assert result.returncode != 0
    assert "sparams:" in result.stderr
    assert result.stdout == ""


def test_wrong_grid_fails():
    result = run_script("sparams.py", "--file", os.path.join(CASES, "asymmetric.s2p"),
                        "--start", "0.1e9", "--stop", "19.9e9", "--points", "200")
    assert result.returncode != 0
    assert "grid" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run_script("sparams.py", "--file", str(tmp_path / "absent.s2p"), *GRID)
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    result = run_script("sparams.py", *GRID)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_step_between_modes_and_its_sign(tmp_path):
    low = os.path.join(CASES, "asymmetric.s2p")
    high = rewrite(low, tmp_path / "high.s2p", lambda v: v[:3] + [2 * v[3], 2 * v[4]] + v[5:])
    result = measure(low, *GRID, "--mode", "low", "--step-from", str(high))
    assert result["step_db"] == pytest.approx(20 * math.log10(2), abs=0.005)
    assert result["s11_low_max_db"] == pytest.approx(20 * math.log10(0.3), abs=0.005)
    assert result["k_low_min"] == pytest.approx(3.5, abs=0.005)
    assert result["delta_low_max"] == pytest.approx(0.10, abs=0.001)
    assert "s11_max_db" not in result
    swapped = measure(str(high), *GRID, "--mode", "low", "--step-from", low)
    assert swapped["step_db"] == pytest.approx(-20 * math.log10(2), abs=0.005)


def test_prefix_goes_before_the_mode():
    low = os.path.join(CASES, "asymmetric.s2p")
    result = measure(low, *GRID, "--prefix", "package_", "--mode", "low", "--step-from", low)
    assert result["package_step_db"] == pytest.approx(0.0, abs=1e-6)
    assert result["package_k_low_min"] == pytest.approx(3.5, abs=0.005)
    assert result["package_s11_low_max_db"] == pytest.approx(20 * math.log10(0.3), abs=0.005)


def test_truncated_other_mode_fails(tmp_path):
    low = os.path.join(CASES, "asymmetric.s2p")
    with open(low) as handle:
        lines = handle.read().splitlines(keepends=True)
    cut = tmp_path / "cut.s2p"
    cut.write_text("".join(lines[:-3]))
    result = run_script("sparams.py", "--file", low, *GRID, "--step-from", str(cut))
    assert result.returncode != 0
    assert "points" in result.stderr
