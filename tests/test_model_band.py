import os
import sys

import numpy as np
import pytest
import skrf

from conftest import CASES, ROOT
from noise_figure import noise_figure_db
from reading import MeasureError, read_table

sys.path.insert(0, os.path.join(ROOT, "model"))
import bench  # noqa: E402
from fit import FitError  # noqa: E402

sys.path.insert(0, CASES)
from make_cases import FIRST_IN_BAND, FREQ, LAST_IN_BAND  # noqa: E402


def noise(name):
    table = read_table(os.path.join(CASES, name), 2, 5.15e9, 5.85e9, 71)
    return table[:, 0], noise_figure_db(table[:, 1], 50.0)


@pytest.mark.parametrize("order, s11_at, nf_ghz", [
    ("first", FIRST_IN_BAND, 5.15),
    ("last", LAST_IN_BAND, 5.85),
])
def test_worst_in_band_at_either_end(order, s11_at, nf_ghz):
    network = skrf.Network(os.path.join(CASES, f"asymmetric_worst_{order}.s2p"))
    result = bench.band_figures(network, *noise(f"noise_worst_{order}.txt"))

    # 0.5 at one end of the band, 0.4 at the other, 0.3 elsewhere, and S22 of 0.6 on the other port
    assert result["model_s11_max_db"] == pytest.approx(20 * np.log10(0.5), abs=1e-4)
    assert result["model_s11_max_ghz"] == pytest.approx(FREQ[s11_at] / 1e9, abs=1e-6)
    assert result["model_nf_max_db"] == pytest.approx(3.0, abs=1e-3)
    assert result["model_nf_max_ghz"] == pytest.approx(nf_ghz, abs=1e-6)


def test_worse_point_outside_the_band_is_ignored():
    network = skrf.Network(os.path.join(CASES, "asymmetric_worst_first.s2p"))
    s = network.s.copy()
    s[0, 0, 0] = s[-1, 0, 0] = 0.9
    s[FIRST_IN_BAND - 1, 0, 0] = 0.8
    wide = skrf.Network(frequency=network.frequency, s=s, z0=50)
    freq, nf = noise("noise_worst_last.txt")
    result = bench.band_figures(wide, freq, nf)
    assert result["model_s11_max_db"] == pytest.approx(20 * np.log10(0.5), abs=1e-4)
    assert result["model_nf_max_db"] == pytest.approx(3.0, abs=1e-3)


def test_bad_values_fail():
    freq = np.linspace(5.15e9, 5.85e9, 71)
    values = np.full(71, -12.0)
    assert bench.band_worst(freq, values) == (-12.0, 5.15e9)
    with pytest.raises(FitError, match="not finite"):
        bench.band_worst(freq, np.where(np.arange(71) == 30, np.nan, values))
    with pytest.raises(FitError, match="71 frequencies against 70"):
        bench.band_worst(freq, values[:-1])
    with pytest.raises(MeasureError, match="no point"):
        bench.band_worst(freq + 1e9, values)
