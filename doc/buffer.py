#!/usr/bin/env python3
"""Runs the R2R6 output buffer study and writes its tables into doc/buffer.rst."""

import argparse
import json
import math
import statistics
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from santile.analysis import spice  # noqa: E402
from santile.errors import ParameterError, SimulationError  # noqa: E402
from santile.layout.devices import MosSize  # noqa: E402
from santile.measure import amplifier, waveforms  # noqa: E402
from santile.measure.pages import git, table  # noqa: E402
from santile.r2r6 import (BIAS_N, BIAS_P, CASCODE_N, OUTPUT_P, PAIR, STACK_N,  # noqa: E402
                          buffer)

COMMAND = "python3 doc/buffer.py"
PAGE = ROOT / "doc" / "buffer.rst"
CONFIG = ROOT / "signoff" / "r2r6.toml"
FOLDER = ROOT / "build" / "buffer_study"
START = ".. Tables from here to the closing comment are written by doc/buffer.py"
END = ".. End of the tables written by doc/buffer.py."
INPUTS = ("doc/buffer.py", "santile/r2r6", "santile/measure", "santile/analysis/spice.py",
          "santile/layout/devices.py", "signoff/r2r6.toml")

# BENCH
LOW, HIGH = 0.020, 0.335           # V at codes 0 and 63
CODES = {0: LOW, 63: HIGH}
MID = 0.180                        # V at code 32, operating point only
LOAD = 5e3                         # Ohm, with 1 pF
IREF = 1e-6
SMALL = (0.175, 0.180)             # V, the mid-scale step
LARGE = (0.020, 0.340)             # V, the slew step
BAND = 2.5e-3                      # V
# input edges (s), each 1 ns: the small step up and down, code 0, the large step up and down
SMALL_UP, SMALL_DOWN, LARGE_UP, LARGE_DOWN, STOP = 100e-9, 600e-9, 1600e-9, 2100e-9, 2600e-9
TO_LOW = 1100e-9
SAMPLES = 40
SEEDS = range(1, SAMPLES + 1)

# CANDIDATES
@dataclass(frozen=True)
class Candidate:
    key: str
    title: str
    groups: tuple
    miller: tuple
    resistor: tuple
    small_signal: bool = True      # False: operating points only

    def subcircuit(self):
        return subcircuit(self.key, self.groups, self.miller, self.resistor)


def units(groups):
    """Every MOS unit of a device table, as (name, size, drain, gate, source)."""
    found = []
    for name, size, count, drain, gate, source in groups:
        if not isinstance(count, int) or count < 1:
            raise ParameterError(f"{name}: the unit count must be a whole number of at least 1")
        found += [(f"{name}_{index}", size, drain, gate, source) for index in range(1, count + 1)]
    return found


def subcircuit(name, groups, miller, resistor):
    lines = [f".subckt {name} {' '.join(buffer.PINS)}"]
    for unit, size, drain, gate, source in units(groups):
        bulk = "VDD" if size.kind == "pmos" else "VSS"
        lines.append(f"X{unit} {drain} {gate} {source} {bulk} {size.model} w={size.w:g}u "
                     f"l={size.l:g}u ng=1 m=1")
    capacitor, side, top, bottom = miller
    lines.append(f"X{capacitor} {top} {bottom} cap_cmim w={side:g}u l={side:g}u")
    label, size, first, second = resistor
    lines.append(f"X{label} {first} {second} VSS {size.kind} w={size.w:g}u l={size.l:g}u "
                 f"b={size.b}")
    return [*lines, ".ends"]


FOLDED = Candidate("folded", "folded cascode (santile.r2r6.buffer)", buffer.GROUPS, buffer.MILLER,
                   buffer.NULLING_RESISTOR)

# The mirrored OTA shares the folded cascode's bias, output stage and compensation. Its pair
# drains sit on NMOS diodes, mirrored 1:1 into two cascoded branches: the INP side through a
# cascoded PMOS mirror up to O1, the INN side straight down to O1. Its tail is 3.5 uA, so its
# supply matches the folded cascode's.
MIRROR_CASCODE_P = MosSize("pmos", w=4.0, l=0.5)
MIRROR_CASCODE_BIAS_P = MosSize("pmos", w=0.5, l=6.0)     # VCP low enough for the top mirror


def mirrored(key, title, diode, mirror):
    return Candidate(key, title, (
        ("MPB", BIAS_P, 2, "IREF", "IREF", "VDD"),
        ("MPT", BIAS_P, 7, "TAIL", "IREF", "VDD"),
        ("MPN", BIAS_P, 1, "VCN", "IREF", "VDD"),
        ("MNC", STACK_N, 1, "VCN", "VCN", "VBN"),
        ("MNB", BIAS_N, 1, "VBN", "VBN", "VSS"),
        ("MNP", BIAS_N, 1, "VCP", "VBN", "VSS"),
        ("MPC", MIRROR_CASCODE_BIAS_P, 1, "VCP", "VCP", "VDD"),
        ("MP1", PAIR, 4, "DL", "INN", "TAIL"),
        ("MP2", PAIR, 4, "DR", "INP", "TAIL"),
        ("MN1", diode, 1, "DL", "DL", "VSS"),
        ("MN2", diode, 1, "DR", "DR", "VSS"),
        ("MN3", diode, 1, "SL", "DR", "VSS"),
        ("MN4", diode, 1, "SR", "DL", "VSS"),
        ("MN5", CASCODE_N, 1, "AL", "VCN", "SL"),
        ("MN6", CASCODE_N, 1, "O1", "VCN", "SR"),
        ("ML1", mirror, 1, "PL", "AL", "VDD"),
        ("ML2", mirror, 1, "PR", "AL", "VDD"),
        ("MC1", MIRROR_CASCODE_P, 1, "AL", "VCP", "PL"),
        ("MC2", MIRROR_CASCODE_P, 1, "O1", "VCP", "PR"),
        ("MO", OUTPUT_P, 2, "OUT", "O1", "VDD"),
        ("MS", BIAS_N, 1, "OUT", "VBN", "VSS"),
    ), buffer.MILLER, buffer.NULLING_RESISTOR)


# sized for the phase margin, then with the mirrors sized for the offset
MIRRORED = mirrored("mirrored", "current-mirror OTA, NMOS diodes 4/0.5 um, PMOS mirror 2/0.5 um",
                    MosSize("nmos", w=4.0, l=0.5), MosSize("pmos", w=2.0, l=0.5))
MATCHED = mirrored("matched", "current-mirror OTA, NMOS diodes 12/2 um, PMOS mirror 2/2 um",
                   MosSize("nmos", w=12.0, l=2.0), MosSize("pmos", w=2.0, l=2.0))

# design review R14: PMOS pair into a plain NMOS mirror, output device on the pair's drain; the
# tail (4 uA) and sink (2 uA) come from the same IREF bias
R14_PAIR = MosSize("pmos", w=4.0, l=1.0)
R14_MIRROR = MosSize("nmos", w=2.0, l=1.0)
R14_OUTPUT = MosSize("pmos", w=4.0, l=0.5)
PLAIN = Candidate("plain", "R14: NMOS mirror load", (
    ("MPB", BIAS_P, 2, "IREF", "IREF", "VDD"),
    ("MPT", BIAS_P, 8, "TAIL", "IREF", "VDD"),
    ("MPN", BIAS_P, 1, "VBN", "IREF", "VDD"),
    ("MNB", BIAS_N, 1, "VBN", "VBN", "VSS"),
    ("MP1", R14_PAIR, 1, "DL", "INN", "TAIL"),
    ("MP2", R14_PAIR, 1, "O1", "INP", "TAIL"),
    ("MN1", R14_MIRROR, 1, "DL", "DL", "VSS"),
    ("MN2", R14_MIRROR, 1, "O1", "DL", "VSS"),
    ("MO", R14_OUTPUT, 1, "OUT", "O1", "VDD"),
    ("MS", BIAS_N, 4, "OUT", "VBN", "VSS"),
), buffer.MILLER, buffer.NULLING_RESISTOR, small_signal=False)

CANDIDATES = (FOLDED, MIRRORED, MATCHED, PLAIN)


# DECKS
def corner_lines(corner, process=None):
    return [f".lib cornerMOSlv.lib mos_{process or corner.process}",
            f".lib cornerCAP.lib cap_{corner.res}", f".lib cornerRES.lib res_{corner.res}",
            f".temp {corner.temp:g}"]


def follower(candidate, vdd, input_source):
    """The buffer in unity gain into its load, instance X2, supply Vdd2, input source Vin2."""
    return [f"Vdd2 vdd2 0 {vdd:g}", f"Iref2 iref2 0 {IREF:g}", f"Vin2 inp2 0 {input_source}",
            f"X2 vdd2 0 iref2 inp2 out2 out2 {candidate.key}", f"Rload2 out2 0 {LOAD:g}",
            "Cload2 out2 0 1p"]


def pair_probe(field, device="xmp2_1"):
    return f"@n.x2.{device}.nsg13_lv_pmos[{field}]"


def operating_lines(code):
    """OUT less the input (mV), VDD current less the load's (uA), and the source-drain voltage
    less the saturation voltage (mV) of each side of the pair."""
    lines = [f"let error_{code} = 1000 * (v(out2) - v(inp2))",
             f"let supply_{code} = 1e6 * (-i(vdd2) - v(out2) / {LOAD:g})"]
    for side, device in (("inp", "xmp2_1"), ("inn", "xmp1_1")):
        lines.append(f"let margin_{side}_{code} = 1000 * (abs({pair_probe('vds', device)})"
                     f" - abs({pair_probe('vdss', device)}))")
    return lines


def operating_names(code):
    return [f"error_{code}", f"supply_{code}", f"margin_inp_{code}", f"margin_inn_{code}"]


def mid_scale_lines():
    return [f"alter vin2 dc = {MID:g}", "op", "let error_32 = 1000 * (v(out2) - v(inp2))",
            "print error_32"]


def names():
    return [*(name for code in CODES for name in operating_names(code)), "error_32"]


def small_signal_deck(candidate, corner):
    lines = [f"* r2r6 buffer study, {candidate.key} at {corner.name}", *corner_lines(corner),
             *candidate.subcircuit(),
             "* LOOP BROKEN FOR .AC",
             f"Vdd1 vdd1 0 {corner.vdd:g}", f"Iref1 iref1 0 {IREF:g}", f"Vin1 inp1 0 {LOW:g}",
             f"X1 vdd1 0 iref1 inp1 inn1 out1 {candidate.key}", "Lbreak out1 inn1 1e9",
             "Cbreak inn1 drive 1", "Vdrive drive 0 dc 0 ac 1", f"Rload1 out1 0 {LOAD:g}",
             "Cload1 out1 0 1p",
             "* FOLLOWER",
             *follower(candidate, corner.vdd, f"dc {LOW:g} ac 1"),
             ".control", "set num_threads=1", "set numdgt=10", "set wr_singlescale",
             "set wr_vecnames"]
    for code, level in CODES.items():
        lines += [f"alter vin1 dc = {level:g}", f"alter vin2 dc = {level:g}", "op",
                  *operating_lines(code), *(f"print {name}" for name in operating_names(code)),
                  "ac dec 40 1 1g",
                  "let loop_db = db(-v(out1) / v(inn1))",
                  "let loop_deg = 180 / pi * cph(-v(out1) / v(inn1))",
                  "let closed_db = db(v(out2))",
                  f"wrdata ac_{code}.txt loop_db loop_deg closed_db"]
    return [*lines, *mid_scale_lines(), ".endc", ".end"]


def step_source():
    edges = [(SMALL_UP, SMALL[1]), (SMALL_DOWN, SMALL[0]), (TO_LOW, LARGE[0]),
             (LARGE_UP, LARGE[1]), (LARGE_DOWN, LARGE[0])]
    points, level = [f"0 {SMALL[0]:g}"], SMALL[0]
    for at, new in edges:
        points += [f"{at * 1e9:g}n {level:g}", f"{at * 1e9 + 1:g}n {new:g}"]
        level = new
    return f"pwl({' '.join(points)})"


def step_deck(candidate, corner):
    return [f"* r2r6 buffer study, {candidate.key} steps at {corner.name}", *corner_lines(corner),
            *candidate.subcircuit(), *follower(candidate, corner.vdd, step_source()),
            ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            f"tran 0.1n {STOP * 1e9:g}n 0 0.1n", "wrdata steps.txt v(inp2) v(out2)",
            ".endc", ".end"]


def operating_deck(candidate, corner):
    lines = [f"* r2r6 buffer study, {candidate.key} operating points at {corner.name}",
             *corner_lines(corner), *candidate.subcircuit(),
             *follower(candidate, corner.vdd, f"dc {LOW:g}"),
             ".control", "set num_threads=1", "set numdgt=10"]
    for code, level in CODES.items():
        lines += [f"alter vin2 dc = {level:g}", "op", *operating_lines(code),
                  *(f"print {name}" for name in operating_names(code))]
    return [*lines, *mid_scale_lines(), ".endc", ".end"]


def mismatch_circuit(candidate):
    """The follower at tt with the kit's MOS mismatch, a file that a seeded deck sources."""
    tt = spice.Corner("tt", "tt", 1.2, 27.0)
    return [f"* r2r6 buffer study, {candidate.key} with mismatch",
            *corner_lines(tt, process="tt_mismatch"), *candidate.subcircuit(),
            *follower(candidate, tt.vdd, f"dc {LOW:g}"), ".end"]


def mismatch_deck(circuit, seed):
    # The kit draws each device's mismatch (agauss) as the netlist is parsed, so the seed is set
    # before the circuit is sourced. A set rndseed line in .spiceinit gave different draws for
    # the same seed on this ngspice.
    return [f"* r2r6 buffer study, mismatch seed {seed}", ".control", "set num_threads=1",
            "set numdgt=10", f"setseed {seed}", f"source {circuit}", "op",
            "let error_0 = 1000 * (v(out2) - v(inp2))", "print error_0",
            f"alter vin2 dc = {MID:g}", "op",
            "let offset = 1000 * (v(out2) - v(inp2))", "print offset", ".endc", ".end"]


# FIGURES
def step_figures(time, out):
    """Settling of the small step (s, worse edge) and slew of the large step (V/s, worse edge)."""
    up, _ = amplifier.settling(time, out, SMALL_UP, SMALL_DOWN, BAND)
    down, _ = amplifier.settling(time, out, SMALL_DOWN, TO_LOW, BAND)
    rise = amplifier.slew_rate(time, out, LARGE_UP, LARGE_DOWN, *LARGE)
    fall = amplifier.slew_rate(time, out, LARGE_DOWN, STOP, *reversed(LARGE))
    return {"settle_up": up, "settle_down": down, "settle": max(up, down),
            "slew_rise": rise, "slew_fall": fall, "slew": min(rise, fall)}


def small_signal_figures(folder, code):
    """The loop's figures at one load, and the closed-loop bandwidth, which is None where the
    response crosses its -3 dB level more than once (a peak beyond a first fall)."""
    response = amplifier.read_response(Path(folder) / f"ac_{code}.txt", "ac response",
                                       ("loop_db", "loop_deg", "closed_db"))
    loop = amplifier.loop_figures(response["frequency"], response["loop_db"], response["loop_deg"])
    try:
        bandwidth = amplifier.bandwidth(response["frequency"], response["closed_db"]) / 1e6
    except SimulationError as error:
        if "crosses" not in str(error):
            raise
        bandwidth = None
    return {f"gain_{code}": loop["gain_db"], f"unity_{code}": loop["unity_hz"] / 1e6,
            f"pm_{code}": loop["margin_deg"], f"bandwidth_{code}": bandwidth}


def corner_run(candidate, corner, folder):
    folder = Path(folder)
    if not candidate.small_signal:
        figures = spice.run_deck(operating_deck(candidate, corner), folder / "op", names())
        return {**figures, "bow": bow(figures)}
    figures = spice.run_deck(small_signal_deck(candidate, corner), folder / "ac", names())
    figures["bow"] = bow(figures)
    for code in CODES:
        figures.update(small_signal_figures(folder / "ac", code))
    spice.run_deck(step_deck(candidate, corner), folder / "steps")
    steps = waveforms.read_waveforms(folder / "steps" / "steps.txt", "buffer steps",
                                     ("inp2", "out2"))
    step = step_figures(steps["time"], steps["out2"])
    figures.update({"settle": step["settle"] * 1e9, "settle_up": step["settle_up"] * 1e9,
                    "settle_down": step["settle_down"] * 1e9, "slew": step["slew"] / 1e6,
                    "slew_rise": step["slew_rise"] / 1e6, "slew_fall": step["slew_fall"] / 1e6})
    return figures


def bow(figures):
    """OUT less the input at code 32 against the line through codes 0 and 63, mV."""
    return figures["error_32"] - (figures["error_0"] + figures["error_63"]) / 2


def mismatch_run(candidate, seed, folder):
    return spice.run_deck(mismatch_deck(Path(folder).parent / "circuit.cir", seed), folder,
                          ("error_0", "offset"))


def worst(values, pick):
    """(value, name) of the least (pick "min") or greatest ("max") of {name: value}, by magnitude
    for "abs"; the first name wins a tie."""
    if not values:
        raise ParameterError("no values to choose a worst from")
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SimulationError(f"{name}: {value!r} is not a finite number")
    key = {"min": lambda name: values[name], "max": lambda name: -values[name],
           "abs": lambda name: -abs(values[name])}[pick]
    name = min(values, key=key)
    return values[name], name


def check_seeds(offsets, repeat):
    """The first seed run twice must give the same offset, and no two seeds the same."""
    values = list(offsets.values())
    first = values[0]
    if repeat != first:
        raise SimulationError(f"the first seed gave {first} mV and {repeat} mV in two runs")
    if len(set(values)) < len(values):
        raise SimulationError("two seeds gave the same offset, so the mismatch is not drawn anew")


def sigma(values):
    if len(values) < 2:
        raise ParameterError("a sigma needs at least two samples")
    return statistics.stdev(values)


# RUNS
def run_study(candidates, corners, workers):
    jobs = [(candidate, corner) for candidate in candidates for corner in corners]
    mismatch_jobs = []
    for candidate in candidates:
        if not candidate.small_signal:
            continue
        folder = FOLDER / candidate.key / "mismatch"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "circuit.cir").write_text("\n".join(mismatch_circuit(candidate)) + "\n")
        mismatch_jobs += [(candidate, seed, folder / f"seed_{seed}") for seed in SEEDS]
        mismatch_jobs.append((candidate, SEEDS[0], folder / f"seed_{SEEDS[0]}_again"))

    with ThreadPoolExecutor(max_workers=workers) as pool:
        corner_futures = [pool.submit(corner_run, candidate, corner,
                                      FOLDER / candidate.key / corner.name)
                          for candidate, corner in jobs]
        mismatch_futures = [pool.submit(mismatch_run, *job) for job in mismatch_jobs]
        by_corner = [future.result() for future in corner_futures]
        samples = [future.result() for future in mismatch_futures]

    results = {candidate.key: {"corners": {}, "offsets": {}, "zero": {}}
               for candidate in candidates}
    for (candidate, corner), figures in zip(jobs, by_corner):
        results[candidate.key]["corners"][corner.name] = figures
    for (candidate, seed, folder), figures in zip(mismatch_jobs, samples):
        entry = results[candidate.key]
        if folder.name.endswith("_again"):
            entry["repeat"] = figures["offset"]
        else:
            entry["offsets"][str(seed)] = figures["offset"]
            entry["zero"][str(seed)] = figures["error_0"]
    for entry in results.values():
        if not entry["offsets"]:
            continue
        check_seeds(entry["offsets"], entry["repeat"])
        entry["sigma"] = sigma(list(entry["offsets"].values()))
        entry["mean"] = statistics.mean(entry["offsets"].values())
    return results


# TABLES
def figure(corners, name, pick):
    """(value, corner) of the worst of the corners that gave the figure, or (None, None) if none
    did, and the corners that gave none."""
    values = {corner: figures[name] for corner, figures in corners.items()
              if figures[name] is not None}
    missing = [corner for corner, figures in corners.items() if figures[name] is None]
    return (*(worst(values, pick) if values else (None, None)), missing)


SUMMARY = (  # heading, figure, worst pick, format, target
    ("Supply at code 0 (uA)", "supply_0", "max", ".2f", ("max", 11.0)),
    ("Supply at code 63 (uA)", "supply_63", "max", ".2f", ("max", 11.0)),
    ("OUT - IN at code 0 (mV)", "error_0", "abs", "+.2f", ("abs", 10.0)),
    ("OUT - IN at code 63 (mV)", "error_63", "abs", "+.2f", None),
    ("Code 32 off the line of codes 0 and 63 (mV)", "bow", "abs", "+.2f", None),
    ("Phase margin at code 0 (deg)", "pm_0", "min", ".1f", ("min", 60.0)),
    ("Phase margin at code 63 (deg)", "pm_63", "min", ".1f", ("min", 60.0)),
    ("Unity-gain frequency at code 0 (MHz)", "unity_0", "min", ".2f", None),
    ("Unity-gain frequency at code 63 (MHz)", "unity_63", "min", ".2f", None),
    ("DC loop gain at code 0 (dB)", "gain_0", "min", ".1f", ("min", 60.0)),
    ("DC loop gain at code 63 (dB)", "gain_63", "min", ".1f", ("min", 60.0)),
    ("Closed-loop bandwidth at code 0 (MHz)", "bandwidth_0", "min", ".2f", ("min", 10.0)),
    ("Closed-loop bandwidth at code 63 (MHz)", "bandwidth_63", "min", ".2f", ("min", 10.0)),
    ("Settling of the 5 mV step (ns)", "settle", "max", ".1f", None),
    ("Slew rate (V/us)", "slew", "min", ".1f", ("min", 10.0)),
    ("Pair margin at code 0, INP side (mV)", "margin_inp_0", "min", ".0f", None),
    ("Pair margin at code 0, INN side (mV)", "margin_inn_0", "min", ".0f", None),
)
SIGMA_TARGET = ("max", 2.5)        # mV
ZERO_TARGET = ("abs", 10.0)        # mV, every sample


def misses(value, target):
    if target is None:
        return False
    pick, limit = target
    return {"min": value < limit, "max": value > limit, "abs": abs(value) > limit}[pick]


def target_text(target):
    if target is None:
        return ""
    pick, limit = target
    return {"min": f">= {limit:g}", "max": f"<= {limit:g}", "abs": f"within {limit:g}"}[pick]


def marked(text, value, target):
    return f"{text}, misses" if misses(value, target) else text


CORNER_COLUMNS = (  # heading, figure, format
    ("Supply 0 / 63 (uA)", ("supply_0", "supply_63"), ".2f"),
    ("OUT - IN 0 / 32 / 63 (mV)", ("error_0", "error_32", "error_63"), "+.2f"),
    ("PM 0 / 63 (deg)", ("pm_0", "pm_63"), ".1f"),
    ("UGF 0 / 63 (MHz)", ("unity_0", "unity_63"), ".2f"),
    ("Gain 0 / 63 (dB)", ("gain_0", "gain_63"), ".1f"),
    ("BW 0 / 63 (MHz)", ("bandwidth_0", "bandwidth_63"), ".2f"),
    ("Settle up / down (ns)", ("settle_up", "settle_down"), ".1f"),
    ("Slew rise / fall (V/us)", ("slew_rise", "slew_fall"), ".1f"),
    ("Pair margin INP / INN at 0 (mV)", ("margin_inp_0", "margin_inn_0"), ".0f"),
)


def summary_table(candidates, results):
    rows = []
    for heading, name, pick, form, target in SUMMARY:
        row = [heading, target_text(target)]
        for candidate in candidates:
            value, where, missing = figure(results[candidate.key]["corners"], name, pick)
            text = "" if value is None else marked(f"{value:{form}} ({where})", value, target)
            if missing:
                text += f"{'; ' if text else ''}none read at {', '.join(missing)}"
            row.append(text)
        rows.append(row)
    row = ["Offset sigma, 40 samples at tt (mV)", target_text(SIGMA_TARGET)]
    for candidate in candidates:
        value = results[candidate.key]["sigma"]
        row.append(marked(f"{value:.2f}", value, SIGMA_TARGET))
    rows.append(row)
    row = ["Largest OUT - IN at code 0, 40 samples (mV)", target_text(ZERO_TARGET)]
    for candidate in candidates:
        value, seed = worst(results[candidate.key]["zero"], "abs")
        row.append(marked(f"{value:+.2f} (seed {seed})", value, ZERO_TARGET))
    rows.append(row)
    return table(["Figure", "Target", *(candidate.key for candidate in candidates)], rows)


def corner_table(entry, corners):
    rows = []
    for corner in corners:
        figures = entry["corners"][corner.name]
        row = [corner.name]
        for _, names, form in CORNER_COLUMNS:
            row.append(" / ".join("-" if figures[name] is None else f"{figures[name]:{form}}"
                                  for name in names))
        rows.append(row)
    return table(["Corner", *(heading for heading, _, _ in CORNER_COLUMNS)], rows)


def plain_table(entry, corners):
    rows = []
    for corner in corners:
        figures = entry["corners"][corner.name]
        rows.append([corner.name, f"{figures['error_0']:+.1f}", f"{figures['error_63']:+.1f}",
                     f"{figures['supply_0']:.2f}"])
    return table(["Corner", "OUT - IN at code 0 (mV)", "OUT - IN at code 63 (mV)",
                  "Supply at code 0 (uA)"], rows)


def corner_list(corners):
    rows = [[corner.name, corner.process, f"{corner.vdd:g}", f"{corner.temp:g}", corner.res]
            for corner in corners]
    return table(["Corner", "MOS", "VDD (V)", "Temperature (C)", "R and C"], rows)


def tables(candidates, results, corners, made):
    out = [f"{START}; change the script and run it again, not them.", "",
           f"From ``{made['command']}`` at {made['commit']}, in "
           f"{made['seconds'] / 60:.1f} minutes.",
           "", "Corners", "~~~~~~~", "", corner_list(corners),
           "Worst over the corners", "~~~~~~~~~~~~~~~~~~~~~~", "",
           "Each entry is the worst of every corner, with the corner that gave it. OUT - IN is "
           "taken by magnitude. The offset sigma is over seeds 1 to 40 at tt, at 180 mV.", "",
           summary_table([candidate for candidate in candidates if candidate.small_signal],
                         results)]
    for candidate in candidates:
        entry = results[candidate.key]
        title = f"{candidate.key}: {candidate.title}"
        out += [title, "~" * len(title), ""]
        if candidate.small_signal:
            out.append(corner_table(entry, corners))
        else:
            out.append(plain_table(entry, corners))
    return "\n".join([*out, END])


def write_page(text):
    page = PAGE.read_text() if PAGE.exists() else ""
    lines = page.splitlines()
    starts = [number for number, line in enumerate(lines) if line.startswith(START)]
    ends = [number for number, line in enumerate(lines) if line == END]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise SystemExit(f"{PAGE} must hold one opening and one closing "
                         f"comment of the generated tables, in that order")
    lines[starts[0]:ends[0] + 1] = text.splitlines()
    PAGE.write_text("\n".join(lines) + "\n")


def provenance(command, seconds):
    """The command, the commit, and those files the study reads that differ from the commit."""
    made = f"commit {git('rev-parse', '--short', 'HEAD')}"
    changed = git("diff", "--name-only", "HEAD", "--", *INPUTS).split()
    added = git("ls-files", "--others", "--exclude-standard", "--", *INPUTS).split()
    if changed or added:
        made += f" with uncommitted changes to {', '.join(changed + added)}"
    return {"command": command, "commit": made, "seconds": seconds}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--tables", action="store_true",
                        help="write the tables from the last run's results, running nothing")
    arguments = parser.parse_args()
    if not 1 <= arguments.workers <= 4:
        raise SystemExit("--workers must be 1 to 4")
    corners = spice.read_corners(CONFIG, ROOT)
    saved = FOLDER / "results.json"

    if arguments.tables:
        record = json.loads(saved.read_text())
        made, results = record["made"], record["results"]
    else:
        start = time.monotonic()
        results = run_study(CANDIDATES, corners, arguments.workers)
        made = provenance(f"{COMMAND} --workers {arguments.workers}", time.monotonic() - start)
        saved.write_text(json.dumps({"made": made, "results": results}, indent=1))
    write_page(tables(CANDIDATES, results, corners, made))
    print(f"wrote the tables of {PAGE.relative_to(ROOT)} from {made['command']} at "
          f"{made['commit']} ({made['seconds']:.0f} s)")


if __name__ == "__main__":
    main()
