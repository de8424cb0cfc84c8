"""Runs the settle bench's deck, as signoff sim wrote it for one corner, again with other time
steps, two runs at a time, and prints the post's figures and each run's time; not part of the
sign-off. Run `signoff sim signoff/idac6.toml settle --corner CORNER` first."""

import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
RUNS = ROOT / "build" / "signoff" / "idac6.sim.settle" / "spec" / "settle"
FOLDER = ROOT / "build" / "run-settle" / "step"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

# name: the largest step and the trtol option; the bench's own is 500 ps at trtol 1
VARIANTS = {"bench": ("500p", 1),
            "trtol7": ("500p", 7),
            "step10": ("10p", 1),
            "step2": ("2p", 7)}


def prepare(corner, name):
    largest, trtol = VARIANTS[name]
    source = RUNS / corner
    folder = FOLDER / corner / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(source / "cells.spice", folder)
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder)
    deck = (source / "run.sp").read_text()
    deck, count = re.subn(r"(?m)^\.option trtol=\S+$", f".option trtol={trtol}", deck)
    if count != 1:
        raise SystemExit(f"{source / 'run.sp'}: {count} trtol options where one was expected")
    deck, count = re.subn(r"(?m)^tran (\S+) (\S+) 0 \S+$", rf"tran \1 \2 0 {largest}", deck)
    if count != 1:
        raise SystemExit(f"{source / 'run.sp'}: {count} tran lines where one was expected")
    (folder / "run.sp").write_text(deck)
    return folder


def run(corner, name):
    folder = prepare(corner, name)
    environment = {**os.environ, "PDK_ROOT": str(KIT.parent), "PDK": KIT.name,
                   "OMP_NUM_THREADS": "1"}
    start = time.monotonic()
    with open(folder / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, stdout=log,
                       stderr=subprocess.STDOUT, check=True)
    seconds = time.monotonic() - start
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "settle_post.py"),
                             str(folder / "settle.txt")], capture_output=True, text=True)
    if result.returncode:
        return f"{corner} {name}: {seconds:.1f} s, post failed: {result.stderr.strip()}"
    figures = ", ".join(result.stdout.split("\n")).strip(", ").replace(" = ", "=")
    return f"{corner} {name}: {seconds:.1f} s, {figures}"


if __name__ == "__main__":
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    names = sys.argv[2:] or list(VARIANTS)
    with ThreadPoolExecutor(2) as pool:
        for line in pool.map(lambda name: run(corner, name), names):
            print(line, flush=True)
