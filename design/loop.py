#!/usr/bin/env python3
"""Loop gain of the two bias loops on the extracted core at every corner (make loop).

Each loop (vb1 or vb2, through its stage diode, the diode's drain and the feedback PMOS back to
the gate node) is broken at the feedback devices' drains in a copy of the extracted netlist, and
measured by double injection with measure/loop_gain.py. The target fails if a loop has a phase
margin under 45 degrees, a DC loop gain under 20 dB or more than one unity crossing.
"""
import argparse
import os
import re
import subprocess
import sys

from runs import ROOT, Variant, add_jobs, corners, extracted_core, run_all

START, STOP, PER_DECADE = 1e3, 1e11, 20
LOOPS = (1, 2)
MARGIN_DEG = 45.0
GAIN_DB = 20.0

BENCH = """lna bias loops broken at the feedback drains
.include ../ip/lna.sp
.include supply.sp
.include iref_source.sp
.include mixer_input.sp

vsupply supply 0 dc {vdd}
xfeed supply vdd supply_feed
xground_ls1 vss_ls1 0 ground_feed
xground_in vss_in 0 ground_feed
xground vss 0 ground_feed
xground_supply vss_supply 0 ground_feed
vbench bench 0 dc {vdd}
xreference reference bench 0 iref_source
viref reference iref 0
vpd pd_source 0 dc 0
rpd pd_source pd 1k
rsource rf_in 0 50
vlow_gain low_gain 0 0
xdut rf_in rf_out vdd vss_ls1 vss_in vss vss_supply iref pd low_gain lna
xmixer rf_out bench 0 mixer_input
rload rf_out 0 50

.control
set num_threads=1
op
RUNS.endc
.end
"""

RUN = """alter @v.xdut.xcore.vinj{k}[acmag] = 1
ac dec {per_decade} {start} {stop}
wrdata voltage{k}.txt v(xdut.xcore.probe{k}) v(xdut.xcore.vb{k})
alter @v.xdut.xcore.vinj{k}[acmag] = 0
alter @i.xdut.xcore.iinj{k}[acmag] = 1
ac dec {per_decade} {start} {stop}
wrdata current{k}.txt i(v.xdut.xcore.vinj{k})
alter @i.xdut.xcore.iinj{k}[acmag] = 0
"""


def break_loops(text):
    """Moves each feedback PMOS's vb terminal onto a probe node and adds the injection sources."""
    count = {}

    def repoint(match):
        line = match.group(0)
        fields = line.split()
        for k in LOOPS:
            for terminal in (1, 3):
                if fields[terminal] == f"vb{k}":
                    fields[terminal] = f"probe{k}"
                    count[k] = count.get(k, 0) + 1
        return " ".join(fields)

    text = re.sub(r"^X\S+ .* sg13_lv_pmos .*$", repoint, text, flags=re.M)
    for k in LOOPS:
        if not count.get(k):
            raise SystemExit(f"no pmos drain on vb{k} in the extracted core")
    sources = "".join(f"vinj{k} vb{k} probe{k} dc 0 ac 0\niinj{k} 0 vb{k} dc 0 ac 0\n" for k in LOOPS)
    text, found = re.subn(r"^\.ends", sources + ".ends", text, count=1, flags=re.M)
    if not found:
        raise SystemExit("no .ends in the extracted core")
    return text, count


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=list(corners()))
    add_jobs(parser)
    args = parser.parse_args()

    variant = Variant("loop", [extracted_core()])
    core = os.path.join(variant.folder, "ip", "lna_core.spice")
    with open(core) as handle:
        text, count = break_loops(handle.read())
    with open(core, "w") as handle:
        handle.write(text)
    print("feedback fingers broken: " + ", ".join(f"loop {k}: {count[k]}" for k in LOOPS))
    runs = "".join(RUN.format(k=k, per_decade=PER_DECADE, start=START, stop=STOP) for k in LOOPS)
    with open(os.path.join(variant.folder, "bench", "loop.sp"), "w") as handle:
        handle.write(BENCH.replace("RUNS", runs))

    table = corners()
    results = run_all([(variant, "loop", table[name]) for name in args.corners], args.jobs)
    failed = False
    for name, result in zip(args.corners, results):
        folder = os.path.join(variant.folder, "run", f"loop.{name}")
        if result.get("error"):
            print(f"{name}: ngspice failed, see {folder}/run.sp")
            failed = True
            continue
        for k in LOOPS:
            measured = subprocess.run(
                [sys.executable, os.path.join(ROOT, "measure", "loop_gain.py"),
                 "--voltage", os.path.join(folder, f"voltage{k}.txt"),
                 "--current", os.path.join(folder, f"current{k}.txt"),
                 "--start", str(START), "--stop", str(STOP), "--per-decade", str(PER_DECADE)],
                capture_output=True, text=True)
            if measured.returncode != 0:
                print(f"{name} loop {k}: {measured.stderr.strip()}")
                failed = True
                continue
            figures = dict(line.split(" = ") for line in measured.stdout.splitlines())
            margin = float(figures["phase_margin_deg"])
            gain = float(figures["dc_gain_db"])
            crossings = int(float(figures["crossings"]))
            verdict = "ok" if margin >= MARGIN_DEG and gain >= GAIN_DB and crossings == 1 else "FAIL"
            failed |= verdict != "ok"
            print(f"{name} loop {k}: dc_gain_db = {gain:.1f}, unity_mhz = {float(figures['unity_mhz']):.1f}, "
                  f"phase_margin_deg = {margin:.1f}, crossings = {crossings} {verdict}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
