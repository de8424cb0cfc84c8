#!/usr/bin/env python3
"""Runs the switch-pair handover study and writes its tables, doc/handover_tables.rst."""

import argparse
import json
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from functools import partial
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import drivers_deck  # noqa: E402
from santile import kit as kits  # noqa: E402
from santile.analysis import spice  # noqa: E402
from santile.errors import ParameterError, SimulationError  # noqa: E402
from santile.idac6 import handover  # noqa: E402
from santile.idac6.handover import Candidate  # noqa: E402
from santile.measure import datasheet  # noqa: E402
from santile.measure.pages import revision, table  # noqa: E402

COMMAND = "python3 doc/handover.py"
PAGE = ROOT / "doc" / "handover_tables.rst"
RECORDS = ROOT / "doc" / "handover"
CONFIG = ROOT / "signoff" / "idac6.toml"
EXTRACTED = ROOT / "build" / "signoff" / "idac6" / "netlists"
TOP = ROOT / "build" / "netlist" / "idac6.spice"
FOLDER = ROOT / "build" / "handover"
SAMPLES = 40
SINE_CORNER = "tt"
UNITS = 63

# ROWS THAT EVERY CANDIDATE IS HELD TO
# row of signoff/idac6.toml, the study's bench and figure; the margins take the corner of the row
JUDGED = (("driver_pair_current", "drivers", "pair_pct"),
          ("driver_crossing", "drivers", "cross_margin_mv"),
          ("driver_x_rise", "drivers", "x_rise_mv"),
          ("driver_skew", "drivers", "skew_ps"),
          ("driver_spread", "drivers", "spread_ps"),
          ("settling", "settle", "settle_ns"),
          ("bias_margin_m1_mc_ff_hot", "bias", "margin_m1_mv"),
          ("bias_margin_m2_mc_slow", "bias", "margin_m2_mv"),
          ("sfdr", "sine", "sfdr_dbc"))

# CANDIDATES
CANDIDATES = (
    Candidate("as_built", "as built"),
    Candidate("cancel", "charge cancellation: half-width dummy on X, inverted gate",
              added=(handover.cancelling_dummies,),
              subcircuits=tuple(handover.inverter_subcircuits()),
              gate_area=2 * UNITS * 2.0 * 0.13 + 2 * sum(0.9 * 2 ** bit * 0.13 for bit in range(6))),
    Candidate("rail", f"gate high level {handover.RAIL:g} V",
              drivers=(handover.pullups_on_rail,), rail=True),
    Candidate("rail_half", f"gate high level {handover.RAIL:g} V, 2 um unit switch",
              switches=(partial(handover.switch_width, width=2.0),),
              drivers=(handover.pullups_on_rail,), rail=True, unit_width=2.0,
              gate_area=-2 * UNITS * 2.0 * 0.13),
    Candidate("half", "2 um unit switch",
              switches=(partial(handover.switch_width, width=2.0),), unit_width=2.0,
              gate_area=-2 * UNITS * 2.0 * 0.13),
    Candidate("wells", "switch NWell of each bit on X", switches=(handover.wells_on_x,),
              wells_on_x=True),
    Candidate("vbc_cap", "NMOS capacitor 20/5 um on VBC", added=(handover.vbc_capacitor,),
              gate_area=100.0),
    Candidate("x_caps", "PMOS capacitor 8/1.1 um on X for every unit",
              added=(handover.x_capacitors,), gate_area=UNITS * 8.8),
    Candidate("x_caps_pullups", "capacitors on X, NOR pull-ups half as wide",
              drivers=(partial(handover.scale_pullups, factor=0.5),),
              added=(handover.x_capacitors,), gate_area=UNITS * 8.8),
)


# RUNS
def job(kind, candidate, corner, seed, extracted, top, kit):
    """One run; an error is recorded as the run's result, not raised, so that it is tabled."""
    folder = FOLDER / candidate.key / kind / (corner.name if seed is None else f"{corner.name}_{seed}")
    models = kit.path("ngspice") / "models"
    try:
        if kind == "drivers":
            lines = handover.driver_deck(candidate, extracted, corner, models, drivers_deck.deck())
            spice.run_deck(lines, folder, (), kit, "run.sp")
            return handover.driver_figures(folder / "drivers.txt")
        if kind in ("settle", "sine"):
            deck = (ROOT / "benches" / f"{kind}.sp").read_text()
            lines = handover.macro_deck(candidate, extracted, top, corner, models, deck)
            spice.run_deck(lines, folder, (), kit, "run.sp")
            if kind == "settle":
                return handover.carry_figures(folder / "settle.txt")
            return handover.sine_figures(folder / "sine.txt")
        deck = (ROOT / "benches" / "bias.sp").read_text()
        lines = handover.bias_deck(candidate, extracted, corner, models, deck, seed)
        return spice.run_deck(lines, folder, ("margin_m1_mv", "margin_m2_mv"), kit, "run.sp")
    except (SimulationError, ParameterError) as error:
        return {"error": str(error).splitlines()[0][:200]}


def margin_corners(rows):
    """The corner of each margin row that the study samples, by the bias bench's figure."""
    return {figure: rows[name]["corners"][0] for name, kind, figure in JUDGED if kind == "bias"}


def run_all(candidates, corners, workers):
    kit = kits.load()
    extracted = handover.read_cells(EXTRACTED)
    top = handover.schematic_top(TOP.read_text())
    by_name = {corner.name: corner for corner in corners}
    jobs = []
    for candidate in candidates:
        for corner in corners:
            jobs += [("drivers", candidate, corner, None), ("settle", candidate, corner, None)]
        jobs.append(("sine", candidate, by_name[SINE_CORNER], None))
        for corner_name in margin_corners(datasheet.limits(CONFIG)).values():
            jobs += [("bias", candidate, by_name[corner_name], seed)
                     for seed in range(1, SAMPLES + 1)]
    with ProcessPoolExecutor(workers) as pool:
        futures = [pool.submit(job, kind, candidate, corner, seed, extracted, top, kit)
                   for kind, candidate, corner, seed in jobs]
        results = {}
        for (kind, candidate, corner, seed), future in zip(jobs, futures):
            entry = results.setdefault(candidate.key, {}).setdefault(kind, {})
            entry[corner.name if seed is None else f"{corner.name} {seed}"] = future.result()
    return results


# FORMATTING
def number(value, digits=1):
    return f"{value:.{digits}f}"


def worst(entries, name, pick, digits=1):
    """The worst figure over the runs that gave one, with its run; runs with errors are named."""
    found = [(values[name], where) for where, values in entries.items() if "error" not in values]
    failed = [where for where, values in entries.items() if "error" in values]
    if not found:
        return "no run"
    value, where = pick(found, key=lambda item: item[0])
    text = f"{number(value, digits)} ({where})"
    return text + (f", {len(failed)} failed" if failed else "")


def margins(entries, name, corner):
    samples = [(where, values) for where, values in entries.items()
               if where.startswith(corner + " ") and "error" not in values]
    failed = len([where for where, values in entries.items()
                  if where.startswith(corner + " ") and "error" in values])
    if not samples:
        return "no run"
    value, seed = handover.least([(where.split()[-1], values) for where, values in samples])[name]
    return f"{number(value)} (sample {seed})" + (f", {failed} failed" if failed else "")


def summary_rows(candidates, results):
    margin_at = margin_corners(datasheet.limits(CONFIG))
    rows = []
    for candidate in candidates:
        found = results[candidate.key]
        drivers, carry, sine = found["drivers"], found["settle"], found["sine"][SINE_CORNER]
        msb = handover.STUDIED_BITS[-1]
        rows.append([candidate.key,
                     worst(drivers, f"x_dip_mv_b{msb}", max),
                     worst(drivers, f"pair_pct_b{msb}", min),
                     worst(drivers, "pair_pct_b0", min),
                     worst(drivers, "cross_margin_mv", min),
                     worst(drivers, "x_rise_mv", max),
                     worst(drivers, "skew_ps", max),
                     worst(drivers, "spread_ps", max),
                     worst(carry, "peak_mv", lambda found, key: max(found, key=lambda i: abs(i[0]))),
                     worst(carry, "glitch_fc_up", lambda found, key: max(found, key=lambda i: abs(i[0])), 2),
                     worst(carry, "settle_ns", max, 2),
                     margins(found["bias"], "margin_m1_mv", margin_at["margin_m1_mv"]),
                     margins(found["bias"], "margin_m2_mv", margin_at["margin_m2_mv"]),
                     sine.get("error") or number(sine["hd2_dbc"]),
                     sine.get("error") or number(sine["sfdr_dbc"], 2),
                     number(candidate.gate_area, 0)])
    return rows


def corner_rows(candidate, results, corners):
    found = results[candidate.key]
    msb = handover.STUDIED_BITS[-1]
    rows = []
    for corner in corners:
        drivers, carry = found["drivers"][corner.name], found["settle"][corner.name]
        row = [corner.name]
        if "error" in drivers:
            row += [drivers["error"][:60]] + ["-"] * 6
        else:
            row += [number(drivers[f"x_dip_mv_b{msb}"]), number(drivers["x_dip_mv_b0"]),
                    number(drivers[f"pair_pct_b{msb}"]), number(drivers["pair_pct_b0"]),
                    number(drivers["cross_margin_mv"]), number(drivers["skew_ps"]),
                    number(drivers["spread_ps"])]
        if "error" in carry:
            row += [carry["error"][:60], "-", "-", "-"]
        else:
            row += [number(carry["peak_mv"]), number(carry["glitch_fc_up"], 2),
                    number(carry["glitch_fc_down"], 2), number(carry["settle_ns"], 2)]
        rows.append(row)
    return rows


# ROWS
def judge(found, rows):
    """Each judged row's worst figure over the candidate's runs, where it came from, and whether
    it holds; a row with a failed run or no run is missed."""
    verdicts = []
    for name, kind, figure in JUDGED:
        spec = rows[name]
        low, high = spec.get("min"), spec.get("max")
        entries = found.get(kind, {})
        if kind == "bias":
            corner = spec["corners"][0]
            entries = {where: values for where, values in entries.items()
                       if where.startswith(corner + " ")}
        failed = [where for where, values in entries.items() if "error" in values]
        values = [(values[figure], where) for where, values in entries.items()
                  if "error" not in values]
        if not values:
            verdicts.append((name, None, "no run", False))
            continue
        value, where = (min if low is not None else max)(values, key=lambda item: item[0])
        holds = not failed and (low is None or value >= low) and (high is None or value <= high)
        if failed:
            where += f", no figure at {len(failed)} of {len(entries)} runs"
        verdicts.append((name, value, where, holds))
    return verdicts


def record(candidate, results, corners, rows, made):
    """One attempt as the out_of_reach records cite it."""
    title = f"Handover attempt {candidate.key}: {candidate.title}"
    out = [f".. Written by doc/handover.py; change the script and run it again, not this page.\n",
           f"{title}\n{'=' * len(title)}\n",
           f"From ``{COMMAND}`` at {made}, on the extracted cells of a sign-off run; the note "
           f"is doc/handover.rst. Gate area added: {candidate.gate_area:.0f} um2.\n"]
    verdicts = judge(results[candidate.key], rows)
    out.append(table(["row", "limit", "worst", "where", "holds"],
                     [[name, datasheet.bound(rows[name]),
                       "-" if value is None else f"{value:.2f}", where, "yes" if holds else "no"]
                      for name, value, where, holds in verdicts]))
    out.append(table(["corner", "dip b5 (mV)", "dip b0 (mV)", "pair b5 (%)", "pair b0 (%)",
                      "cross margin (mV)", "skew (ps)", "spread (ps)", "OUTP peak (mV)",
                      "glitch up (fC)", "glitch down (fC)", "settle (ns)"],
                     corner_rows(candidate, results, corners)))
    return "\n".join(out)


# PAGE
def page(candidates, results, corners, made, seconds, workers):
    out = [".. Written by doc/handover.py; change the script and run it again, not this page.\n"]
    add = out.append
    add(f"From ``{COMMAND} --workers {workers}`` at {made}, on the extracted cells of the "
        f"sign-off run left in build/signoff/idac6/netlists, in {seconds / 60:.0f} minutes.\n")
    add("Summary\n-------\n")
    add("Each entry is the worst over the corners of signoff/idac6.toml, with the corner that "
        "gave it, and the number of corners whose run failed; the margins are the least of 40 "
        "mismatch samples at their corner, with the sample, and HD2 and SFDR are read at tt. "
        "The last column is the gate area that the candidate adds (um2).\n")
    add(table(["candidate", "dip b5 (mV)", "pair b5 (%)", "pair b0 (%)", "cross margin (mV)",
               "X rise (mV)", "skew (ps)", "spread (ps)", "OUTP peak (mV)", "glitch up (fC)", "settle (ns)",
               "M1 ff_hot (mV)", "M2 slow (mV)", "HD2 (dBc)", "SFDR (dBc)", "gate area"],
              summary_rows(candidates, results)))
    add("Candidates\n----------\n")
    for candidate in candidates:
        add(f"{candidate.key}: {candidate.title}\n")
    add("By corner\n---------\n")
    for candidate in candidates:
        title = f"{candidate.key}: {candidate.title}"
        add(f"{title}\n{'~' * len(title)}\n")
        add(table(["corner", "dip b5 (mV)", "dip b0 (mV)", "pair b5 (%)", "pair b0 (%)",
                   "cross margin (mV)", "skew (ps)", "spread (ps)", "OUTP peak (mV)",
                   "glitch up (fC)", "glitch down (fC)", "settle (ns)"],
                  corner_rows(candidate, results, corners)))
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--only", nargs="*", help="candidate keys to run (all by default)")
    arguments = parser.parse_args()
    candidates = [candidate for candidate in CANDIDATES
                  if not arguments.only or candidate.key in arguments.only]
    if not candidates:
        raise SystemExit(f"no candidate is named {arguments.only}")
    corners = spice.read_corners(CONFIG, ROOT)
    made = revision(PAGE)
    start = time.monotonic()
    results = run_all(candidates, corners, arguments.workers)
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / "results.json").write_text(json.dumps({"made": made, "results": results}, indent=1))
    if arguments.only:
        print(f"results of {len(candidates)} candidates in {FOLDER / 'results.json'}; the page "
              f"is written only by a run of every candidate")
        return
    PAGE.write_text(page(candidates, results, corners, made, time.monotonic() - start,
                         arguments.workers))
    rows = datasheet.limits(CONFIG)
    RECORDS.mkdir(exist_ok=True)
    for candidate in candidates:
        (RECORDS / f"{candidate.key}.rst").write_text(record(candidate, results, corners, rows,
                                                              made))
    print(f"wrote {PAGE.relative_to(ROOT)} and {len(candidates)} records in "
          f"{RECORDS.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
