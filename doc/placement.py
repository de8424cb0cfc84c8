#!/usr/bin/env python3
"""Writes the placement note, doc/placement.rst, with the gradient check of the 1:4 mirror."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from santile.analysis import gradient  # noqa: E402
from santile.layout import place  # noqa: E402
from santile.measure.pages import literal, revision, table  # noqa: E402

COMMAND = "python3 doc/placement.py"
PAGE = "doc/placement.rst"
LINEAR = 1e-3           # /um
QUADRATIC = 1e-5        # /um2
PAIR_PITCH = (1.39, 9.77)   # gate centre to gate centre in the drawn matched_pair_n, um


# FORMATTING
def percent(value):
    return f"{value * 100:+.4f}"


# PAGE
def page(primitives, checked, made):
    out = []
    add = out.append
    add("Placement of the matched primitives\n===================================\n")
    add(f".. Written by doc/placement.py; change the script and run it again, not this page.\n")
    add("The matched primitives are built from equal unit devices, and the placer "
        "(santile/layout/place.py) decides which unit goes on which site of a regular grid. Two "
        "arrangements are used:\n")
    add("- An interdigitated row is a palindrome, so the centroid of every device lies on the "
        "row centre. Within each half the units are spread evenly, and the half is itself "
        "mirrored where its counts allow (ABBAABBA). A dummy closes each end of the row.\n"
        "- A common-centroid array fills point-symmetric pairs of sites, so a device with an "
        "even count has its centroid exactly on the array centre. Each device's pairs are "
        "spread over the distances from the centre in proportion to its count. Dummies are "
        "placed at the row ends or as a ring around the array.\n")
    add("A linear gradient across a mirrored arrangement cancels exactly. A quadratic gradient "
        "does not, and the placer reports what is left.\n")

    add("Patterns\n--------\n")
    mirror = primitives["current_mirror_1x4"]
    pair = primitives["matched_pair_n"]
    add(table(["Primitive", "Placer call", "Rows (top first)"], [
        ["current_mirror_1x4", 'interdigitate({"A": 1, "B": 4})', mirror.render()],
        ["cascoded_mirror_1x4", "the same, once for the source row and once for the "
                                "cascode row", mirror.render()],
        ["matched_pair_n", 'common_centroid({"A": 2, "B": 2}, rows=2, columns=2, '
                           'dummies="ends")', " / ".join(pair.render().splitlines())],
    ]))
    add("In both mirrors A is the diode-connected input unit and B the four output units. The "
        "matched pair is a cross-coupled quad with a dummy at each end of both rows.\n")

    add("Gradient figures\n----------------\n")
    add(f"Each table below is the placer's report for a linear gradient of {LINEAR:g} /um "
        f"(along x and along y) and a quadratic gradient of {QUADRATIC:g} /um2 about the array "
        f"centre. An error is the mean of the gradient over a device's sites, in the "
        f"gradient's own unit, so it is the relative error of that device's total. The pitches "
        f"are those of the drawn cells, gate centre to gate centre: {mirror.pitch[0]:g} um "
        f"along the mirror rows, and {pair.pitch[0]:g} by {pair.pitch[1]:g} um in the pair, "
        f"whose rows lie far apart because the channel between them holds both rows' "
        f"source and drain tracks.\n")
    add("1:4 mirror, and each row of the cascoded mirror:\n")
    add(literal(place.report(mirror, LINEAR, QUADRATIC)))
    add("NMOS matched pair:\n")
    add(literal(place.report(pair, LINEAR, QUADRATIC)))
    bowl = place.device_errors(mirror, place.quadratic(QUADRATIC))
    add(f"Both linear gradients leave no error in any of the three. Under the quadratic "
        f"gradient the mirror's ratio is off by {(bowl['B'] - bowl['A']) * 100:.4f} % "
        f"(the error of B less that of A), because the single input unit sits at the centre "
        f"and the outputs around it. B B A B B is the only palindrome of one A and four B. The "
        f"four units of the pair lie at the same distance from the centre, so the quadratic "
        f"gradient shifts A and B alike.\n")

    add("Gradient check\n--------------\n")
    gm_over_id, _ = checked["interdigitated"]
    _, (forward, _) = checked["input at an end"]
    add("We computed the mirror's ratio error under a linear threshold gradient a second "
        "way, with ngspice, to catch a wrong sign or factor in the placer's figure:\n")
    add(f"- Every unit is its own sg13_lv_pmos of {gradient.UNIT.w:g}/{gradient.UNIT.l:g} um "
        f"(m=1). A takes {gradient.INPUT_CURRENT * 1e6:g} uA, the outputs are held at "
        f"{gradient.OUTPUT_VOLTAGE:g} V, and the run is at VDD {gradient.TT.vdd:g} V, mos_tt "
        f"and {gradient.TT.temp:g} C.\n"
        f"- Each unit's gate has its own offset source of slope times x, with x the unit's "
        f"position from the array centre. A raised PMOS gate lowers VSG, so a positive "
        f"offset acts as a rise of that unit's threshold magnitude.\n"
        f"- The ngspice figure is Iout/(4 Iin) of the copy with offsets over that of a copy "
        f"without, less one, from one op. The copy without offsets is off by "
        f"{percent(forward.baseline)} % of its own, because A runs at VDS = VGS.\n"
        f"- The placer's figure is the error of B less that of A under a linear gradient of "
        f"-gm/ID times the slope, with gm/ID = {gm_over_id:.3f} /V of A from the operating "
        f"point of the same circuit.\n")
    add(f"The slope of {gradient.SLOPE * 1e3:g} mV/um gives about 1 % on the pattern with the "
        f"input at an end (D A B B B B D), which does not cancel the gradient. The reversed "
        f"slope must flip the sign in both calculations.\n")
    rows = []
    for name, pattern in gradient.patterns().items():
        _, items = checked[name]
        for item in items:
            rows.append([name, pattern.render(), f"{item.slope * 1e3:+g}", percent(item.placer),
                         percent(item.ngspice),
                         f"{item.difference * 100:+.2f}" if item.placer else ""])
    add(table(["Pattern", "Rows", "Slope (mV/um)", "Placer (%)", "ngspice (%)",
               "Placer over ngspice (%)"], rows))
    _, (interdigitated, _) = checked["interdigitated"]
    add(f"The interdigitated pattern cancels the gradient to first order. What ngspice leaves "
        f"({percent(interdigitated.ngspice)} %) keeps its sign when the slope is reversed, so "
        f"it is of second order in the offsets, which the placer's linear figure does not "
        f"hold. tests/test_gradient.py runs the same comparison and holds the placer within "
        f"10 % of ngspice on the pattern with the input at an end, and the interdigitated "
        f"figures under a tenth of that case.\n")
    add(f"Every figure on this page comes from one run of ``{COMMAND}`` on {made}.\n")
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "placement"), help="run folders")
    parser.add_argument("--page", default=str(ROOT / PAGE))
    args = parser.parse_args()

    made = revision(PAGE)
    primitives = {
        "current_mirror_1x4": place.interdigitate({"A": 1, "B": 4}, pitch=gradient.PITCH),
        "matched_pair_n": place.common_centroid({"A": 2, "B": 2}, rows=2, columns=2,
                                                dummies="ends", pitch=PAIR_PITCH),
    }
    slopes = [gradient.SLOPE, -gradient.SLOPE]
    checked = {name: gradient.compare(pattern, slopes, Path(args.out) / name.replace(" ", "_"))
               for name, pattern in gradient.patterns().items()}
    Path(args.page).write_text(page(primitives, checked, made))
    print(f"wrote {args.page}")


if __name__ == "__main__":
    main()
