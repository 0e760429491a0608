import math

import numpy as np
import pytest

from conftest import figures, run_script
from loop_gain import loop_gain, margins
from reading import MeasureError

START, STOP, PER_DECADE = 1e3, 1e11, 20
GRID = ("--start", "1e3", "--stop", "1e11", "--per-decade", "20")


def two_pole(freq, gain, first, second):
    s = 2j * np.pi * freq
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def injections(freq, forward, source, load):
    """Side voltages and series current of both injections for a forward gain whose output has
    impedance source and drives load, so that the loop gain is forward * load / (load + source)."""
    vy = load / (load * (forward + 1) + source)
    vx = vy - 1
    current = (forward + 1) * load / (source + (forward + 1) * load)
    return vx, vy, current


def write(path, freq, vectors):
    with open(path, "w") as handle:
        for index, f in enumerate(freq):
            handle.write(" ".join(f"{f:.12e} {v[index].real:.12e} {v[index].imag:.12e}" for v in vectors) + "\n")


def grid():
    points = round(PER_DECADE * math.log10(STOP / START)) + 1
    return START * 10 ** (np.arange(points) / PER_DECADE)


def exact_margin(gain, first, second):
    # unity crossing of gain / ((1 + jx/first)(1 + jx/second)), solved on a fine grid
    freq = np.logspace(3, 11, 400001)
    magnitude = gain / np.sqrt((1 + (freq / first) ** 2) * (1 + (freq / second) ** 2))
    unity = freq[np.argmin(np.abs(magnitude - 1))]
    return unity, 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))


@pytest.mark.parametrize("source, load", [(1e3, 1e5), (1e5, 1e3)])
def test_loading_does_not_move_the_loop_gain(source, load):
    freq = grid()
    expected = two_pole(freq, 300.0, 1e5, 2e8)
    forward = expected * (load + source) / load
    result = loop_gain(*injections(freq, forward, source, load))
    assert np.allclose(result, expected, rtol=1e-9)


def test_known_margins(tmp_path):
    freq = grid()
    gain, first, second = 300.0, 1e5, 2e8
    source, load = 2e3, 5e4
    expected = two_pole(freq, gain, first, second)
    vx, vy, current = injections(freq, expected * (load + source) / load, source, load)
    write(tmp_path / "voltage.txt", freq, [vx, vy])
    write(tmp_path / "current.txt", freq, [current])
    result = run_script("loop_gain.py", "--voltage", str(tmp_path / "voltage.txt"),
                        "--current", str(tmp_path / "current.txt"), *GRID)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    unity, margin = exact_margin(gain, first, second)
    assert values["dc_gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.01)
    assert values["unity_mhz"] == pytest.approx(unity / 1e6, rel=0.01)
    assert values["phase_margin_deg"] == pytest.approx(margin, abs=0.5)
    assert values["crossings"] == 1


def test_closer_second_pole_lowers_the_margin():
    freq = grid()
    wide = margins(freq, two_pole(freq, 300.0, 1e5, 2e8))
    close = margins(freq, two_pole(freq, 300.0, 1e5, 2e7))
    assert close["phase_margin_deg"] < wide["phase_margin_deg"] - 20


def test_positive_feedback_fails():
    freq = grid()
    with pytest.raises(MeasureError):
        margins(freq, -two_pole(freq, 300.0, 1e5, 2e8))


def test_gain_below_one_fails():
    freq = grid()
    with pytest.raises(MeasureError):
        margins(freq, two_pole(freq, 0.5, 1e5, 2e8))


def bad_case(tmp_path, cut=None, garble=False):
    freq = grid()
    expected = two_pole(freq, 300.0, 1e5, 2e8)
    vx, vy, current = injections(freq, expected * 2, 1e3, 1e3)
    write(tmp_path / "voltage.txt", freq, [vx, vy])
    write(tmp_path / "current.txt", freq, [current])
    text = (tmp_path / "voltage.txt").read_text()
    if cut is not None:
        text = text[:cut]
    if garble:
        text = text.replace("e+", "x+", 1)
    (tmp_path / "voltage.txt").write_text(text)
    return run_script("loop_gain.py", "--voltage", str(tmp_path / "voltage.txt"),
                      "--current", str(tmp_path / "current.txt"), *GRID)


def test_truncated_at_a_line_fails(tmp_path):
    freq_lines = bad_case(tmp_path)
    assert freq_lines.returncode == 0
    text = (tmp_path / "voltage.txt").read_text()
    lines = text.splitlines(keepends=True)
    (tmp_path / "voltage.txt").write_text("".join(lines[:-10]))
    result = run_script("loop_gain.py", "--voltage", str(tmp_path / "voltage.txt"),
                        "--current", str(tmp_path / "current.txt"), *GRID)
    assert result.returncode != 0
    assert "points" in result.stderr


def test_truncated_mid_line_fails(tmp_path):
    result = bad_case(tmp_path, cut=-7)
    assert result.returncode != 0


def test_garbled_fails(tmp_path):
    result = bad_case(tmp_path, garble=True)
    assert result.returncode != 0


def test_missing_file_fails(tmp_path):
    result = run_script("loop_gain.py", "--voltage", str(tmp_path / "absent.txt"),
                        "--current", str(tmp_path / "absent.txt"), *GRID)
    assert result.returncode != 0
    assert "no such file" in result.stderr
