#!/usr/bin/env python3
"""Runs the IDAC6 unit-cell sizing study and writes its page, doc/sizing_study.rst."""

import argparse
import sys
import time
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from santile.analysis import sizing, spice  # noqa: E402
from santile.measure.pages import revision, table  # noqa: E402

COMMAND = "python3 doc/sizing_study.py"
FAULT_LENGTH = 0.13
MONTE_CARLO_SAMPLES = 400
MONTE_CARLO_SEED = 11


# FORMATTING
def mv(volts):
    return f"{volts * 1000:.0f}"


def mohm(ohms):
    return f"{ohms / 1e6:.0f}"


def percent(value, reference):
    return f"{(value / reference - 1) * 100:+.2f}"


def size(device):
    return f"{device.w:g}/{device.l:g}"


def worst(outcome, figure):
    name, value = min(((name, figure(f)) for name, f in outcome.figures.items()),
                      key=lambda item: item[1])
    return value, name


# PAGE
def page(study, checked, points, rules, mismatch, made, seconds, monte_carlo=None):
    out = []
    add = out.append
    chosen = study.attempts["least area"]
    add("IDAC6 unit cell: sizing study\n=============================\n")
    add(f".. Written by doc/sizing_study.py; change the script and run it again, not this page.\n"
        f".. chosen: {chosen.unit.describe() if chosen else 'none'}\n")
    add(f"Every figure on this page comes from one run of ``{COMMAND}`` at {made}, "
        f"which took {seconds / 60:.0f} minutes. Operating points are ngspice runs of the "
        f"kit's models, one thread each, with the unit in circuit: a diode-connected reference "
        f"unit on 1 uA sets VBP, a source sets VBC a fixed offset under VBP, and a unit switch "
        f"with its gate at VSS and its NWell on VDD carries the unit's current into 5 kOhm "
        f"held at the full-scale {sizing.FULL_SCALE:g} V. Node X is simulated, never set.\n")

    add("Rules\n-----\n")
    add(table(["Rule", "Value"], [
        ["unit sigma at tt, from gm/ID of M1 in circuit", f"{rules.sigma * 100:g} % at most"],
        ["M1 and M2 above saturation (vds - vdsat), every point", f"{mv(rules.margin)} mV or more"],
        ["Rout by the drain-resistance row, every point (L2 rule)",
         f"{mohm(rules.rout)} MOhm or more ({sizing.ROUT_FACTOR} times the rout row)"],
        ["W2", "W1 or more"],
        ["VBC above the bias sink's vdsat at slow",
         f"sink sg13_lv_nmos {size(sizing.SINK)} um at 1 uA"],
        ["kit mismatch, sg13_lv_pmos",
         f"A_VT {mismatch.vt * 1000:g} mV um, A_beta {mismatch.beta * 100:g} % um, "
         f"W {mismatch.w * 1000:g} nm, L {mismatch.l * 1000:g} nm"],
    ]))
    add("The unit sigma is sqrt((gm/ID A_VT)^2/WL + A_beta^2/WL + (dW/W)^2 + (dL/L)^2) for M1; "
        "the cascode's own mismatch is divided by its gain and left out. Rout is the resistance "
        "looking into the drain of M2 with R_S the output resistance of M1, R_G = 0 and R_F "
        "open, from the table \"Expressions for MOS Transistors\" of \"Generalized Gain and "
        "Impedance Expressions for Single-Transistor Amplifiers\" (Conclusion). The drain and "
        "source junctions to the well (gjd, gjs of the operating point) are added as "
        "conductances to VDD at S and X; at 125 C the drain junction of M2 alone carries up "
        "to a quarter of the output conductance.\n")

    add(table(["Point", "Corners", "Process", "VDD (V)", "Temp (C)"],
              [[p.name, p.label, p.process, f"{p.vdd:g}", f"{p.temp:g}"] for p in points]))

    grid = sizing.GRID
    add("Search\n------\n")
    add(f"The grid is M1 width {grid.source_widths[0]:g} to {grid.source_widths[-1]:g} um "
        f"in steps of 0.1 um at lengths {', '.join(f'{l:g}' for l in grid.source_lengths)} um; "
        f"W2 of {', '.join(f'{r:g}' for r in grid.cascode_ratios)} times W1; L2 of "
        f"{', '.join(f'{l:g}' for l in grid.cascode_lengths)} um; unit switch widths of "
        f"{', '.join(f'{w:g}' for w in grid.switches)} um at {sizing.SWITCH_L:g} um; VBC "
        f"{mv(grid.offsets[0])} to {mv(grid.offsets[-1])} mV under VBP in 20 mV steps. Each M1 "
        f"size is first screened at tt for its unit sigma (with a provisional cascode twice as "
        f"wide and 1 um long, a 2 um switch and VBC 250 mV under VBP). The least-area M1 that "
        f"passes at each length is then judged with every completion at every point, and so is "
        f"every smaller passing M1 than the least feasible one, up to {grid.most_sources} "
        f"sizes.\n")

    rows = []
    for length in grid.source_lengths:
        passing = [r for r in study.screened if r[0].l == length and r[2] <= rules.sigma]
        if passing:
            source, ratio, sigma = min(passing, key=lambda r: r[0].w)
            rows.append([f"{length:g}", f"{source.w:g}", f"{source.w * source.l:.2f}",
                         f"{ratio:.2f}", f"{sigma * 100:.3f}"])
        else:
            widest = max((r for r in study.screened if r[0].l == length), key=lambda r: r[0].w)
            rows.append([f"{length:g}", "none", "", f"{widest[1]:.2f}",
                         f"{widest[2] * 100:.3f} at {widest[0].w:g} um"])
    add("Least M1 width meeting the unit sigma at each length (tt):\n")
    add(table(["L1 (um)", "W1 (um)", "Area (um2)", "gm/ID (1/V)", "Sigma (%)"], rows))

    rows = []
    for source, outcomes in sorted(study.judged.items(), key=lambda i: i[0].w * i[0].l):
        feasible = [o for o in outcomes if o.feasible]
        misses = Counter(miss.split(" at ")[0].split(" ")[0] + " at " + miss.split(" at ")[-1]
                         for o in outcomes for miss in o.misses)
        common = "; ".join(f"{what} ({count})" for what, count in misses.most_common(2))
        rows.append([size(source), f"{source.w * source.l:.2f}", len(outcomes), len(feasible),
                     common if not feasible else ""])
    add("M1 sizes judged in full, with the two misses most often met by their completions:\n")
    add(table(["M1 (um)", "Area (um2)", "Completions", "Feasible", "Most common misses"], rows))
    if study.capped:
        add(f"The search stopped at its limit of {grid.most_sources} M1 sizes.\n")

    add("Three attempts\n--------------\n")
    add("Each attempt meets every rule above; they differ in what they favour. Least area is "
        "the least M1 area, then the shortest L2 that meets the Rout rule, then the widest least "
        "margin, which sets W2, the switch and the VBC offset. Widest swing gives the most room for X (the least M2 "
        "margin less 50 mV). Most Rout gives the highest least Rout.\n")
    rows = []
    for name, outcome in study.attempts.items():
        if outcome is None:
            rows.append([name, "no unit meets every rule", "", "", "", "", ""])
            continue
        margin, where = worst(outcome, lambda f: min(f.m1.margin, f.m2.margin))
        least, at = worst(outcome, lambda f: f.rout)
        unit = outcome.unit
        rows.append([name, f"{size(unit.source)}", f"{size(unit.cascode)}",
                     f"{unit.switch:g}", mv(unit.offset), f"{outcome.sigma * 100:.3f}",
                     f"{mv(margin)} ({where})", f"{mv(outcome.swing)}",
                     f"{mohm(least)} ({at})"])
    add(table(["Attempt", "M1 (um)", "M2 (um)", "Switch W (um)", "VBC offset (mV)",
               "Sigma (%)", "Least margin (mV)", "Swing (mV)", "Least Rout (MOhm)"], rows))

    if chosen:
        add("Chosen cell at every point\n--------------------------\n")
        add(f"The least-area attempt is the cell: {chosen.unit.describe()}. Rout and the two "
            f"gains are each given from the expressions and from a direct ngspice .ac of the "
            f"same circuit (X held at its simulated voltage for Rout; VBP or VBC driven with "
            f"the other an ac ground for the gains). The VBC gain is the common-source row of "
            f"M2 degenerated by M1, times the common-gate row of the switch into 5 kOhm; the "
            f"VBP gain is the common-source row of M1 into the resistance looking into the "
            f"source of M2, times the common-gate rows of M2 and of the switch.\n")
        outcome = checked["least area"][0]
        rows = []
        for point in points:
            f = outcome.figures[point.name]
            rows.append([point.name, mv(f.x), mv(f.vbc), mv(f.m1.margin), mv(f.m2.margin),
                         mv(f.sink_margin), f"{f.gm_over_id:.2f}",
                         mohm(f.predicted["rout"]), mohm(f.measured["rout"]),
                         percent(f.predicted["rout"], f.measured["rout"]),
                         f"{f.predicted['vbc'] * 1e3:.4f}", f"{f.measured['vbc'] * 1e3:.4f}",
                         percent(f.predicted["vbc"], f.measured["vbc"]),
                         f"{f.predicted['vbp']:.5f}", f"{f.measured['vbp']:.5f}",
                         percent(f.predicted["vbp"], f.measured["vbp"])])
        add(table(["Point", "X (mV)", "VBC (mV)", "M1 margin (mV)", "M2 margin (mV)",
                   "Sink margin (mV)", "gm/ID M1", "Rout expr (MOhm)", "Rout .ac (MOhm)",
                   "(%)", "A_VBC expr (1e-3)", "A_VBC .ac (1e-3)", "(%)", "A_VBP expr",
                   "A_VBP .ac", "(%)"], rows))

    if chosen and monte_carlo is not None:
        add("Unit sigma by Monte Carlo\n-------------------------\n")
        add(f"A second simulation of the chosen M1 alone ({size(chosen.unit.source)} um at 1 uA, "
            f"tt, drain at 0.9 V, gate from a mismatch-free copy on the reference current) over "
            f"{MONTE_CARLO_SAMPLES} samples of the kit's mismatch models with seed "
            f"{MONTE_CARLO_SEED} gives a sigma of {monte_carlo * 100:.3f} % against "
            f"{chosen.sigma * 100:.3f} % by hand.\n")

    add("Minimum-length cascode\n----------------------\n")
    add(f"The planted fault draws M2 at L = {FAULT_LENGTH:g} um and keeps every other size and "
        f"the VBC offset. Rout of each attempt and of its fault copy, from .ac of the unit in "
        f"circuit (MOhm), against the {mohm(rules.rout / sizing.ROUT_FACTOR)} MOhm row:\n")
    rows = []
    for point in points:
        row = [point.name]
        for name in study.attempts:
            if name not in checked:
                row += ["", ""]
                continue
            good, fault = checked[name]
            row += [mohm(good.figures[point.name].measured["rout"]),
                    mohm(fault.figures[point.name].measured["rout"])]
        rows.append(row)
    header = ["Point"]
    for name in study.attempts:
        header += [f"{name}", f"{name}, L2 {FAULT_LENGTH:g}"]
    add(table(header, rows))
    escaped = [name for name, (good, fault) in checked.items()
               if min(f.measured["rout"] for f in fault.figures.values())
               >= rules.rout / sizing.ROUT_FACTOR]
    add(f"The fault escapes the rout row in {len(escaped)} of {len(checked)} attempts "
        f"({', '.join(escaped) or 'none'}).\n")
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--out", default=str(ROOT / "build" / "sizing"), help="run folders")
    parser.add_argument("--page", default=str(ROOT / "doc" / "sizing_study.rst"))
    args = parser.parse_args()

    made = revision("doc/sizing_study.rst")
    start = time.monotonic()
    points = spice.points()
    rules = sizing.rules_from_spec()
    mismatch = sizing.read_mismatch("pmos")
    out = Path(args.out)
    study = sizing.search(points, out / "search", rules=rules, mismatch=mismatch,
                          workers=args.workers)

    checked = {}
    for name, outcome in study.attempts.items():
        if outcome is None:
            continue
        units = [outcome.unit, sizing.with_cascode_length(outcome.unit, FAULT_LENGTH)]
        folder = out / "checked" / name.replace(" ", "_")
        checked[name] = sizing.evaluate(units, points, folder, rules, mismatch, args.workers,
                                        checked=True)
    monte_carlo = None
    chosen = study.attempts["least area"]
    if chosen:
        typical = next(point for point in points if rules.typical in point.names)
        monte_carlo = sizing.monte_carlo_sigma(chosen.unit.source, typical, out / "monte_carlo",
                                               MONTE_CARLO_SAMPLES, MONTE_CARLO_SEED)
    text = page(study, checked, points, rules, mismatch, made, time.monotonic() - start,
                monte_carlo)
    Path(args.page).write_text(text)
    print(f"wrote {args.page}")


if __name__ == "__main__":
    main()
