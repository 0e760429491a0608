#!/usr/bin/env python3
"""Write the typed-in measurement cases of tests/cases.

The asymmetric, non-reciprocal two-port has S11 = 0.3, S22 = 0.6, S21 = 4 and S12 = 0.02 at every
point, so K = 3.5 and |Delta| = 0.10. The two variants dip in the band and at the sweep ends with
unequal values, once with the worse dip first and once with it last.

The stress sweep rises from -30 to -20 dBm in 1 dB steps. The peak Vds of M2 rises 0.1 V a dB from
1.05 V and the peak Vdb of M2 0.08 V a dB from 1.0 V, so they reach 1.6 V at -24.5 and -22.5 dBm.
M2's Vgd reaches 1.6 V exactly at the last level, and the other peaks stay below it.

The low-gain stress sweep rises from -10 to -4 dBm with the step switches' columns after M2's. The
peak Vgd of the second switch rises 0.05 V a dB from 1.25 V and reaches 1.6 V at -3 dBm, beyond the
sweep, and the peak Vds of M2 rises 0.04 V a dB from 1.36 V to reach it at -4 dBm. The peak Vds of
the first switch rises 0.1 V a dB from 1.2 V, so it is the first to reach 1.6 V, at -6 dBm.
"""
import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
FREQ = np.linspace(0.1e9, 20e9, 200)
FIRST_IN_BAND = int(np.argmax(FREQ >= 5.15e9))
LAST_IN_BAND = int(np.nonzero(FREQ <= 5.85e9)[0][-1])


def base():
    s = np.zeros((len(FREQ), 2, 2))
    s[:, 0, 0] = 0.3
    s[:, 1, 1] = 0.6
    s[:, 1, 0] = 4.0
    s[:, 0, 1] = 0.02
    return s


def dips(s, worse, better):
    s[worse, 1, 0], s[better, 1, 0] = 3.0, 3.5
    s[worse, 0, 0], s[better, 0, 0] = 0.5, 0.4
    return s


def ends(s, worse, better):
    s[worse, 0, 1], s[better, 0, 1] = -0.04, -0.03
    return s


def write_touchstone(name, s):
    lines = [f"! written by tests/cases/make_cases.py", "# Hz S RI R 50"]
    for freq, matrix in zip(FREQ, s):
        pairs = [matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]]
        lines.append(f"{freq:.6e} " + " ".join(f"{value:.6e} 0.000000e+00" for value in pairs))
    with open(os.path.join(HERE, name), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def write_noise(name, nf_db):
    freq = np.linspace(5.15e9, 5.85e9, 71)
    density = np.sqrt(4 * 1.380649e-23 * 290 * 50 * 10 ** (nf_db / 10))
    with open(os.path.join(HERE, name), "w") as handle:
        for point, value in zip(freq, density):
            handle.write(f" {point:.8e}  {value:.8e} \n")


def write_stress(name):
    columns = ("m1_vds", "m1_vgd", "m1_vgs", "m1_vdb", "m2_vds", "m2_vgd", "m2_vgs", "m2_vdb")
    lines = ["# written by tests/cases/make_cases.py", "pin_dbm " + " ".join(columns)]
    for level in range(-30, -19):
        rise = level + 30
        peaks = {"m1_vds": 1.2, "m1_vgd": 0.7, "m1_vgs": 0.6, "m1_vdb": 1.21,
                 "m2_vds": 1.05 + 0.1 * rise, "m2_vgd": 0.6 + 0.1 * rise, "m2_vgs": 0.8,
                 "m2_vdb": 1.0 + 0.08 * rise}
        lines.append(f"{level} " + " ".join(f"{peaks[column]:.6f}" for column in columns))
    lines.append("end")
    with open(os.path.join(HERE, name), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def write_stress_switches(name):
    columns = ("m1_vds", "m1_vgd", "m1_vgs", "m1_vdb", "m2_vds", "m2_vgd", "m2_vgs", "m2_vdb",
               "switch1_vds", "switch1_vgd", "switch1_vgs", "switch2_vds", "switch2_vgd", "switch2_vgs")
    lines = ["# written by tests/cases/make_cases.py", "pin_dbm " + " ".join(columns)]
    for level in range(-10, -3):
        rise = level + 10
        peaks = {"m1_vds": 1.28, "m1_vgd": 0.78, "m1_vgs": 0.66, "m1_vdb": 1.28,
                 "m2_vds": 1.36 + 0.04 * rise, "m2_vgd": 0.91, "m2_vgs": 0.95, "m2_vdb": 1.35,
                 "switch1_vds": 1.2 + 0.1 * rise, "switch1_vgd": 1.22, "switch1_vgs": 1.2,
                 "switch2_vds": 0.03, "switch2_vgd": 1.25 + 0.05 * rise, "switch2_vgs": 1.2}
        lines.append(f"{level} " + " ".join(f"{peaks[column]:.6f}" for column in columns))
    lines.append("end")
    with open(os.path.join(HERE, name), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main():
    write_touchstone("asymmetric.s2p", base())
    write_touchstone("asymmetric_worst_first.s2p", ends(dips(base(), FIRST_IN_BAND, LAST_IN_BAND), 0, -1))
    write_touchstone("asymmetric_worst_last.s2p", ends(dips(base(), LAST_IN_BAND, FIRST_IN_BAND), -1, 0))

    flat = np.full(71, 2.0)
    first, last = flat.copy(), flat.copy()
    first[0], first[-1] = 3.0, 2.5
    last[0], last[-1] = 2.5, 3.0
    write_noise("noise_worst_first.txt", first)
    write_noise("noise_worst_last.txt", last)
    write_stress("stress_sweep.txt")
    write_stress_switches("stress_sweep_switches.txt")


if __name__ == "__main__":
    main()
