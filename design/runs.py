"""Plain ngspice runs of the project's benches on a copy of ip/, for design sweeps."""
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
EXTRACTED = os.path.join(ROOT, "build", "extracted", "lna_core.spice")


def kit():
    """The kit's ngspice folder under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2")
    folder = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice")
    if not os.path.isdir(folder):
        raise SystemExit(f"{folder} is missing: PDK_ROOT holds no ihp-sg13g2 kit")
    return folder


def spiceinit():
    osdi = os.path.join(kit(), "osdi")
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
                     + [f"osdi {osdi}/{name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]) + "\n"


POST = {
    "sp": ["measure/sparams.py", "--file", "lna.s2p"],
    "noise": ["measure/noise_figure.py", "--file", "noise.txt", "--resistor-file", "rppd_noise.txt"],
}


def corners(path="signoff/lna.limits.toml"):
    with open(os.path.join(ROOT, path), "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def extracted_core():
    """Edit that puts the extracted core, copied into the variant's ip/, in place of the schematic."""
    if not os.path.isfile(EXTRACTED):
        raise SystemExit(f"{EXTRACTED} is missing: run 'signoff extract signoff/lna_core.toml lna_core'")
    return ("ip/lna.sp", r"^\.include lna_core\.sp$", ".include lna_core.spice")


def coil(name, value):
    """Edit of ip/lna.sp that sets one coil, in nH."""
    return ("ip/lna.sp", rf"{name}_inductance=[0-9.]+n", f"{name}_inductance={value:g}n")


def header(corner, options="reltol=1e-4 method=gear"):
    models = os.path.join(kit(), "models")
    process = corner["process"]
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    hbt = corner.get("hbt", "typ")
    return "\n".join([
        f"* {corner['name']}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}",
        f".lib {models}/cornerDIO.lib dio_{'tt' if process in ('sf', 'fs') else process}",
        f".include {models}/sg13g2_bondpad.lib",
        f".option seed=1 {options}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]) + "\n"


class Variant:
    """A copy of ip/ and bench/ under build/design/NAME with text edits applied."""

    def __init__(self, name, edits=()):
        self.folder = os.path.join(ROOT, "build", "design", name)
        if os.path.isdir(self.folder):
            shutil.rmtree(self.folder)
        for part in ("ip", "bench"):
            shutil.copytree(os.path.join(ROOT, part), os.path.join(self.folder, part))
        if os.path.isfile(EXTRACTED):
            shutil.copy(EXTRACTED, os.path.join(self.folder, "ip"))
        for path, old, new in edits:
            full = os.path.join(self.folder, path)
            with open(full) as handle:
                text = handle.read()
            changed, count = re.subn(old, new, text, flags=re.M)
            if count == 0:
                raise SystemExit(f"{name}: '{old}' not found in {path}")
            with open(full, "w") as handle:
                handle.write(changed)

    def deck(self, bench, corner):
        path = os.path.join(self.folder, "bench", bench + ".sp")
        with open(path) as handle:
            lines = handle.read().splitlines()
        out = [lines[0], header(corner)]
        for line in lines[1:]:
            match = re.match(r"^\.include\s+(\S+)", line)
            if match:
                line = ".include " + os.path.normpath(os.path.join(os.path.dirname(path), match.group(1)))
            out.append(line)
        return "\n".join(out) + "\n"

    def run(self, bench, corner, tag=""):
        folder = os.path.join(self.folder, "run", f"{bench}{tag}.{corner['name']}")
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(spiceinit())
        with open(os.path.join(folder, "run.sp"), "w") as handle:
            handle.write(self.deck(bench, corner))
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
        text = result.stdout
        if bench in POST and result.returncode == 0:
            script, *arguments = POST[bench]
            post = subprocess.run([sys.executable, os.path.join(ROOT, script), *arguments],
                                  cwd=folder, capture_output=True, text=True)
            text += post.stdout + post.stderr
        values = {}
        for line in text.splitlines():
            match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", line)
            if match:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    pass
        if result.returncode != 0:
            values["error"] = 1.0
        return values


def add_jobs(parser):
    parser.add_argument("--jobs", type=int, required=True, help="ngspice runs at once")


def run_all(jobs, workers):
    """jobs: list of (variant, bench, corner, tag); results in the same order."""
    if workers < 1:
        raise SystemExit(f"--jobs must be at least 1, not {workers}")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: job[0].run(*job[1:]), jobs))
