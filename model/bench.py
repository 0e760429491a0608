#!/usr/bin/env python3
"""Fits the lna model to the transistors at one corner and simulates the fitted model."""
import glob
import json
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from fit import (LOW_SUFFIX, TONE_HZ, FitError, available_dbm, compression_point, fit,  # noqa: E402
                 join_modes, read_tone, read_value, source_amplitude, tone_amplitude)
from noise_figure import check_resistor_noise, noise_figure_db  # noqa: E402
from reading import MeasureError, band, read_table, read_touchstone  # noqa: E402

MODEL_OSDI = os.path.join(ROOT, "build", "model", "lna.osdi")
BAND = (5.15e9, 5.85e9, 71)
TONES_DBM = (-40.0, -22.0, -18.0)
SWEEP_DBM = np.arange(-40.0, 0.25, 0.5)

# low gain compresses in stage 1, a few dB above the high-gain point, so its one strong tone sits
# at the top of its input range and its sweep runs higher
TONES_LOW_DBM = (-40.0, -10.0)
SWEEP_LOW_DBM = np.arange(-40.0, 10.25, 0.5)

SETTLE = 3e-9
CYCLES = 22
STOP = SETTLE + CYCLES / TONE_HZ

FEED = """.include {root}/bench/supply.sp
.include {root}/bench/iref_source.sp

vsupply supply 0 {{vdd}}
xfeed supply feed supply_feed
vmeter feed vdd 0
xground_ls1 vss_ls1 0 ground_feed
xground_in vss_in 0 ground_feed
xground vss 0 ground_feed
xground_supply vss_supply 0 ground_feed
xreference iref supply 0 iref_source
vpd pd_source 0 0
rpd pd_source pd 1k
vlow_gain low_gain 0 {low_gain}
"""

LNA = "xdut rf_in rf_out vdd vss_ls1 vss_in vss vss_supply iref pd low_gain lna"


class Bench:
    """Decks and runs in one folder, with the corner's header and the cells' netlist."""

    def __init__(self, folder, header, netlist=None):
        self.folder = folder
        self.header = header
        self.netlist = netlist

    def spiceinit(self, model_osdi=MODEL_OSDI):
        kit = os.environ.get("PDK_ROOT")
        if not kit:
            raise FitError("PDK_ROOT is not set")
        libraries = sorted(glob.glob(os.path.join(kit, "ihp-sg13g2", "libs.tech", "ngspice", "osdi", "*.osdi")))
        if not libraries:
            raise FitError(f"no .osdi files of the kit under {kit}")
        if not os.path.isfile(model_osdi):
            raise FitError(f"{model_osdi} is missing: run 'make model'")
        lines = ["set num_threads=1", "set ng_nomodcheck"]
        lines += [f"osdi {path}" for path in libraries + [model_osdi]]
        with open(os.path.join(self.folder, ".spiceinit"), "w") as handle:
            handle.write("\n".join(lines) + "\n")

    def write_lna(self):
        """ip/lna.sp with its includes inlined, less every subcircuit that the netlist supplies."""
        with open(self.netlist) as handle:
            supplied = set(re.findall(r"^\s*\.subckt\s+(\S+)", handle.read(), re.I | re.M))
        lines = inline(os.path.join(ROOT, "ip", "lna.sp"), supplied)
        if not any(re.match(r"\s*\.subckt\s+lna\s", line, re.I) for line in lines):
            raise FitError("ip/lna.sp defines no lna subcircuit")
        with open(os.path.join(self.folder, "lna.sp"), "w") as handle:
            handle.write("\n".join(lines) + "\n")

    def transistors(self, low_gain=False):
        return (f".include {self.header}\n.include {self.netlist}\n.include lna.sp\n"
                + FEED.format(root=ROOT, low_gain=low_gain_voltage(low_gain)))

    def run(self, name, text):
        """Run one deck; any failure of ngspice ends the bench."""
        deck = os.path.join(self.folder, name + ".sp")
        log = os.path.join(self.folder, name + ".log")
        with open(deck, "w") as handle:
            handle.write(text)
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=self.folder,
                                    stdout=handle, stderr=subprocess.STDOUT)
        with open(log) as handle:
            output = handle.read()
        trouble = re.search(r"^.*(error|timestep too small|aborted).*$", output, re.I | re.M)
        if result.returncode != 0 or trouble:
            reason = trouble.group(0).strip() if trouble else f"exit code {result.returncode}"
            raise FitError(f"{name}: ngspice failed ({reason}), see {log}")

    def path(self, name):
        return os.path.join(self.folder, name)


def low_gain_voltage(low_gain):
    return "{vdd}" if low_gain else "0"


def suffix(low_gain):
    return LOW_SUFFIX if low_gain else ""


def mode_name(low_gain):
    return "low gain" if low_gain else "high gain"


def inline(path, supplied, depth=0):
    if depth > 8:
        raise FitError(f"{path}: includes nest deeper than 8")
    if not os.path.isfile(path):
        raise FitError(f"{path} is missing")
    lines, skipping = [], False
    with open(path) as handle:
        for line in handle.read().splitlines():
            include = re.match(r"\s*\.include\s+(\S+)", line, re.I)
            subckt = re.match(r"\s*\.subckt\s+(\S+)", line, re.I)
            if skipping:
                skipping = not re.match(r"\s*\.ends\b", line, re.I)
            elif subckt and subckt.group(1) in supplied:
                skipping = True
            elif include:
                lines += inline(os.path.join(os.path.dirname(path), include.group(1).strip("'\"")), supplied, depth + 1)
            else:
                lines.append(line)
    return lines


# transistor runs

def lna_sp(bench, low_gain=False):
    start, stop, points = BAND
    name, band_file, supply_file = (f"{stem}{suffix(low_gain)}" for stem in ("lna_sp", "lna_band", "lna_supply"))
    bench.run(name, f"""lna alone between 50 ohm ports, in band, {mode_name(low_gain)}
{bench.transistors(low_gain)}
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
{LNA}
vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

.control
op
let supply_current = i(vmeter)
wrdata {supply_file}.txt supply_current
sp lin {points} {start} {stop}
let Rbase = 50
wrs2p {band_file}.s2p
.endc
.end
""")
    return (read_touchstone(bench.path(band_file + ".s2p"), start, stop, points),
            read_value(bench.path(supply_file + ".txt")))


PROBE = """
* rppd noise probe against a plain resistor of the same value
iprobe 0 probe dc 1u ac 1
xprobe probe 0 0 rppd w=0.5u l=20u
ireference 0 reference dc 1u ac 1
rreference reference 0 1k
"""

PROBE_RUNS = """
op
let probe_ohm = v(probe) / 1u
alter rreference = $&probe_ohm
noise v(probe) iprobe lin 2 1e6 2e6
setplot noise3
let probe_noise = onoise_spectrum
noise v(reference) ireference lin 2 1e6 2e6
setplot noise5
let ratio = (noise3.probe_noise / onoise_spectrum)^2
wrdata rppd_noise.txt ratio
"""


def lna_noise(bench, low_gain=False):
    """Noise figure of the transistors, with the rppd probe in the high-gain run alone."""
    start, stop, points = BAND
    name = "lna_noise" + suffix(low_gain)
    probe, probe_runs = ("", "") if low_gain else (PROBE, PROBE_RUNS)
    bench.run(name, f"""lna alone, noise figure from a 50 ohm source into a noiseless 50 ohm load, {mode_name(low_gain)}
{bench.transistors(low_gain)}
* ngspice 45 takes a resistor's temp as an offset from 300.15 K in .noise: temp=-10.15 is 290 K
vsource source 0 dc 0 ac 1
rsource source rf_in 50 temp=-10.15
{LNA}
rload rf_out 0 50 noisy=0
{probe}
.control
noise v(rf_out) vsource lin {points} {start} {stop}
setplot noise1
wrdata {name}.txt inoise_spectrum
{probe_runs}
.endc
.end
""")
    if not low_gain:
        check_resistor_noise(bench.path("rppd_noise.txt"))
    table = read_table(bench.path(name + ".txt"), 2, start, stop, points)
    return table[:, 0], noise_figure_db(table[:, 1], 50.0)


def tone_deck(title, lines, outputs, name, per_cycle, largest):
    """A transient from the operating point, sampled per_cycle times a cycle for the DFT."""
    step = 1 / (per_cycle * TONE_HZ)
    return f"""{title}
{lines}
.control
set wr_singlescale
set wr_vecnames
save {' '.join(f'v({node})' for node in outputs)}
tran {step:.9g} {STOP:.9g} 0 {largest:.9g}
linearize
wrdata {name} {' '.join(f'v({node})' for node in outputs)}
.endc
.end
"""


def gains(table, amplitudes):
    return [2 * tone_amplitude(table[:, 0], table[:, column + 1], TONE_HZ, SETTLE, CYCLES) / amplitude
            for column, amplitude in enumerate(amplitudes)]


def lna_tones(bench, levels=TONES_DBM, low_gain=False):
    """Transistor gain at each tone level, one run a level."""
    amplitudes = source_amplitude(levels)
    result = []
    # the tone starts one sample after the operating point, because a tone from t = 0 stopped the
    # low-gain run at typical on its first step (timestep too small at the supply feed)
    delay = 1 / (48 * TONE_HZ)
    for index, (dbm, amplitude) in enumerate(zip(levels, amplitudes)):
        name = f"lna_tone{suffix(low_gain)}_{index}"
        bench.run(name, tone_deck(f"lna alone, {dbm:g} dBm tone at 5.5 GHz, {mode_name(low_gain)}", f"""{bench.transistors(low_gain)}
vsource source 0 dc 0 sin(0 {amplitude:.9g} {TONE_HZ:.9g} {delay:.9g})
rsource source rf_in 50
{LNA}
rload rf_out 0 50
""", ["rf_out"], name + ".txt", 48, 1 / (48 * TONE_HZ)))
        table = read_tone(bench.path(name + ".txt"), ["time", "v(rf_out)"], STOP)
        result += gains(table, [amplitude])
    return amplitudes, np.array(result)


# model runs

def instance(name, nodes, parameters):
    values = " ".join(f"{key}={value:.9g}" for key, value in sorted(parameters.items()))
    return f"n{name} {nodes} lna_model {values}"


def model_lines(bench, low_gain=False):
    return f""".include {bench.header}
.model lna_model lna
vsupply vdd 0 {{vdd}}
vpd pd 0 0
vlow_gain low_gain 0 {low_gain_voltage(low_gain)}
"""


def model_sp(bench, parameters, low_gain=False):
    start, stop, points = BAND
    name = "model_sp" + suffix(low_gain)
    bench.run(name, f"""lna model between 50 ohm ports, in band, {mode_name(low_gain)}
{model_lines(bench, low_gain)}
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
{instance('lna', 'rf_in rf_out vdd 0 pd low_gain', parameters)}
vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

.control
sp lin {points} {start} {stop}
let Rbase = 50
wrs2p {name}.s2p
.endc
.end
""")
    return read_touchstone(bench.path(name + ".s2p"), start, stop, points)


def model_noise(bench, parameters, low_gain=False):
    start, stop, points = BAND
    name = "model_noise" + suffix(low_gain)
    bench.run(name, f"""lna model, noise figure from a 50 ohm source into a noiseless 50 ohm load, {mode_name(low_gain)}
{model_lines(bench, low_gain)}
vsource source 0 dc 0 ac 1
rsource source rf_in 50 temp=-10.15
{instance('lna', 'rf_in rf_out vdd 0 pd low_gain', parameters)}
rload rf_out 0 50 noisy=0

.control
noise v(rf_out) vsource lin {points} {start} {stop}
setplot noise1
wrdata {name}.txt inoise_spectrum
.endc
.end
""")
    table = read_table(bench.path(name + ".txt"), 2, start, stop, points)
    return table[:, 0], noise_figure_db(table[:, 1], 50.0)


def model_sweep(bench, parameters, levels=SWEEP_DBM, name="model_sweep", low_gain=False):
    """Gain over input power: one copy of source, model and load for each level."""
    amplitudes = source_amplitude(levels)
    copies = []
    for index, amplitude in enumerate(amplitudes, start=1):
        copies.append(f"vsource{index} source{index} 0 dc 0 sin(0 {amplitude:.9g} {TONE_HZ:.9g})\n"
                      f"rsource{index} source{index} in{index} 50\n"
                      + instance(str(index), f"in{index} out{index} vdd 0 pd low_gain", parameters) + "\n"
                      f"rload{index} out{index} 0 50")
    outputs = [f"out{index}" for index in range(1, len(amplitudes) + 1)]
    bench.run(name, tone_deck(f"lna model, gain over input power at 5.5 GHz, {mode_name(low_gain)}",
                              model_lines(bench, low_gain) + "\n".join(copies), outputs, name + ".txt",
                              128, 1 / (128 * TONE_HZ)))
    table = read_tone(bench.path(name + ".txt"), ["time"] + [f"v({node})" for node in outputs], STOP)
    return 20 * np.log10(gains(table, amplitudes))


# outputs

def write_gains(path, pin_dbm, gain_db):
    with open(path, "w") as handle:
        handle.write("pin_dbm gain_db\n")
        for level, gain in zip(pin_dbm, gain_db):
            handle.write(f"{level:.4f} {gain:.6f}\n")


def at_tone(freq, values):
    index = int(np.argmin(np.abs(freq - TONE_HZ)))
    if abs(freq[index] - TONE_HZ) > 1e3:
        raise FitError(f"the band grid has no point at {TONE_HZ:.6g} Hz")
    return values[index]


def db(value):
    return float(20 * np.log10(np.abs(value)))


def band_worst(freq, values_db, low=BAND[0], high=BAND[1]):
    """Highest value in dB over low to high, and its frequency."""
    freq = np.asarray(freq, dtype=float)
    values_db = np.asarray(values_db, dtype=float)
    if freq.shape != values_db.shape:
        raise FitError(f"{len(freq)} frequencies against {len(values_db)} values")
    if not np.all(np.isfinite(values_db)):
        raise FitError("a value in the band is not finite")
    inside = band(freq, low, high, "model band")
    worst = int(np.argmax(np.where(inside, values_db, -np.inf)))
    return float(values_db[worst]), float(freq[worst])


def band_figures(network, noise_freq, nf_db):
    """The model's worst S11 and noise figure over the band, each with its frequency."""
    s11_max, s11_freq = band_worst(network.f, 20 * np.log10(np.abs(network.s[:, 0, 0])))
    nf_max, nf_freq = band_worst(noise_freq, nf_db)
    return {
        "model_s11_max_db": s11_max,
        "model_s11_max_ghz": s11_freq / 1e9,
        "model_nf_max_db": nf_max,
        "model_nf_max_ghz": nf_freq / 1e9,
    }


def fit_mode(bench, low_gain):
    """Transistor runs in one mode, and the model's elements of that mode fitted to them."""
    levels = TONES_LOW_DBM if low_gain else TONES_DBM
    lna, supply_current = lna_sp(bench, low_gain)
    noise_freq, lna_nf = lna_noise(bench, low_gain)
    amplitudes, lna_gains = lna_tones(bench, levels, low_gain)
    write_gains(bench.path(f"lna_tones{suffix(low_gain)}.txt"), available_dbm(amplitudes), 20 * np.log10(lna_gains))
    s = lna.s
    parameters, errors = fit(lna.f, s[:, 0, 0], s[:, 1, 0], s[:, 1, 1], lna_nf, amplitudes, lna_gains)
    return lna, noise_freq, lna_nf, supply_current, parameters, errors


def model_mode(bench, parameters, low_gain):
    """The fitted model in one mode: its network, noise figure and input P1dB."""
    levels = SWEEP_LOW_DBM if low_gain else SWEEP_DBM
    model = model_sp(bench, parameters, low_gain)
    _, model_nf = model_noise(bench, parameters, low_gain)
    sweep = model_sweep(bench, parameters, levels, "model_sweep" + suffix(low_gain), low_gain)
    write_gains(bench.path(f"model_compression{suffix(low_gain)}.txt"), levels, sweep)
    return model, model_nf, compression_point(levels, sweep)


def characterise(bench):
    bench.spiceinit()
    bench.write_lna()

    # transistors and fit, in each mode
    lna, noise_freq, lna_nf, supply_current, high, errors = fit_mode(bench, False)
    lna_low, _, lna_nf_low, _, low, errors_low = fit_mode(bench, True)
    parameters = join_modes(high, low)
    parameters["supply_current"] = supply_current
    errors.update({name + LOW_SUFFIX: value for name, value in errors_low.items()})
    with open(bench.path("params.json"), "w") as handle:
        json.dump({"corner": os.environ.get("SIGNOFF_CORNER", ""), "parameters": parameters,
                   "fit": errors}, handle, indent=2)
        handle.write("\n")

    # model, in each mode
    model, model_nf, p1db = model_mode(bench, parameters, False)
    model_low, model_nf_low, p1db_low = model_mode(bench, parameters, True)

    model_s21 = db(at_tone(model.f, model.s[:, 1, 0]))
    lna_s21 = db(at_tone(lna.f, lna.s[:, 1, 0]))
    model_s21_low = db(at_tone(model_low.f, model_low.s[:, 1, 0]))
    lna_s21_low = db(at_tone(lna_low.f, lna_low.s[:, 1, 0]))
    low_band = band_figures(model_low, noise_freq, model_nf_low)
    return {
        "p1db_in_dbm": p1db,
        "s21_error_db": abs(model_s21 - lna_s21),
        "model_s21_db": model_s21,
        "lna_s21_db": lna_s21,
        "model_s11_db": db(at_tone(model.f, model.s[:, 0, 0])),
        "lna_s11_db": db(at_tone(lna.f, lna.s[:, 0, 0])),
        "model_nf_db": float(at_tone(noise_freq, model_nf)),
        "lna_nf_db": float(at_tone(noise_freq, lna_nf)),
        **band_figures(model, noise_freq, model_nf),
        "p1db_low_in_dbm": p1db_low,
        "s21_low_error_db": abs(model_s21_low - lna_s21_low),
        "model_s21_low_db": model_s21_low,
        "lna_s21_low_db": lna_s21_low,
        "model_nf_low_db": float(at_tone(noise_freq, model_nf_low)),
        "lna_nf_low_db": float(at_tone(noise_freq, lna_nf_low)),
        "model_s11_low_max_db": low_band["model_s11_max_db"],
        "model_nf_low_max_db": low_band["model_nf_max_db"],
    }


def main():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"model: {', '.join(missing)} not set; signoff runs this bench", file=sys.stderr)
        return 1
    bench = Bench(*(os.environ[name] for name in names))
    try:
        figures = characterise(bench)
    except (FitError, MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
