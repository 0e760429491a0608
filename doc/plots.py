#!/usr/bin/env python3
"""Datasheet plots and results tables (doc/results.rst) from signoff run folders."""
import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))

from noise_figure import noise_figure_db  # noqa: E402
from reading import MeasureError, band, check_grid, numbers, read_table, read_touchstone  # noqa: E402

BAND = (5.15e9, 5.85e9)
SWEEP = (0.1e9, 20e9, 1991)
NOISE_SWEEP = (5.15e9, 5.85e9, 71)
SOURCE_OHM = 50.0
LINEARITY_CORNERS = ("typical", "fast_cold")
MODEL_FIGURES = [
    ("model_s21_db", "S21 of the model (dB)"),
    ("lna_s21_db", "S21 of the transistors (dB)"),
    ("s21_error_db", "S21 error (dB)"),
    ("model_s11_db", "S11 of the model (dB)"),
    ("lna_s11_db", "S11 of the transistors (dB)"),
    ("model_nf_db", "NF of the model (dB)"),
    ("lna_nf_db", "NF of the transistors (dB)"),
    ("p1db_in_dbm", "input P1dB of the model (dBm)"),
]
LINEARITY_FIGURES = [
    ("gain_small_db", "small-signal gain (dB)"),
    ("p1db_in_dbm", "input P1dB (dBm)"),
    ("p1db_out_dbm", "output P1dB (dBm)"),
]
PUBLISHED = [
    ("gain (dB)", "14"),
    ("3 dB band (GHz)", "4.3 to 7"),
    ("noise figure (dB)", "below 3.2 from 4.3 to 7 GHz, 2.9 at best"),
    ("input match", "better than -10 dB from 5 to 7.6 GHz"),
    ("output match", "better than -5 dB above 4.5 GHz"),
    ("supply power", "17 mW from 1 V"),
]
DIGITS = {"dB": 2, "dBm": 2, "mW": 2, "uA": 2, "ns": 1, "GHz": 2, "": 3}
# the model's S21 error is a few thousandths of a dB, which two decimals would show as 0.00
FIGURE_DIGITS = {"model_s21": 4, "s21_error_db": 4}
COLORS = {"typical": "black", "slow_hot": "tab:red", "slow_cold": "tab:blue",
          "fast_cold": "tab:cyan", "fast_hot": "tab:orange"}
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
SAMPLE = re.compile(r"^(\w+) sample (\d+)$")


class DatasheetError(Exception):
    pass


def relative(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def number(value, unit, figure=None):
    digits = FIGURE_DIGITS.get(figure, DIGITS.get(unit, 3))
    return f"{value:.{digits}f}"


# configuration

def load_toml(path):
    if not path.is_file():
        raise DatasheetError(f"{relative(path)}: no such file")
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def specification(config):
    """Corners and rows of a configuration and of the files it includes, own rows marked."""
    top = load_toml(config)
    includes = top.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    parts = [(load_toml(ROOT / name), False) for name in includes] + [(top, True)]
    corners = [corner["name"] for part, _ in parts for corner in part.get("corner", [])]
    if not corners:
        raise DatasheetError(f"{relative(config)}: no corners")
    rows = []
    for part, own in parts:
        for spec in part.get("spec", []):
            if "." not in spec["figure"]:
                raise DatasheetError(f"row {spec['name']}: figure {spec['figure']} is not BENCH.NAME")
            bench, figure = spec["figure"].split(".", 1)
            rows.append({
                "name": spec["name"], "bench": bench, "figure": figure, "own": own,
                "min": spec.get("min"), "max": spec.get("max"), "unit": spec.get("unit", ""),
                "corners": spec.get("corners", corners), "samples": spec.get("samples", 0),
                "stretch": spec.get("stretch", False), "about": spec.get("about", ""),
            })
    return corners, rows


def limit_text(row):
    unit = f" {row['unit']}" if row["unit"] else ""
    words = []
    if row["min"] is not None:
        words.append(f"at least {row['min']:g}{unit}")
    if row["max"] is not None:
        words.append(f"at most {row['max']:g}{unit}")
    text = ", ".join(words)
    return text + " (stretch)" if row["stretch"] else text


# run folders

def printed_figures(folder):
    figures = {}
    for name in ("run.log", "post.log", "command.log"):
        path = folder / name
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = PRINTED.match(line)
            if not match:
                continue
            key, value = match.group(1), float(match.group(2))
            if key in figures and figures[key] != value:
                raise DatasheetError(f"{relative(folder)}: {key} is printed as {figures[key]:g} and {value:g}")
            figures[key] = value
    return figures


class Runs:
    """Run folders of one netlist, searched in the order given."""

    def __init__(self, netlist, folders):
        self.netlist = netlist
        self.folders = [Path(folder) for folder in folders]
        self.values = {}
        for folder in self.folders:
            if not folder.is_dir():
                raise DatasheetError(f"{folder}: no such folder")
            if not (folder / "spec").is_dir():
                raise DatasheetError(f"{folder}: no spec/ folder, so it is not a signoff run folder")
            self.check_netlist(folder)
            for key, value in read_values(folder / "spec" / "values.csv").items():
                self.values.setdefault(key, value)

    def check_netlist(self, folder):
        extracted = (folder / "netlists" / "lna_core.spice").is_file()
        if self.netlist == "extracted" and not extracted:
            raise DatasheetError(f"{folder}: netlists/lna_core.spice is missing, so the run is not of the extracted core")
        if self.netlist == "schematic" and extracted:
            raise DatasheetError(f"{folder}: the run holds an extracted lna_core, so it is not a schematic run")

    def corner_folders(self, bench, where):
        name = where.replace(" ", "_")
        return [folder / "spec" / bench / name for folder in self.folders if (folder / "spec" / bench / name).is_dir()]

    def file(self, bench, where, name):
        for folder in self.corner_folders(bench, where):
            if (folder / name).is_file():
                return folder / name
        raise DatasheetError(f"{self.netlist}: no {bench}/{where}/{name} in {self.names()}")

    def printed(self, bench, where, figure):
        for folder in self.corner_folders(bench, where):
            figures = printed_figures(folder)
            if figure in figures:
                return figures[figure]
        raise DatasheetError(f"{self.netlist}: {bench} at {where} prints no {figure} in {self.names()}")

    def row(self, row, where):
        """A row's figure from values.csv, or else as its bench printed it."""
        if (row["name"], where) in self.values:
            return self.values[(row["name"], where)]
        try:
            return self.printed(row["bench"], where, row["figure"])
        except DatasheetError:
            raise DatasheetError(f"{self.netlist}: no figure for row {row['name']} at {where} in values.csv "
                                 f"or the {row['bench']} logs of {self.names()}") from None

    def samples(self, row, where, count):
        values = []
        for index in range(1, count + 1):
            values.append(self.row(row, f"{where} sample {index}"))
        extra = [key for key in self.values if key[0] == row["name"] and SAMPLE.match(key[1])
                 and int(SAMPLE.match(key[1]).group(2)) > count]
        if extra:
            raise DatasheetError(f"{self.netlist}: row {row['name']} has more than {count} samples")
        return np.array(values)

    def names(self):
        parents = {}
        for folder in self.folders:
            parents.setdefault(relative(folder.parent), []).append(folder)
        return ", ".join(relative(folders[0]) if len(folders) == 1 else f"{parent}/ ({len(folders)} run folders)"
                         for parent, folders in parents.items())


def read_values(path):
    if not path.is_file():
        raise DatasheetError(f"{relative(path)}: no such file")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{relative(path)}: header {reader.fieldnames} is not row,where,value,unit,netlist")
        values = {}
        for number_, line in enumerate(reader, start=2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{relative(path)}:{number_}: value {line['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{relative(path)}:{number_}: value is not finite")
            values[(line["row"], line["where"])] = value
    return values


# files of the benches

def read_columns(path, header, grid=None):
    """A table with one header line of column names, as wrdata or the model bench write it."""
    if not path.is_file():
        raise DatasheetError(f"{relative(path)}: no such file")
    text = path.read_text()
    if not text.endswith("\n"):
        raise DatasheetError(f"{relative(path)}: last line is cut off")
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or lines[0].lstrip("#").split() != header:
        raise DatasheetError(f"{relative(path)}: first line is not the header {' '.join(header)}")
    try:
        table = np.array([numbers(line, len(header), f"{relative(path)}:{index + 2}")
                          for index, line in enumerate(lines[1:])])
        if table.size == 0:
            raise MeasureError(f"{relative(path)}: no data")
        if grid:
            check_grid(table[:, 0], *grid, relative(path))
    except MeasureError as error:
        raise DatasheetError(str(error)) from None
    return table


def sparameters(path):
    try:
        network = read_touchstone(str(path), *SWEEP)
    except MeasureError as error:
        raise DatasheetError(str(error)) from None
    s = network.s
    return {
        "freq": network.f,
        "s11": 20 * np.log10(np.abs(s[:, 0, 0])),
        "s21": 20 * np.log10(np.abs(s[:, 1, 0])),
        "s22": 20 * np.log10(np.abs(s[:, 1, 1])),
        "k": network.stability,
    }


def noise_curve(path):
    try:
        table = read_table(str(path), 2, *NOISE_SWEEP)
    except MeasureError as error:
        raise DatasheetError(str(error)) from None
    if np.any(table[:, 1] <= 0):
        raise DatasheetError(f"{relative(path)}: noise density is not positive")
    return table[:, 0], noise_figure_db(table[:, 1], SOURCE_OHM)


def three_db_band(freq, s21):
    peak = int(np.argmax(s21))
    floor = s21[peak] - 3
    low, high = peak, peak
    while low > 0 and s21[low - 1] >= floor:
        low -= 1
    while high < len(s21) - 1 and s21[high + 1] >= floor:
        high += 1
    if low == 0 or high == len(s21) - 1:
        raise DatasheetError("the 3 dB band of S21 reaches the end of the sweep")

    def crossing(inside, outside):
        return freq[outside] + (floor - s21[outside]) * (freq[inside] - freq[outside]) / (s21[inside] - s21[outside])

    return s21[peak], freq[peak], crossing(low, low - 1), crossing(high, high + 1)


def in_band_max(freq, values):
    try:
        inside = band(freq, *BAND, "band")
    except MeasureError as error:
        raise DatasheetError(str(error)) from None
    return float(np.max(values[inside]))


# reStructuredText

def heading(text):
    return [text, "~" * len(text), ""]


def escape(text):
    for mark in ("\\", "|", "*", "`"):
        text = text.replace(mark, "\\" + mark)
    return text


def table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        for index, cell in enumerate(row):
            if not str(cell):
                raise DatasheetError(f"empty cell in the table under {header[0]}, row {row[0]}")
            lines.append(("   * - " if index == 0 else "     - ") + escape(str(cell)))
    return lines + [""]


def figure(name, caption):
    return [f".. figure:: {name}", "   :width: 600px", "", f"   {caption}", ""]


def sources_line(runs, commit):
    whole, *others = runs[0][1].folders
    parts = [f"extracted {relative(whole)} (whole run, commit {commit})"]
    if others:
        parts.append(f"extracted {Runs('extracted', others).names()}")
    parts += [f"{role} {group.names()}" for role, group in runs[1:] if group]
    return f".. generated by doc/plots.py from {'; '.join(parts)}"


# plots

def plot_setup():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 8, "axes.grid": True, "grid.linewidth": 0.3, "lines.linewidth": 1.0})
    return pyplot


def shade(axes):
    axes.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="tab:green", alpha=0.12, linewidth=0)


def save(pyplot, chart, path):
    chart.tight_layout()
    chart.savefig(path, dpi=100, metadata={"Software": None})
    pyplot.close(chart)


def limit_line(axes, value):
    if value is not None:
        axes.hlines(value, BAND[0] / 1e9, BAND[1] / 1e9, color="tab:red", linewidth=1.2, linestyle="--")


def plot_sparameter(pyplot, curves, schematic, key, label, limit, path):
    chart, (near, wide) = pyplot.subplots(1, 2, figsize=(6, 4))
    for corner, curve in curves.items():
        freq = curve["freq"] / 1e9
        near.plot(freq, curve[key], color=COLORS.get(corner), label=corner)
        wide.plot(freq, curve[key], color=COLORS.get(corner), label=corner)
    if schematic is not None:
        freq = schematic["freq"] / 1e9
        near.plot(freq, schematic[key], color="grey", linestyle="--", label="typical, schematic")
        wide.plot(freq, schematic[key], color="grey", linestyle="--", label="typical, schematic")
    near.set_xlim(4, 7)
    inside = (curves["typical"]["freq"] >= 4e9) & (curves["typical"]["freq"] <= 7e9)
    values = np.concatenate([curve[key][inside] for curve in curves.values()])
    if limit is not None:
        values = np.append(values, limit)
    near.set_ylim(np.floor(values.min() / 2) * 2 - 1, np.ceil(values.max() / 2) * 2 + 1)
    limit_line(near, limit)
    wide.set_xscale("log")
    wide.set_xlim(0.1, 20)
    for axes in (near, wide):
        shade(axes)
        axes.set_xlabel("frequency (GHz)")
    near.set_ylabel(f"{label} (dB)")
    wide.legend(loc="best", fontsize=7)
    save(pyplot, chart, path)


def plot_noise(pyplot, curves, minimum, limit, path):
    chart, axes = pyplot.subplots(figsize=(6, 4))
    for corner, (freq, nf) in curves.items():
        axes.plot(freq / 1e9, nf, color=COLORS.get(corner), label=corner)
        axes.plot(minimum[corner][:, 0] / 1e9, minimum[corner][:, 2], color=COLORS.get(corner), linestyle=":")
    axes.plot([], [], color="grey", label="NF, noise bench")
    axes.plot([], [], color="grey", linestyle=":", label="NFmin, two-port")
    limit_line(axes, limit)
    bottom, top = axes.get_ylim()
    axes.set_ylim(np.floor(bottom * 2) / 2, top + 0.6)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("noise figure (dB)")
    axes.set_xlim(BAND[0] / 1e9, BAND[1] / 1e9)
    axes.legend(loc="upper center", fontsize=7, ncol=4)
    save(pyplot, chart, path)


def plot_k(pyplot, curves, path):
    chart, axes = pyplot.subplots(figsize=(6, 4))
    for corner, curve in curves.items():
        axes.plot(curve["freq"] / 1e9, curve["k"], color=COLORS.get(corner), label=corner)
    axes.axhline(1, color="tab:red", linewidth=0.8, linestyle="--")
    shade(axes)
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_ylim(0.5, 1000)
    axes.set_xlim(0.1, 20)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("Rollett K")
    axes.legend(loc="best", fontsize=7)
    save(pyplot, chart, path)


def plot_compression(pyplot, model, tones, linearity, path):
    chart, axes = pyplot.subplots(figsize=(6, 4))
    for corner, curve in model.items():
        axes.plot(curve[:, 0], curve[:, 1], color=COLORS.get(corner))
    for corner, points in tones.items():
        axes.plot(points[:, 0], points[:, 1], "o", markersize=3, color=COLORS.get(corner))
    for corner, (curve, _) in linearity.items():
        axes.plot(curve[:, 0], curve[:, 1], color=COLORS.get(corner), linestyle="--")
    for corner in sorted(set(model) | set(linearity), key=list(COLORS).index):
        axes.plot([], [], color=COLORS.get(corner), label=corner)
    if model:
        axes.plot([], [], color="grey", label="model")
    if tones:
        axes.plot([], [], "o", markersize=3, color="grey", label="transistors, model bench")
    netlists = sorted({netlist for _, netlist in linearity.values()})
    if linearity:
        axes.plot([], [], color="grey", linestyle="--", label=f"transistors, sweep ({', '.join(netlists)})")
    axes.set_xlabel("input power (dBm)")
    axes.set_ylabel("gain at 5.5 GHz (dB)")
    axes.legend(loc="lower left", fontsize=7)
    save(pyplot, chart, path)


def plot_step(pyplot, high, low, package_high, package_low, path):
    """S21 in both modes at every corner, on the bench feed and in the package."""
    chart, (bench, package) = pyplot.subplots(1, 2, figsize=(6, 4), sharey=True)
    for axes, modes in ((bench, (high, low)), (package, (package_high, package_low))):
        for mode, style in zip(modes, ("-", "--")):
            for corner, curve in mode.items():
                axes.plot(curve["freq"] / 1e9, curve["s21"], color=COLORS.get(corner), linestyle=style)
        shade(axes)
        axes.set_xlim(4, 7)
        axes.set_xlabel("frequency (GHz)")
    every = [curve for mode in (high, low, package_high, package_low) for curve in mode.values()]
    values = np.concatenate([curve["s21"][(curve["freq"] >= 4e9) & (curve["freq"] <= 7e9)] for curve in every])
    # room below the low-gain curves for the legend
    bench.set_ylim(np.floor(values.min() / 5) * 5 - 5, np.ceil(values.max() / 5) * 5)
    bench.set_title("bench feed", fontsize=8)
    package.set_title("package", fontsize=8)
    bench.set_ylabel("S21 (dB)")
    for corner in high:
        package.plot([], [], color=COLORS.get(corner), label=corner)
    package.plot([], [], color="grey", label="high gain")
    package.plot([], [], color="grey", linestyle="--", label="low gain")
    package.legend(loc="lower center", fontsize=6, ncol=3)
    save(pyplot, chart, path)


def plot_settling(pyplot, envelopes, levels, path):
    """The gain over a sliding cycle of the tone through both edges of low_gain, at every corner."""
    chart, axes = pyplot.subplots(figsize=(6, 4))
    for corner, curve in envelopes.items():
        axes.plot(curve[:, 0] * 1e9, curve[:, 1], color=COLORS.get(corner), label=corner)
        for level in levels[corner]:
            axes.axhspan(level - 1, level + 1, color=COLORS.get(corner), alpha=0.08, linewidth=0)
    from matplotlib.patches import Patch
    handles, _ = axes.get_legend_handles_labels()
    handles.append(Patch(color="grey", alpha=0.3, label="within 1 dB of the settled gain"))
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("gain over one cycle at 5.5 GHz (dB)")
    axes.legend(handles=handles, loc="center right", fontsize=7)
    save(pyplot, chart, path)


# assembly

def band_limit(rows, prefix):
    for row in rows:
        if row["bench"] in ("sp", "noise") and row["figure"].startswith(prefix) and not row["stretch"]:
            return row["min"] if row["min"] is not None else row["max"]
    return None


def netlist_of(folder):
    return "extracted" if (Path(folder) / "netlists" / "lna_core.spice").is_file() else "schematic"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", nargs="+", required=True,
                        help="run folders on the extracted core, the whole run first; later ones add what it lacks")
    parser.add_argument("--schematic", nargs="+", default=[], help="run folders of design/schematic.toml")
    parser.add_argument("--model", nargs="+", default=[], help="run folders that hold the model bench")
    parser.add_argument("--linearity", nargs="+", default=[], help="run folders that hold the linearity bench")
    parser.add_argument("--commit", required=True, help="commit of the runs")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "lna.toml"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    try:
        build(args)
    except DatasheetError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


def build(args):
    if not re.fullmatch(r"[0-9a-f]{7,40}", args.commit):
        raise DatasheetError(f"commit {args.commit!r} is not an abbreviated or full hash")
    out = Path(args.out)
    corners, rows = specification(Path(args.config))
    extracted = Runs("extracted", args.run)
    schematic = Runs("schematic", args.schematic) if args.schematic else None
    model_folders = list(args.model) + [folder for folder in args.run if (Path(folder) / "spec" / "model").is_dir()]
    model = Runs("extracted", model_folders) if model_folders else extracted
    linearity = [Runs(netlist_of(folder), [folder]) for folder in args.linearity]

    model_rows = {row["name"] for row in rows if row["bench"] == "model"}
    model_given = bool(model_folders) or any(key[0] in model_rows for key in extracted.values)
    if model_rows and not model_given:
        print(f"plots: note: rows {', '.join(sorted(model_rows))} are left out, "
              "because no model bench folder was given", file=sys.stderr)
        rows = [row for row in rows if row["bench"] != "model"]

    lines = [sources_line([("extracted", extracted), ("schematic", schematic), ("model", model if model_folders else None)]
                          + [(f"linearity ({group.netlist})", group) for group in linearity], args.commit), ""]
    lines += introduction(extracted, schematic, model, model_folders, linearity, args.commit)
    lines += rows_table(rows, corners)
    lines += corner_table(rows, extracted, schematic, model if model_given else None)
    lines += mismatch_table(rows, extracted, schematic)
    lines += supply_table(rows, extracted)

    curves = {corner: sparameters(extracted.file("sp", corner, "lna.s2p")) for corner in corners}
    noise = {corner: noise_curve(extracted.file("noise", corner, "noise.txt")) for corner in corners}
    minimum = {corner: read_columns(extracted.file("sp", corner, "noise_sp.txt"), ["frequency", "nf_db", "nfmin_db"],
                                    NOISE_SWEEP) for corner in corners}
    lines += unjudged_table(corners, extracted, curves)
    lines += published_table(corners[0], extracted, curves, noise)

    compression = {}
    if model_given:
        lines += model_table(corners, model)
        compression["model"] = {corner: read_columns(model.file("model", corner, "model_compression.txt"),
                                                     ["pin_dbm", "gain_db"]) for corner in corners}
        compression["tones"] = {corner: read_columns(model.file("model", corner, "lna_tones.txt"),
                                                     ["pin_dbm", "gain_db"]) for corner in corners}
    else:
        compression["model"], compression["tones"] = {}, {}
    compression["linearity"] = {}
    if linearity:
        lines += linearity_table(linearity)
        for corner in LINEARITY_CORNERS:
            group = linearity_run(linearity, corner)
            curve = read_columns(group.file("linearity", corner, "compression.txt"), ["pin_dbm", "gain_db"])
            compression["linearity"][corner] = (curve, group.netlist)
    else:
        print("plots: note: the transistor compression is left out, because no linearity folder was given",
              file=sys.stderr)

    pyplot = plot_setup()
    typical_schematic = sparameters(schematic.file("sp", "typical", "lna.s2p")) if schematic else None
    for key, label in (("s21", "S21"), ("s11", "S11"), ("s22", "S22")):
        plot_sparameter(pyplot, curves, typical_schematic, key, label, band_limit(rows, f"{key}_"), out / f"{key}.png")
    plot_noise(pyplot, noise, minimum, band_limit(rows, "nf_"), out / "nf.png")
    plot_k(pyplot, curves, out / "rollett_k.png")
    step_curves = [{corner: sparameters(extracted.file(bench, corner, name)) for corner in corners}
                   for bench, name in (("step", "lna_high.s2p"), ("step", "lna_low.s2p"),
                                       ("package_step", "lna_high.s2p"), ("package_step", "lna_low.s2p"))]
    plot_step(pyplot, *step_curves, out / "step.png")
    envelopes = {corner: read_columns(extracted.file("function", corner, "step_envelope.txt"), ["ends", "envelope"])
                 for corner in corners}
    levels = {corner: (extracted.printed("function", corner, "gain_db"),
                       extracted.printed("function", corner, "gain_low_db")) for corner in corners}
    plot_settling(pyplot, envelopes, levels, out / "settling.png")
    compression_png = out / "compression.png"
    if compression["model"] or compression["linearity"]:
        plot_compression(pyplot, compression["model"], compression["tones"], compression["linearity"], compression_png)
    elif compression_png.exists():
        compression_png.unlink()
        print(f"plots: note: removed {relative(compression_png)}, since nothing to plot in it was given",
              file=sys.stderr)

    lines += plots_section(bool(schematic), compression_png.exists(), args.commit)
    (out / "results.rst").write_text("\n".join(lines).rstrip() + "\n")


# tables

def introduction(extracted, schematic, model, model_folders, linearity, commit):
    whole, *others = extracted.folders
    lines = [f"The tables and plots below are generated by doc/plots.py. Extracted figures come from the whole run "
             f"of commit {commit} in {relative(whole)}, with the extracted core (lna_core) and the schematic coils "
             "and pads of ip/lna.sp."]
    if others:
        lines.append(f"Figures that the whole run lacks come from {Runs('extracted', others).names()}, runs of "
                     "single benches on the same extracted core.")
    if schematic:
        lines.append(f"Schematic figures come from {schematic.names()}, runs of design/schematic.toml, which "
                     "simulates the blocks of ip/ as schematic with no wire loads.")
    if model_folders:
        lines.append(f"Model figures come from the model bench in {model.names()}, which fits the Verilog-A model to "
                     "the extracted core at each corner.")
    if linearity:
        names = " and ".join(f"{group.names()} ({group.netlist})" for group in linearity)
        lines.append(f"Transistor compression comes from the linearity bench in {names}.")
    return [" ".join(lines), ""]


def rows_table(rows, corners):
    body = []
    for row in rows:
        name = row["name"] + (" (own row)" if row["own"] else "")
        where = "every corner" if row["corners"] == corners else ", ".join(row["corners"])
        if row["samples"]:
            where += f", {row['samples']} mismatch samples"
        body.append([name, row["about"], limit_text(row), where])
    return heading("Rows") + table(["Row", "Definition", "Limit", "Corners"], body, [14, 50, 18, 18])


def corner_table(rows, extracted, schematic, model):
    body = []
    for row in rows:
        source = model if row["bench"] == "model" else extracted
        unit = f" ({row['unit']})" if row["unit"] else ""
        worst = np.min if row["min"] is not None else np.max
        for corner in row["corners"]:
            if row["samples"]:
                where = f"{corner}, worst of {row['samples']} samples"
                value = number(worst(source.samples(row, corner, row["samples"])), row["unit"], row["name"])
                other = (number(worst(schematic.samples(row, corner, row["samples"])), row["unit"], row["name"])
                         if schematic else "")
            else:
                where = corner
                value = number(source.row(row, corner), row["unit"], row["name"])
                other = ""
                if schematic and row["bench"] == "model":
                    try:
                        other = number(schematic.row(row, corner), row["unit"], row["name"])
                    except DatasheetError:
                        other = "not run"
                elif schematic and not schematic.corner_folders(row["bench"], corner):
                    # make schematic runs a subset of the benches; a bench it left out has no folder
                    other = "not run"
                elif schematic:
                    other = number(schematic.row(row, corner), row["unit"], row["name"])
            body.append([row["name"] + unit, where, value, other])
    header = ["Row", "Corner", "Extracted"] + (["Schematic"] if schematic else [])
    body = [line if schematic else line[:3] for line in body]
    lines = heading("Figures at every corner")
    if model:
        lines += ["The model rows are judged on the model fitted to the extracted core, and their figures stand in "
                  "the extracted column.", ""]
    return lines + table(header, body)


def mismatch_table(rows, extracted, schematic):
    body = []
    for row in rows:
        if not row["samples"]:
            continue
        for corner in row["corners"]:
            for group in [extracted] + ([schematic] if schematic else []):
                values = group.samples(row, corner, row["samples"])
                unit = row["unit"]
                body.append([f"{row['name']} ({unit})", group.netlist, len(values), number(values.min(), unit),
                             number(values.max(), unit), number(values.mean(), unit),
                             number(values.std(ddof=1), unit)])
    if not body:
        return []
    lines = heading("Mismatch")
    lines += ["Sigma is the sample standard deviation over the fixed-seed samples at the typical corner.", ""]
    return lines + table(["Row", "Netlist", "Samples", "Least", "Greatest", "Mean", "Sigma"], body)


def row_corners(rows, bench, figure):
    for row in rows:
        if row["bench"] == bench and row["figure"] == figure and not row["samples"]:
            return row["corners"]
    raise DatasheetError(f"no row judges {bench}.{figure}")


def supply_table(rows, extracted):
    body = []
    for corner in row_corners(rows, "power", "power_mw"):
        body.append(["on (pd low)", corner, f"{extracted.printed('power', corner, 'supply_ma'):.2f} mA",
                     f"{extracted.printed('power', corner, 'iref_ua'):.1f} uA",
                     f"{extracted.printed('power', corner, 'power_mw'):.2f} mW"])
    for corner in row_corners(rows, "pd", "pd_current_ua"):
        body.append(["power-down (pd high)", corner, f"{extracted.printed('pd', corner, 'pd_supply_ua'):.2f} uA",
                     f"{extracted.printed('pd', corner, 'pd_iref_ua'):.2f} uA",
                     f"{extracted.printed('pd', corner, 'pd_current_ua'):.2f} uA"])
    text = heading("Supply currents")
    text += ["The currents are those of the extracted core at the corners of the power and pd_current rows. The "
             "total is the power drawn through vdd and iref when on, and the current into both when powered "
             "down.", ""]
    return text + table(["Mode", "Corner", "Into vdd", "Into iref", "Total"], body)


def unjudged_table(corners, extracted, curves):
    lines = {
        "S12, highest in band (dB)": [],
        "S22, highest in band (dB)": [],
        "S21 peak (dB)": [],
        "S21 3 dB band (GHz)": [],
        "NF at 5.5 GHz, noise bench (dB)": [],
        "NF at 5.5 GHz, two-port (dB)": [],
        "NFmin at 5.5 GHz, two-port (dB)": [],
        "settled supply current (mA)": [],
        "wake-up after pd falls (ns)": [],
    }
    for corner in corners:
        curve = curves[corner]
        peak, _, low, high = three_db_band(curve["freq"], curve["s21"])
        lines["S12, highest in band (dB)"].append(number(extracted.printed("sp", corner, "s12_max_db"), "dB"))
        lines["S22, highest in band (dB)"].append(number(in_band_max(curve["freq"], curve["s22"]), "dB"))
        lines["S21 peak (dB)"].append(number(peak, "dB"))
        lines["S21 3 dB band (GHz)"].append(f"{low / 1e9:.2f} to {high / 1e9:.2f}")
        lines["NF at 5.5 GHz, noise bench (dB)"].append(number(extracted.printed("noise", corner, "nf_mid_db"), "dB"))
        lines["NF at 5.5 GHz, two-port (dB)"].append(number(extracted.printed("sp", corner, "nf_sp_db"), "dB"))
        lines["NFmin at 5.5 GHz, two-port (dB)"].append(number(extracted.printed("sp", corner, "nfmin_db"), "dB"))
        lines["settled supply current (mA)"].append(f"{extracted.printed('function', corner, 'settled_ma'):.2f}")
        lines["wake-up after pd falls (ns)"].append(f"{extracted.printed('function', corner, 'wake_ns'):.1f}")
    text = heading("Figures without a limit")
    text += ["These figures are from the extracted core and gate nothing. The two-port noise figures come from "
             "ngspice's noise analysis in the sp bench, converted from the circuit temperature to 290 K. The "
             "function bench gives the settled supply current from its operating point and the wake-up as the last "
             "time the supply current leaves 1% of it.", ""]
    return text + table(["Figure"] + corners, [[name] + values for name, values in lines.items()])


def published_table(typical, extracted, curves, noise):
    curve = curves[typical]
    _, _, low, high = three_db_band(curve["freq"], curve["s21"])
    least = -in_band_max(curve["freq"], -curve["s21"])
    nf = noise[typical][1]
    ours = [
        f"{least:.1f} to {in_band_max(curve['freq'], curve['s21']):.1f} in band",
        f"{low / 1e9:.2f} to {high / 1e9:.2f}",
        f"{nf.min():.2f} to {nf.max():.2f} in band",
        f"{in_band_max(curve['freq'], curve['s11']):.1f} dB or better in band",
        f"{in_band_max(curve['freq'], curve['s22']):.1f} dB or better in band",
        f"{extracted.printed('power', typical, 'power_mw'):.2f} mW from 1.2 V",
    ]
    body = [[name, published, mine] for (name, published), mine in zip(PUBLISHED, ours)]
    text = heading("Against the published design")
    text += ["The published column is measured (\"A Miniature 4.3-7-GHz, 1-V CMOS LNA with Helical Inductors\", "
             f"section III and Table 1). The lna column is simulated on the extracted core at {typical}.", ""]
    return text + table(["Figure", "Published", "lna"], body)


def model_table(corners, model):
    body = [[label] + [number(model.printed("model", corner, name), "dB", name) for corner in corners]
            for name, label in MODEL_FIGURES]
    text = heading("Model against transistors")
    text += ["The model bench fits the Verilog-A model to the extracted core at each corner and compares the two "
             "at 5.5 GHz.", ""]
    return text + table(["Figure"] + corners, body)


def linearity_run(linearity, corner):
    for group in linearity:
        if group.corner_folders("linearity", corner):
            return group
    raise DatasheetError(f"linearity: no run at {corner} in {', '.join(group.names() for group in linearity)}")


def linearity_table(linearity):
    body = []
    for name, label in LINEARITY_FIGURES:
        cells = []
        for corner in LINEARITY_CORNERS:
            group = linearity_run(linearity, corner)
            cells.append(number(group.printed("linearity", corner, name), "dB"))
        body.append([label] + cells)
    netlists = sorted({group.netlist for group in linearity})
    text = heading("Compression of the transistors")
    text += [f"The linearity bench sweeps the input power of a 5.5 GHz tone on the {' and '.join(netlists)} "
             "netlist.", ""]
    return text + table(["Figure"] + list(LINEARITY_CORNERS), body)


def plots_section(with_schematic, with_compression, commit):
    source = f"extracted core, commit {commit}"
    dashed = ", the typical schematic dashed" if with_schematic else ""
    text = heading("Plots")
    for name, label in (("s21", "S21"), ("s11", "S11"), ("s22", "S22")):
        text += figure(f"{name}.png", f"{label} at every corner from 4 to 7 GHz and from 0.1 to 20 GHz, "
                                      f"the band shaded ({source}{dashed}).")
    text += figure("nf.png", f"Noise figure from the noise bench and NFmin from the two-port analysis at every "
                             f"corner ({source}).")
    text += figure("rollett_k.png", f"Rollett K from 0.1 to 20 GHz at every corner ({source}).")
    text += figure("step.png", f"S21 in high gain (solid) and low gain (dashed) at every corner, on the step bench's "
                               f"feed and in the package of the package step bench ({source}).")
    text += figure("settling.png", f"Gain of the -30 dBm tone at 5.5 GHz over a sliding cycle while low_gain falls at "
                                   f"6 ns and rises at 16 ns, function bench, at every corner, with the band of 1 dB "
                                   f"about each mode's settled gain shaded ({source}).")
    if with_compression:
        text += figure("compression.png", "Gain at 5.5 GHz against input power, the model at every corner and the "
                                          "transistors where their runs were given.")
    return text


if __name__ == "__main__":
    sys.exit(main())
