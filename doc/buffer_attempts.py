#!/usr/bin/env python3
"""Runs the R2R6 buffer's compensation attempts on the extracted cell of a sign-off run and
writes their records in doc/buffer/."""

import argparse
import math
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from santile.analysis import spice  # noqa: E402
from santile.errors import ParameterError, SimulationError  # noqa: E402
from santile.measure.pages import git, table  # noqa: E402
from santile.r2r6 import MILLER_SIDE, NULLING, benches  # noqa: E402

COMMAND = "python3 doc/buffer_attempts.py"
CONFIG = ROOT / "signoff" / "r2r6.toml"
DECKS = ROOT / "build" / "signoff" / "r2r6" / "spec" / "buffer"
FOLDER = ROOT / "build" / "buffer_attempts"
RECORDS = ROOT / "doc" / "buffer"
PAGE = ROOT / "doc" / "buffer_attempts.rst"
ROWS = ("buffer_phase_margin", "buffer_bandwidth", "buffer_slew", "buffer_zero", "buffer_supply")
FOLDING = ("fl", "fr")          # the folding nodes, as the extracted netlist names them


@dataclass(frozen=True)
class Attempt:
    key: str
    title: str
    side: float             # Miller capacitor's square side, um
    length: float           # nulling resistor's length, um
    folding: float          # scale of every wiring capacitance on FL and FR


ATTEMPTS = (
    Attempt("as_built", "as built", MILLER_SIDE, NULLING.l, 1.0),
    Attempt("miller_9", "Miller capacitor 9 um, resistor 50 um, the schematic study's sizing for "
            "the slew rate", 9.0, 50.0, 1.0),
    Attempt("miller_10", "Miller capacitor 10 um, resistor 60 um", 10.0, 60.0, 1.0),
    Attempt("bare_folding", "Miller capacitor 9.5 um, resistor 60 um, no wiring capacitance on "
            "FL and FR", 9.5, 60.0, 0.0),
)


# NETLIST
def edited(text, side, length, folding):
    """The extracted buffer with its one cap_cmim at side by side um, its one rppd at length um,
    and every wiring capacitance on a folding node scaled by folding (dropped at 0)."""
    if not (side > 0 and length > 0 and 0 <= folding):
        raise ParameterError(f"side {side}, length {length} and folding {folding} must be "
                             f"positive (folding may be 0)")
    lines, capacitors, resistors = [], 0, 0
    for line in text.splitlines():
        words = line.split()
        if len(words) > 3 and words[3].lower() == "cap_cmim":
            capacitors += 1
            line = set_parameter(set_parameter(line, "l", f"{side:g}u"), "w", f"{side:g}u")
        elif len(words) > 4 and words[4].lower() == "rppd":
            resistors += 1
            line = set_parameter(line, "l", f"{length:g}u")
        elif words and words[0][0] in "Cc" and {word.lower() for word in words[1:3]} & set(FOLDING):
            if len(words) < 4:
                raise SimulationError(f"capacitor line '{line}' has no value")
            try:
                value = float(words[3])
            except ValueError:
                raise SimulationError(f"capacitor line '{line}' holds no number") from None
            if not math.isfinite(value) or value < 0:
                raise SimulationError(f"capacitor line '{line}' holds no capacitance")
            if folding == 0:
                continue
            line = " ".join([*words[:3], f"{value * folding:g}", *words[4:]])
        lines.append(line)
    if capacitors != 1 or resistors != 1:
        raise SimulationError(f"the extracted buffer holds {capacitors} cap_cmim and {resistors} "
                              f"rppd devices, not one of each")
    return lines


def set_parameter(line, name, value):
    pattern = re.compile(rf"(?<=\s){name}=\S+", re.IGNORECASE)
    if len(pattern.findall(line)) != 1:
        raise SimulationError(f"'{line}' does not set {name} once")
    return pattern.sub(f"{name}={value}", line)


def deck(folder, attempt):
    """The sign-off deck of one corner with the edited extracted netlist in place of its
    include line."""
    run, cells = Path(folder) / "run.sp", Path(folder) / "cells.spice"
    for path in (run, cells):
        if not path.is_file():
            raise SimulationError(f"there is no {path}: run signoff run signoff/r2r6.toml first")
    lines = run.read_text().splitlines()
    includes = [index for index, line in enumerate(lines)
                if line.strip().lower() == ".include cells.spice"]
    if len(includes) != 1:
        raise SimulationError(f"{run} includes cells.spice {len(includes)} times, not once")
    index = includes[0]
    netlist = edited(cells.read_text(), attempt.side, attempt.length, attempt.folding)
    return [*lines[:index], *netlist, *lines[index + 1:]]


# ROWS
def limits(config=CONFIG):
    """Row name -> (figure, min, max, unit) of the buffer's rows."""
    found = {}
    for entry in tomllib.loads(Path(config).read_text()).get("spec", []):
        if entry.get("name") in ROWS:
            bench, _, figure = entry["figure"].partition(".")
            if bench != "buffer" or not figure:
                raise ParameterError(f"row {entry['name']}: figure {entry['figure']!r} is not "
                                     f"the buffer bench's")
            found[entry["name"]] = (figure, entry.get("min"), entry.get("max"), entry["unit"])
    missing = [row for row in ROWS if row not in found]
    if missing:
        raise ParameterError(f"{config} has no row {', '.join(missing)}")
    return found


def worst(values, low, high):
    """(value, corner) of the worst of {corner: value} against a row's min and max: the least
    for a min, the greatest for a max, and for both the one farthest outside or nearest the
    edge; the first corner wins a tie."""
    if not values:
        raise ParameterError("no values to choose a worst from")
    for corner, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SimulationError(f"{corner}: {value!r} is not a finite number")
    if low is None and high is None:
        raise ParameterError("a row needs a min or a max")

    def slack(corner):
        value = values[corner]
        room = []
        if low is not None:
            room.append(value - low)
        if high is not None:
            room.append(high - value)
        return min(room)

    corner = min(values, key=slack)
    return values[corner], corner


def holds(value, low, high):
    return (low is None or value >= low) and (high is None or value <= high)


# RUNS
def run(attempts, corners, workers):
    jobs = [(attempt, corner) for attempt in attempts for corner in corners]

    def one(job):
        attempt, corner = job
        folder = FOLDER / attempt.key / corner
        spice.run_deck(deck(DECKS / corner, attempt), folder, name="run.sp")
        return benches.buffer_figures(folder)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        figures = list(pool.map(one, jobs))
    results = {attempt.key: {} for attempt in attempts}
    for (attempt, corner), found in zip(jobs, figures):
        results[attempt.key][corner] = found
    return results


# PAGES
def summary(attempts, results, rows):
    lines = []
    for attempt in attempts:
        entry = [attempt.key]
        for name in ROWS:
            figure, low, high, unit = rows[name]
            value, corner = worst({corner: found[figure] for corner, found
                                   in results[attempt.key].items()}, low, high)
            entry.append(f"{value:.2f} ({corner}){'' if holds(value, low, high) else ', misses'}")
        lines.append(entry)
    return table(["Attempt", *(f"{name[len('buffer_'):]} ({rows[name][3]})" for name in ROWS)],
                 lines)


CORNER_COLUMNS = (("PM 0 / 63 (deg)", ("pm_low_deg", "pm_high_deg"), ".1f"),
                  ("UGF 0 / 63 (MHz)", ("unity_low_mhz", "unity_high_mhz"), ".2f"),
                  ("BW 0 / 63 (MHz)", ("bandwidth_low_mhz", "bandwidth_high_mhz"), ".2f"),
                  ("Slew rise / fall (V/us)", ("slew_rise_v_per_us", "slew_fall_v_per_us"), ".2f"),
                  ("Overshoot (%)", ("overshoot_pct",), ".1f"),
                  ("OUT - IN at 0 (mV)", ("zero_mv",), "+.2f"),
                  ("Supply (uA)", ("supply_ua",), ".2f"))


def record(attempt, found, made):
    title = f"Buffer attempt {attempt.key}: {attempt.title}"
    rows = [[corner, *(" / ".join(f"{figures[name]:{form}}" for name in names)
                       for _, names, form in CORNER_COLUMNS)]
            for corner, figures in found.items()]
    return [f".. Written by doc/buffer_attempts.py; change the script and run it again, not this "
            f"page.", "", title, "=" * len(title), "",
            f"From ``{made['command']}`` at {made['commit']}, on the extracted buffer of the "
            f"sign-off run's decks, with the Miller capacitor at {attempt.side:g} um square, the "
            f"nulling resistor {attempt.length:g} um long and the wiring capacitance on FL and FR "
            f"scaled by {attempt.folding:g}. The note is doc/buffer.rst.", "",
            table(["Corner", *(heading for heading, _, _ in CORNER_COLUMNS)], rows), ""]


def provenance(command, seconds):
    made = f"commit {git('rev-parse', '--short', 'HEAD')}"
    changed = git("status", "--porcelain", "--untracked-files=no").splitlines()
    if changed:
        made = f"the working tree on top of {made}"
    return {"command": command, "commit": made, "seconds": seconds}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args()
    if not 1 <= arguments.workers <= 8:
        raise SystemExit("--workers must be 1 to 8")
    rows = limits()
    corners = [corner.name for corner in spice.read_corners(CONFIG, ROOT)]
    start = time.monotonic()
    results = run(ATTEMPTS, corners, arguments.workers)
    made = provenance(f"{COMMAND} --workers {arguments.workers}", time.monotonic() - start)
    RECORDS.mkdir(exist_ok=True)
    for attempt in ATTEMPTS:
        (RECORDS / f"{attempt.key}.rst").write_text(
            "\n".join(record(attempt, results[attempt.key], made)) + "\n")
    heading = "R2R6 buffer: compensation attempts after extraction"
    PAGE.write_text("\n".join([
        ".. Written by doc/buffer_attempts.py; change the script and run it again, not this page.",
        "", heading, "=" * len(heading), "",
        f"From ``{made['command']}`` at {made['commit']}, in {made['seconds'] / 60:.1f} minutes. "
        f"Each entry is the worst of every corner of signoff/r2r6.toml, with its corner; the "
        f"records in doc/buffer/ give every corner. The note is doc/buffer.rst.", "",
        summary(ATTEMPTS, results, rows), ""]) + "\n")
    print(f"wrote {PAGE.relative_to(ROOT)} and {len(ATTEMPTS)} records in "
          f"{RECORDS.relative_to(ROOT)} ({made['seconds']:.0f} s)")


if __name__ == "__main__":
    main()
