import math

import numpy as np
import pytest

from conftest import figures, run_script

F1, F2 = 5.50e9, 5.52e9
SETTLE, WINDOW, WINDOWS, STEP = 10e-9, 50e-9, 2, 10e-12
LEVELS = (-35.0, -30.0)


def source_amplitude(pin_dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (pin_dbm / 10))


def write_run(folder, iip3=(-5.0, -7.0), gains=(1.0, 0.8), product_power=3.0, drift=0.0,
              levels=LEVELS, tones=(F1, F2), windows=WINDOWS):
    """Two-tone waveforms of a memoryless amplifier with a known intercept on each side.

    iip3 gives the intercept of 2f1 - f2 and of 2f2 - f1 in dBm, gains the voltage gain from the
    source to rf_out at f1 and f2, and each product grows as the source amplitude to product_power.
    drift makes the products grow by that fraction per ns, so the run never settles.
    """
    f1, f2 = tones
    stop = SETTLE + windows * WINDOW
    time = np.arange(int(round(stop / STEP)) + 1) * STEP
    rows = ["level pin_dbm f1_hz f2_hz settle_s window_s windows"]
    for index, pin in enumerate(levels):
        amplitude = source_amplitude(pin)
        source = amplitude * (np.sin(2 * np.pi * f1 * time) + np.sin(2 * np.pi * f2 * time))
        output = 0.01 + 0.2 * np.exp(-time / 1e-9) * np.sin(2 * np.pi * 5.3e9 * time)
        for frequency, gain, phase in ((f1, gains[0], 0.3), (f2, gains[1], -1.1)):
            output += gain * amplitude / 2 * np.cos(2 * np.pi * frequency * time + phase)
        for frequency, gain, intercept, phase in ((2 * f1 - f2, gains[0], iip3[0], 0.7),
                                                   (2 * f2 - f1, gains[1], iip3[1], 2.0)):
            ratio = (amplitude / source_amplitude(intercept)) ** (product_power - 1)
            output += gain * amplitude / 2 * ratio * (1 + drift * time / 1e-9) * np.cos(
                2 * np.pi * frequency * time + phase)
        output += 1e-3 * amplitude * np.cos(2 * np.pi * 2 * f1 * time)
        np.savetxt(folder / f"two_tone_{index}.txt", np.column_stack([time, source, output]),
                   fmt="%.10e", header="time v(source) v(rf_out)", comments=" ")
        rows.append(f"{index} {pin:g} {f1:.6E} {f2:.6E} {SETTLE:g} {WINDOW:g} {windows}")
    (folder / "two_tone_levels.txt").write_text("\n".join(rows) + "\n")
    return folder


def measure(folder):
    result = run_script("iip3.py", "--folder", str(folder))
    assert result.returncode == 0, result.stderr
    return result, figures("\n".join(line for line in result.stdout.splitlines() if " = " in line))


def failure(folder):
    result = run_script("iip3.py", "--folder", str(folder))
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("iip3: ")
    return result.stderr


def test_known_intercepts(tmp_path):
    _, result = measure(write_run(tmp_path))
    assert result["iip3_lower_dbm"] == pytest.approx(-5.0, abs=0.01)
    assert result["iip3_upper_dbm"] == pytest.approx(-7.0, abs=0.01)
    assert result["iip3_dbm"] == pytest.approx(-7.0, abs=0.01)

    # transducer gain 20 log10(2 vout / vsource) of the two tones, 0 and -1.94 dB
    gain = (0 + 20 * math.log10(0.8)) / 2
    assert result["gain_db"] == pytest.approx(gain, abs=0.01)
    assert result["oip3_dbm"] == pytest.approx(-7.0 + gain, abs=0.02)
    assert result["lower_slope"] == pytest.approx(3.0, abs=0.005)
    assert result["upper_slope"] == pytest.approx(3.0, abs=0.005)
    assert result["f1_slope"] == pytest.approx(1.0, abs=0.005)


def test_worse_side_in_either_order(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    _, first = measure(write_run(tmp_path / "a", iip3=(-9.0, -4.0)))
    _, second = measure(write_run(tmp_path / "b", iip3=(-4.0, -9.0)))
    assert first["iip3_dbm"] == pytest.approx(-9.0, abs=0.01)
    assert second["iip3_dbm"] == pytest.approx(-9.0, abs=0.01)
    assert first["iip3_lower_dbm"] == pytest.approx(-9.0, abs=0.01)
    assert second["iip3_upper_dbm"] == pytest.approx(-9.0, abs=0.01)


def test_tones_out_of_order_are_refused(tmp_path):
    folder = write_run(tmp_path)
    levels = (folder / "two_tone_levels.txt").read_text()
    text = levels.replace(f"{F1:.6E} {F2:.6E}", f"{F2:.6E} {F1:.6E}")
    (folder / "two_tone_levels.txt").write_text(text)
    assert "not f1 < f2" in failure(folder)


def test_levels_are_printed(tmp_path):
    output, _ = measure(write_run(tmp_path))
    lines = [line for line in output.stdout.splitlines() if line.startswith("level ")]
    assert len(lines) == 2
    assert lines[0].startswith("level -35.00 dBm")


def test_second_order_products_fail_the_slope(tmp_path):
    assert "third-order region" in failure(write_run(tmp_path, product_power=2.0))


def test_unsettled_run_fails(tmp_path):
    assert "not settled" in failure(write_run(tmp_path, drift=0.01))


def test_window_must_hold_whole_periods(tmp_path):
    assert "whole number" in failure(write_run(tmp_path, tones=(5.49e9, 5.51e9)))


def test_one_window_is_refused(tmp_path):
    assert "two windows" in failure(write_run(tmp_path, windows=1))


def test_one_level_is_refused(tmp_path):
    assert "at least two" in failure(write_run(tmp_path, levels=(-35.0,)))


def test_source_level_is_checked(tmp_path):
    folder = write_run(tmp_path)
    text = (folder / "two_tone_levels.txt").read_text().replace("\n1 -30 ", "\n1 -24 ")
    (folder / "two_tone_levels.txt").write_text(text)
    assert "source tone f1" in failure(folder)


@pytest.mark.parametrize("damage, message", [
    ("cut_at_line", "ends at"),
    ("cut_mid_line", "cut off"),
    ("garbled", "not a number"),
    ("columns", "columns"),
    ("empty", "no data"),
    ("missing", "no such file"),
])
def test_damaged_waveform_fails(tmp_path, damage, message):
    folder = write_run(tmp_path)
    path = folder / "two_tone_1.txt"
    text = path.read_text()
    lines = text.splitlines(keepends=True)
    if damage == "cut_at_line":
        path.write_text("".join(lines[:-100]))
    elif damage == "cut_mid_line":
        path.write_text(text[:-15])
    elif damage == "garbled":
        path.write_text(text.replace(lines[3000].split()[2], "3.1e-0x", 1))
    elif damage == "columns":
        path.write_text(text.replace("v(rf_out)", "v(out)", 1))
    elif damage == "empty":
        path.write_text("")
    else:
        path.unlink()
    assert message in failure(folder)


@pytest.mark.parametrize("damage, message", [
    ("cut_at_line", "at least two"),
    ("cut_mid_line", "cut off"),
    ("garbled", "not a number"),
    ("short_row", "fields"),
    ("missing", "no such file"),
])
def test_damaged_levels_table_fails(tmp_path, damage, message):
    folder = write_run(tmp_path)
    path = folder / "two_tone_levels.txt"
    text = path.read_text()
    lines = text.splitlines(keepends=True)
    if damage == "cut_at_line":
        path.write_text("".join(lines[:-1]))
    elif damage == "cut_mid_line":
        path.write_text(text[:-3])
    elif damage == "garbled":
        path.write_text(text.replace("-30", "-3O", 1))
    elif damage == "short_row":
        path.write_text("".join(lines[:-1]) + " ".join(lines[-1].split()[:-1]) + "\n")
    else:
        path.unlink()
    assert message in failure(folder)
