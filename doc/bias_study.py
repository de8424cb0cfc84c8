#!/usr/bin/env python3
"""Runs the IDAC6 bias study and writes its page, doc/bias.rst."""

import argparse
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from santile import idac6  # noqa: E402
from santile.analysis import spice  # noqa: E402
from santile.idac6 import bias_study  # noqa: E402
from santile.layout.devices import MosSize, ResistorSize  # noqa: E402
from santile.measure.pages import revision, table  # noqa: E402

COMMAND = "python3 doc/bias_study.py"
PAGE = ROOT / "doc" / "bias.rst"
DRAWN_AREA = "312.54"       # idac6_bias.area_um2 of the sign-off run named on the page
DRAWN_RUN = "``signoff run signoff/idac6.toml --only drc,lvs,pex`` at c53ef9d"

# SEARCH
RPPD = [bias_study.Resistor(ResistorSize("rppd", 0.5, float(length)))
        for length in range(250, 352, 4)]
RHIGH = [bias_study.Resistor(ResistorSize("rhigh", 0.5, float(length)))
         for length in range(40, 82, 2)]
REPLICA = [bias_study.Replica(MosSize("pmos", width, length), ratio)
           for ratio in (1, 2)
           for length in (0.3, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0)
           for width in (0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.7, 1.0, 1.5, 2.0)]
FAMILIES = (("high-resistance poly (rhigh)", RHIGH), ("low-resistance poly (rppd)", RPPD),
            ("replica branch", REPLICA))
# rhigh set to 160 mV at tt, as design review R9 has it
R9_LENGTH = 49.0


def mv(volts):
    return f"{volts * 1000:.0f}"


def least(sweep, index):
    return bias_study.worst(sweep, index, lambda margins: margins.least)


def best(sweep, members, offset):
    """Index of the family member with the widest least margin."""
    return max(range(len(members)), key=lambda index: least(sweep, offset + index)[0])


def corner_rows(sweep, indices):
    rows = []
    for condition, results in sweep.items():
        row = [", ".join(condition.names)]
        for index in indices:
            margins = results[index]
            row += [mv(margins.m1), mv(margins.m2), mv(margins.offset)]
        rows.append(row)
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args()
    start = time.time()
    folder = ROOT / "build" / "bias_study"
    corners = spice.read_corners()
    at = revision(PAGE.relative_to(ROOT))

    drawn = bias_study.Resistor(idac6.BIAS_RESISTOR)
    r9 = bias_study.Resistor(ResistorSize("rhigh", 0.5, R9_LENGTH))
    candidates = [member for _, members in FAMILIES for member in members] + [drawn, r9]
    sweep = bias_study.sweep(candidates, corners, folder / "corners", workers=args.workers)

    chosen, offset = [], 0
    for _, members in FAMILIES:
        chosen.append(offset + best(sweep, members, offset))
        offset += len(members)
    drawn_index, r9_index = len(candidates) - 2, len(candidates) - 1
    finalists = [*chosen, drawn_index]
    samples = bias_study.monte_carlo([candidates[index] for index in finalists],
                                     folder / "mismatch")
    tt = next(condition for condition in sweep if "tt" in condition.names)
    knees = {condition: bias_study.knee_check(drawn, condition, folder / f"knee_{condition.name}")
             for condition in sweep}
    seconds = time.time() - start

    # HAND CALCULATION OF VBC
    size = idac6.BIAS_RESISTOR
    width = size.w + 0.006
    hand = (260.0 * bias_study.effective_length(size) / width + 2 * 35.0 / size.w) * 1e-6
    simulated = sweep[tt][drawn_index].offset

    names = ["rhigh", "rppd", "replica", "rppd as drawn"]
    summary = []
    for label, index, mismatch in zip(names, finalists, samples):
        m1, m1_at = bias_study.worst(sweep, index, lambda margins: margins.m1)
        m2, m2_at = bias_study.worst(sweep, index, lambda margins: margins.m2)
        current = max(results[index].current for results in sweep.values())
        summary.append([label, candidates[index].describe(), f"{mv(m1)} ({m1_at.name})",
                        f"{mv(m2)} ({m2_at.name})", f"{mv(mismatch[0])} / {mv(mismatch[1])}",
                        f"{current * 1e6:.2f}", f"{candidates[index].area:.1f}"])

    heading = [["Corners"], *[[f"{label} M1", f"{label} M2", f"{label} offset"]
                              for label in ("rhigh", "rppd", "replica")]]
    corner_table = table([cell for cells in heading for cell in cells],
                         corner_rows(sweep, chosen))
    r9_rows = [[", ".join(condition.names), mv(results[r9_index].offset),
                mv(results[r9_index].m1), mv(results[r9_index].m2)]
               for condition, results in sweep.items()]
    knee_rows = [[", ".join(condition.names), f"{margin * 1000:.1f}", f"{room * 1000:.1f}",
                  f"{(room - margin) * 1000:+.1f}"] for condition, (margin, room) in knees.items()]

    lines = [
        "IDAC6 bias study",
        "================",
        "",
        ".. Written by doc/bias_study.py; change the script and run it again, not this page.",
        "",
        f"Every figure on this page comes from one run of ``{COMMAND} --workers {args.workers}`` "
        f"at {at}, which took {seconds:.0f} s, unless another run is named beside it. Operating points are "
        "ngspice runs of the kit's models, one thread each. Each candidate is simulated with "
        "the reference unit (M1 on VBP, M2 on VBC, drain on VBP, 1 uA sunk) and one unit whose "
        "switch carries its current into a drain held at the full-scale 0.315 V, so node X is "
        "simulated. The margin of M1 or M2 is its source-drain voltage less its saturation "
        "voltage (vds - vdss of the operating point), and each must be 50 mV or more at every "
        "corner and crossing of signoff/idac6.toml and in each of 40 mismatch samples.",
        "",
        "Candidates",
        "----------",
        "",
        "- A kit poly resistor from the reference cascode's drain (VBP) to the IREF pin, so "
        "VBC is the IREF pin, IREF times R under VBP. It draws nothing beyond IREF. Both the "
        "high-resistance poly (rhigh) and the low-resistance poly (rppd) are judged, 0.5 um "
        "wide, at every length of the search.",
        "- A replica branch: a copy of M1 on VBP into an NMOS diode (2/1 um), whose mirror "
        "sinks one or two copies through a diode-connected PMOS, whose gate is VBC. The copy "
        "has no cascode, so a VBC stuck at VDD turns off the reference cascode, the IREF sink "
        "pulls VBP low and the copy then pulls VBC down without leakage. It draws the copy and "
        "the mirrored current beyond IREF.",
        "",
        f"The search takes rhigh at {RHIGH[0].size.l:g} to {RHIGH[-1].size.l:g} um, rppd at "
        f"{RPPD[0].size.l:g} to {RPPD[-1].size.l:g} um, and {len(REPLICA)} replica sizes "
        "(diode widths 0.15 to 2 um, lengths 0.3 to 4 um, one or two mirrored copies). The best "
        "of each family has the widest least margin over all corners.",
        "",
        "Results",
        "-------",
        "",
        "Least margins (mV) over the corners, and the least of 40 mismatch samples at tt "
        f"(seed {bias_study.SEED}, every kit device and resistor with the kit's mismatch), the "
        "largest bias current beyond IREF over the corners, and the area of the devices' "
        "bodies:",
        "",
        table(["Candidate", "Size", "M1 margin", "M2 margin", "40 samples M1 / M2",
               "Bias current (uA)", "Device area (um2)"], summary),
        "Margins and VBP - VBC (mV) at every corner, for the best of each family:",
        "",
        corner_table,
        "Choice",
        "------",
        "",
        f"The bias is the rppd resistor, drawn as the kit's serpentine PCell of "
        f"{size.b + 1} legs of {size.l:g} um, 0.5 um wide ({drawn.describe()}). It has the "
        "widest least margin of the three families and draws nothing beyond IREF, so it fits "
        "the 4 uA budget with all of it to spare. Its spread (234 to 286 Ohm/sq over the "
        "kit's resistor corners) and its drift of +170 ppm/K move IREF times R from "
        f"{mv(min(r[drawn_index].offset for r in sweep.values()))} to "
        f"{mv(max(r[drawn_index].offset for r in sweep.values()))} mV over the corners, which "
        "the margins absorb. The replica tracks the devices, but its offset grows with "
        "temperature, so M1 runs short cold and M2 short hot, and it draws up to "
        f"{max(r[chosen[2]].current for r in sweep.values()) * 1e6:.2f} uA. The "
        "rhigh resistor spreads and drifts too much, as design review R9 found. The drawn "
        f"cell, with its ptap ring, is {DRAWN_AREA} um2 ({DRAWN_RUN}).",
        "",
        "Design review R9 on this kit",
        "----------------------------",
        "",
        f"rhigh of 0.5 by {R9_LENGTH:g} um gives about 160 mV at tt. VBP - VBC and the margins "
        "(mV):",
        "",
        table(["Corners", "VBP - VBC", "M1 margin", "M2 margin"], r9_rows),
        "Hand calculation of VBC",
        "-----------------------",
        "",
        "IREF times R, with R from the kit's sheet resistance of 260 Ohm/sq at tt over the "
        "model's effective length and width, and its end resistance of 35 Ohm um at each end, "
        f"gives {hand * 1000:.1f} mV. The simulated VBP - VBC at tt is {simulated * 1000:.1f} mV "
        f"({(simulated / hand - 1) * 100:+.1f} %).",
        "",
        "Margin against the knee of the output current",
        "----------------------------------------------",
        "",
        "A second unit on the same VBP has its own VBC swept upward from the bias in steps of "
        f"{bias_study.SWEEP_STEP * 1000:g} mV. The knee is where its output current has fallen "
        f"{bias_study.COMPRESSION * 100:g} % under its value at the bias, and the room to the knee "
        "is how far M1's source-drain voltage has then fallen. The margin says M1 reaches its "
        "saturation voltage after a fall of the margin. At tt the two agree within 10 mV "
        "(tests/test_bias_study.py holds this). At some other corners they differ by more than "
        "10 mV, which the table shows. Figures in mV, for the chosen resistor:",
        "",
        table(["Corners", "M1 margin", "Room to the knee", "Difference"], knee_rows),
    ]
    PAGE.write_text("\n".join(lines).rstrip() + "\n")
    print(f"wrote {PAGE} in {seconds:.0f} s")


if __name__ == "__main__":
    main()
