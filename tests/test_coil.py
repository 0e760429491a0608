import numpy as np
import pytest

from coil import coil_figures
from conftest import figures, run_ngspice, run_script
from reading import MeasureError

GRID = ("--start", "1e7", "--stop", "30e9", "--points", "3000")


@pytest.mark.parametrize("deck, ohm_per_nh", [("coil.sp", 0.3), ("coil_high.sp", 1.5)])
def test_coil_model_meets_its_figures(tmp_path, deck, ohm_per_nh):
    path = run_ngspice(deck, tmp_path)
    at_five = run_script("coil.py", "--file", path, *GRID, "--at", "5e9")
    assert at_five.returncode == 0, at_five.stderr
    result = figures(at_five.stdout)
    assert result["q"] == pytest.approx(8.0, abs=0.02)
    assert result["srf_ghz"] == pytest.approx(16.0, abs=0.05)

    at_one = figures(run_script("coil.py", "--file", path, *GRID, "--at", "1e9").stdout)
    assert at_one["l_nh"] == pytest.approx(1.5, rel=0.01)

    # the dc resistance is the integrator's figure, well below the resistance at 5 GHz
    near_dc = figures(run_script("coil.py", "--file", path, *GRID, "--at", "1e7").stdout)
    assert near_dc["r_ohm"] == pytest.approx(1.5 * ohm_per_nh, rel=0.01)
    assert result["r_ohm"] > 2 * near_dc["r_ohm"]


def parallel_coil(freq, inductance, resistance, capacitance):
    omega = 2 * np.pi * freq
    return 1 / (resistance + 1j * omega * inductance) + 1j * omega * capacitance


def test_known_coil():
    freq = np.linspace(1e9, 30e9, 2901)
    inductance, resistance = 2e-9, 5.0
    capacitance = 1 / ((2 * np.pi * 10e9) ** 2 * inductance)
    result = coil_figures(freq, parallel_coil(freq, inductance, resistance, capacitance), 1e9)
    omega = 2 * np.pi * 1e9
    impedance = 1 / parallel_coil(np.array([1e9]), inductance, resistance, capacitance)[0]
    assert result["l_nh"] == pytest.approx(impedance.imag / omega * 1e9, rel=1e-3)
    assert result["q"] == pytest.approx(impedance.imag / impedance.real, rel=1e-3)
    assert result["r_ohm"] == pytest.approx(impedance.real, rel=1e-3)
    exact = np.sqrt(1 / (inductance * capacitance) - (resistance / inductance) ** 2) / (2 * np.pi)
    assert result["srf_ghz"] == pytest.approx(exact / 1e9, abs=0.01)

    lossier = coil_figures(freq, parallel_coil(freq, inductance, 2 * resistance, capacitance), 1e9)
    assert lossier["q"] == pytest.approx(result["q"] / 2, rel=0.01)


def test_no_resonance_fails():
    freq = np.linspace(1e9, 5e9, 401)
    with pytest.raises(MeasureError):
        coil_figures(freq, parallel_coil(freq, 1e-9, 1.0, 1e-15), 2e9)


def test_missing_file_fails(tmp_path):
    result = run_script("coil.py", "--file", str(tmp_path / "absent.s2p"), *GRID)
    assert result.returncode != 0
    assert "no such file" in result.stderr
