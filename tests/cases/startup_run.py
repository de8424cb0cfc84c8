"""Runs benches/startup.sp and its post at the named corners on a stand-in macro, the extracted
cells under the schematic's idac6 top, two corners at a time; not part of the sign-off."""

import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from santile.analysis import spice  # noqa: E402

MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
CELLS = ("idac6_array", "idac6_bias", "idac6_switches", "idac6_drivers")
FOLDER = ROOT / "build" / "run-startup"
PROCESS_DIODES = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff", "sf": "dio_tt", "fs": "dio_tt"}


def corner_table():
    """Corners by name with res and cap, from the configuration and its includes."""
    corners = {}
    for path in spice.config_files(spice.CONFIG, ROOT):
        for entry in spice.read_toml(path).get("corner", []):
            corners[entry["name"]] = entry
    return corners


def header(corner):
    process, res, cap = corner["process"], corner.get("res", "typ"), corner.get("cap", "typ")
    return [f"* run at {process}, {corner['vdd']:g} V, {corner['temp']:g} C, res {res}, cap {cap}",
            f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
            f".lib {MODELS}/cornerMOShv.lib mos_{process}",
            f".lib {MODELS}/cornerRES.lib res_{res}",
            f".lib {MODELS}/cornerCAP.lib cap_{cap}",
            f".lib {MODELS}/cornerHBT.lib hbt_typ",
            f".lib {MODELS}/cornerDIO.lib {PROCESS_DIODES[process]}",
            f".include {MODELS}/sg13g2_bondpad.lib",
            ".option seed=1",
            f".temp {corner['temp']:g}",
            f".param vdd={corner['vdd']:g}",
            ".include cells.spice"]


def top_block():
    lines = (ROOT / "build" / "netlist" / "idac6.spice").read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt idac6 "))
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    return lines[start:end + 1]


def prepare(corner, deck):
    folder = FOLDER / corner["name"]
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / os.environ["PDK"] / "libs.tech/ngspice/.spiceinit",
                folder / ".spiceinit")
    cells = [(ROOT / "build" / "extracted" / f"{cell}.spice").read_text() for cell in CELLS]
    (folder / "cells.spice").write_text("\n".join(cells + top_block()) + "\n")

    body = [line for line in deck.read_text().splitlines()
            if not line.lower().startswith(".lib")]
    body = [re.sub(r"^\.param vdd=\S+$", f".param vdd={corner['vdd']:g}", line) for line in body]
    end = max(i for i, line in enumerate(body) if line.strip().lower() == ".end")
    lines = [body[0], *header(corner), *body[1:end], f".param vdd={corner['vdd']:g}", ".end"]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    return folder


def run(corner, deck, post):
    folder = prepare(corner, deck)
    start = time.monotonic()
    with open(folder / "run.log", "w") as log:
        simulation = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT,
                                    env={**os.environ, "OMP_NUM_THREADS": "1"})
    seconds = time.monotonic() - start
    figures = subprocess.run([sys.executable, str(post)], cwd=ROOT, capture_output=True, text=True,
                             env={**os.environ, "SIGNOFF_DIR": str(folder)})
    (folder / "post.log").write_text(figures.stdout + figures.stderr)
    text = figures.stdout + figures.stderr
    return corner["name"], simulation.returncode, seconds, figures.returncode, text


def main(names):
    os.environ.update(PDK_ROOT="/opt/pdk", PDK="ihp-sg13g2")
    corners = corner_table()
    deck, post = ROOT / "benches" / "startup.sp", ROOT / "benches" / "startup_post.py"
    with ThreadPoolExecutor(max_workers=2) as pool:
        for name, code, seconds, post_code, text in pool.map(
                lambda name: run(corners[name], deck, post), names):
            print(f"== {name}: ngspice exit {code}, {seconds:.1f} s, post exit {post_code}")
            print(text, end="")


if __name__ == "__main__":
    main(sys.argv[1:] or ["tt"])
