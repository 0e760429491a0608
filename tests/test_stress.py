import os

import pytest

from conftest import CASES, run_script

SWEEP = os.path.join(CASES, "stress_sweep.txt")


def measure(path, *extra):
    result = run_script("stress.py", "--file", str(path), *extra)
    assert result.returncode == 0, result.stderr
    levels, words = {}, {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, _, value = line.partition(" = ")
            levels[name] = float(value)
        else:
            name, _, value = line.partition(": ")
            words[name] = value
    return levels, words


def swap_columns(source, target, one, other):
    with open(source) as handle:
        lines = handle.read().splitlines()
    header = lines[1].split()
    a, b = header.index(one), header.index(other)
    out = lines[:2]
    for line in lines[2:]:
        fields = line.split()
        if len(fields) == len(header):
            fields[a], fields[b] = fields[b], fields[a]
        out.append(" ".join(fields))
    with open(target, "w") as handle:
        handle.write("\n".join(out) + "\n")
    return target


def test_crossings_interpolated_between_levels():
    levels, words = measure(SWEEP)
    assert levels["m2_vds_dbm"] == pytest.approx(-24.5, abs=1e-6)
    assert levels["m2_vdb_dbm"] == pytest.approx(-22.5, abs=1e-6)
    assert levels["m2_vgd_dbm"] == pytest.approx(-20.0, abs=1e-6)
    for name in ("m1_vds", "m1_vgd", "m1_vgs", "m1_vdb", "m2_vgs"):
        assert words[name] == "above -20 dBm"
    assert words["first"] == "m2_vds"


def test_limit_is_used():
    levels, _ = measure(SWEEP, "--limit", "1.5")
    assert levels["m2_vds_dbm"] == pytest.approx(-25.5, abs=1e-6)
    assert levels["m2_vdb_dbm"] == pytest.approx(-23.75, abs=1e-6)


def test_first_follows_the_lower_level_in_both_orders(tmp_path):
    swapped = swap_columns(SWEEP, tmp_path / "swapped.txt", "m2_vds", "m2_vdb")
    levels, words = measure(swapped)
    assert levels["m2_vdb_dbm"] == pytest.approx(-24.5, abs=1e-6)
    assert levels["m2_vds_dbm"] == pytest.approx(-22.5, abs=1e-6)
    assert words["first"] == "m2_vdb"

    moved = swap_columns(SWEEP, tmp_path / "moved.txt", "m2_vds", "m1_vds")
    levels, words = measure(moved)
    assert levels["m1_vds_dbm"] == pytest.approx(-24.5, abs=1e-6)
    assert words["first"] == "m1_vds"


def test_reached_at_the_first_level(tmp_path):
    with open(SWEEP) as handle:
        text = handle.read()
    path = tmp_path / "low.txt"
    path.write_text(text.replace("\n-30 1.200000", "\n-30 1.700000", 1))
    _, words = measure(path)
    assert words["m1_vds"] == "below -30 dBm"
    assert words["first"] == "m1_vds"


def broken_copies(tmp_path):
    with open(SWEEP) as handle:
        text = handle.read()
    lines = text.splitlines()
    cases = {
        "cut_at_line": "\n".join(lines[:8]) + "\n",
        "cut_mid_line": text[: text.index(lines[8]) + 20],
        "garbled": text.replace(lines[5].split()[5], "1.2x0000", 1),
        "no_header": "\n".join(lines[:1] + lines[2:]) + "\n",
        "empty": "\n".join(lines[:2] + ["end"]) + "\n",
        "falling": text.replace("\n-25 ", "\n-35 ", 1),
        "uneven": text.replace("\n-20 ", "\n-19 ", 1),
        "negative": text.replace(lines[4].split()[2], "-0.700000", 1),
    }
    paths = {}
    for name, content in cases.items():
        path = tmp_path / f"{name}.txt"
        path.write_text(content)
        paths[name] = path
    return paths


@pytest.mark.parametrize("name", ["cut_at_line", "cut_mid_line", "garbled", "no_header", "empty",
                                  "falling", "uneven", "negative"])
def test_broken_table_fails(tmp_path, name):
    result = run_script("stress.py", "--file", str(broken_copies(tmp_path)[name]))
    assert result.returncode != 0
    assert "stress:" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run_script("stress.py", "--file", str(tmp_path / "absent.txt"))
    assert result.returncode != 0
    assert "no such file" in result.stderr


SWITCHES = os.path.join(CASES, "stress_sweep_switches.txt")


def test_switch_columns_are_judged():
    levels, words = measure(SWITCHES)
    assert levels["switch1_vds_dbm"] == pytest.approx(-6.0, abs=1e-6)
    assert levels["m2_vds_dbm"] == pytest.approx(-4.0, abs=1e-6)
    assert words["switch2_vgd"] == "above -4 dBm"
    assert words["first"] == "switch1_vds"


def test_first_between_a_switch_and_m2_in_both_orders(tmp_path):
    swapped = swap_columns(SWITCHES, tmp_path / "swapped.txt", "switch1_vds", "m2_vds")
    levels, words = measure(swapped)
    assert levels["m2_vds_dbm"] == pytest.approx(-6.0, abs=1e-6)
    assert levels["switch1_vds_dbm"] == pytest.approx(-4.0, abs=1e-6)
    assert words["first"] == "m2_vds"


def test_switch_table_with_a_column_missing_fails(tmp_path):
    with open(SWITCHES) as handle:
        lines = handle.read().splitlines()
    cut = [" ".join(line.split()[:-1]) if index > 0 and line != "end" else line
           for index, line in enumerate(lines)]
    path = tmp_path / "short.txt"
    path.write_text("\n".join(cut) + "\n")
    result = run_script("stress.py", "--file", str(path))
    assert result.returncode != 0
    assert "no header" in result.stderr


def test_switch_table_garbled_value_fails(tmp_path):
    with open(SWITCHES) as handle:
        text = handle.read()
    path = tmp_path / "garbled.txt"
    path.write_text(text.replace("0.030000", "0.03o000", 1))
    result = run_script("stress.py", "--file", str(path))
    assert result.returncode != 0
    assert "stress:" in result.stderr
