#!/usr/bin/env python3
"""Writes doc/array_gradient.rst, the systematic DNL and INL of the IDAC6 array under threshold
gradients, by the placer's figure and by ngspice."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from santile import idac6  # noqa: E402
from santile.idac6 import array_gradient  # noqa: E402
from santile.measure.pages import literal, revision, table  # noqa: E402

COMMAND = "python3 doc/array_gradient.py"
PAGE = "doc/array_gradient.rst"
DEFINITIONS = {
    "linear x": "s x",
    "linear y": "s y",
    "linear 45 deg": "s (x + y) / sqrt 2",
    "bowl": "k (x\u00b2 + y\u00b2)",
}


# FORMATTING
def ppm(value):
    return f"{value * 1e6 + 0.0:+.1f}"


def mlsb(value):
    return f"{value * 1e3:+.3f}"


def worst(pair):
    code, value = pair
    return f"{mlsb(value)} at {code}"


def farthest(pattern, threshold):
    """Largest threshold rise over the active sites, V."""
    return max(abs(threshold(*pattern.position(column, row)))
               for label in pattern.labels() for column, row in pattern.sites(label))


# PAGE
def page(pattern, simulated, comparisons, made):
    out = []
    add = out.append
    gradients = array_gradient.gradients()
    source, cascode = idac6.SOURCE, idac6.CASCODE
    add("Systematic DNL and INL of the IDAC6 array\n"
        "=========================================\n")
    add(".. Written by doc/array_gradient.py; change the script and run it again, not this "
        "page.\n")
    add(f"The IDAC6 array holds the six binary-weighted bits B0 to B5 (1 to 32 unit cells) and "
        f"the reference unit REF on {idac6.ARRAY_COLUMNS} by {idac6.ARRAY_ROWS} active sites, "
        f"inside a ring of dummy sites. Every unit is M1 ({source.model} {source.w:g}/"
        f"{source.l:g} um, gate on VBP, source on VDD) over its cascode M2 ({cascode.w:g}/"
        f"{cascode.l:g} um, gate on VBC), whose drain is on the bit's bus. The placer fills the "
        f"sites in common centroid (``place.common_centroid(idac6.WEIGHTS, "
        f"{idac6.ARRAY_ROWS}, {idac6.ARRAY_COLUMNS}, dummies=\"ring\")``). This page gives the "
        f"DNL and INL that a threshold gradient across the array leaves, from the placer's "
        f"first-order figure and from ngspice.\n")

    add("Pattern\n-------\n")
    add(f"The drawn arrangement, top row first, with D for a dummy site. The site pitch is "
        f"{array_gradient.PITCH[0]:g} um along x and {array_gradient.PITCH[1]:g} um along y, gate "
        f"centre to gate centre of M1 in the drawn cell. tests/test_array_gradient.py draws the "
        f"array under KLayout and compares both the pattern and the pitch with these.\n")
    add(literal(pattern.render()))
    counts = pattern.counts()
    rows = []
    for bit in [*array_gradient.check_weights(idac6.WEIGHTS)[0], array_gradient.REFERENCE]:
        dx, dy = pattern.centroid_offset(bit)
        rows.append([bit, counts[bit], f"{dx + 0.0:+.3f}", f"{dy + 0.0:+.3f}"])
    add(table(["Bit", "Units", "Centroid x (um)", "Centroid y (um)"], rows))
    b0 = pattern.centroid_offset("B0")
    add(f"B1 to B5 have even counts and fill point-symmetric pairs of sites, so their "
        f"centroids lie on the array centre and a linear gradient leaves them no first-order "
        f"error. B0 and REF hold one unit each. The {idac6.ARRAY_COLUMNS} by "
        f"{idac6.ARRAY_ROWS} sites have no centre site, so the two single units share the "
        f"pair next to the centre, half a pitch off along each axis ({b0[0]:+.3f} um, "
        f"{b0[1]:+.3f} um for B0). Under a linear gradient B0 is therefore the only bit with "
        f"an error, and its error sets the DNL and INL.\n")

    add("Transfer and linearity\n----------------------\n")
    add("Bit b of n_b units with relative current error e_b gives the transfer "
        "I(code) = sum of n_b (1 + e_b) over the set bits, for codes 0 to 63. DNL and INL use "
        "the endpoint LSB, (I(63) - I(0)) / 63:\n")
    add("- DNL(code) = (I(code) - I(code - 1)) / LSB - 1, for codes 1 to 63.\n"
        "- INL(code) = (I(code) - I(0)) / LSB - code.\n"
        "- The worst DNL and INL are those of the largest magnitude. Values within 1e-12 LSB "
        "are taken as equal and the lower code is given. Because I(63 - c) = I(63) - I(c), "
        "INL(63 - c) = -INL(c), so the worst INL always has a twin of opposite sign at the "
        "complement code.\n")
    add("REF sets the bias of every unit, so its error scales every code alike. That is a "
        "gain error, which the endpoint line takes out, and REF does not enter DNL or INL. Its "
        "error is still listed below.\n")
    add("The placer's figure of a bit's error is first order: a unit's current falls by gm/ID "
        "times the rise of its threshold magnitude, so e_b = -gm/ID times the mean threshold "
        "rise over the bit's sites (santile/array_gradient.py).\n")

    add("Gradients\n---------\n")
    add("Each gradient is a rise of |Vth| in V, with x and y in um from the array centre. The "
        "linear slope s is 0.1 mV/um. The bowl size k is set so that the rise at the farthest "
        "active site is about 2 mV.\n")
    rows = []
    for name, threshold in gradients.items():
        size = (f"s = {array_gradient.LINEAR * 1e3:g} mV/um" if name.startswith("linear")
                else f"k = {array_gradient.BOWL:g} V/um\u00b2")
        rows.append([name, DEFINITIONS[name], size,
                     f"{farthest(pattern, threshold) * 1e3:.2f}"])
    add(table(["Gradient", "|Vth| rise", "Size", "Largest rise over the active sites (mV)"],
              rows))

    add("Simulation\n----------\n")
    add("ngspice gives the same figures from the array's schematic netlist "
        "(the idac6_array subcircuit that xschem writes), in one operating point:\n")
    add(f"- A reference of kit devices with mm_ok=0, M1 and M2 of the unit's sizes, takes "
        f"{array_gradient.UNIT_CURRENT * 1e6:g} uA into the cascode's drain, which is also M1's "
        f"gate (VBP). VBC is {idac6.VBC_OFFSET * 1e3:.0f} mV under VBP. The run is at "
        f"VDD {array_gradient.TT.vdd:g} V, mos_tt and {array_gradient.TT.temp:g} C.\n"
        f"- The array is copied once without a gradient and once for each gradient and its "
        f"reverse. In each copy every bit's drain and REF's are held at VBP by their own "
        f"sources, so each unit copies the reference's operating point, and each bit's "
        f"current is read in its own sense source.\n"
        f"- Each bit's M1 units are put on that bit's sites of the pattern (in any order, as "
        f"only the bit's sum counts). Every M1 gate is moved to its own node, on a source "
        f"of the gradient's threshold rise at its site above VBP. A raised PMOS gate lowers "
        f"VSG, which is what a rise of |Vth| does.\n"
        f"- The copies take VBP through a buffer, so that their gate leakage does not load "
        f"the reference.\n"
        f"- A bit's ngspice error is its current in the copy with the gradient over that in "
        f"the copy without, less one. The half difference of the errors under a gradient and "
        f"under its reverse is the odd part, the one the placer's first-order figure "
        f"describes. The half sum is the even part, which that figure leaves out.\n"
        f"- The placer's figure uses gm/ID = {simulated.gm_over_id:.3f} /V of a unit's M1 "
        f"from the same operating point. Each unit copies the reference to "
        f"{(simulated.baseline['B0'] / array_gradient.UNIT_CURRENT - 1) * 1e6:+.1f} ppm without a "
        f"gradient.\n")

    add("Results\n-------\n")
    rows = []
    for item in comparisons:
        placer, ngspice = item.placer.linearity, item.linearity
        rows.append([item.name, worst(placer.worst_dnl), worst(ngspice.worst_dnl),
                     worst(placer.worst_inl), worst(ngspice.worst_inl)])
    add("Worst DNL and INL in mLSB, each with its code:\n")
    add(table(["Gradient", "DNL placer", "DNL ngspice", "INL placer", "INL ngspice"], rows))
    for item in comparisons:
        add(f"Bit errors under {item.name}, in ppm:\n")
        placer, odd, even = item.placer.errors(), item.odd(), item.even()
        add(table(["Bit", "Placer", "ngspice", "ngspice odd part", "ngspice even part"],
                  [[bit, ppm(placer[bit]), ppm(item.ngspice[bit]), ppm(odd[bit]),
                    ppm(even[bit])] for bit in placer]))

    add("Agreement\n---------\n")
    found = {item.name: item for item in comparisons}
    along_y = found["linear y"].even()
    spread = [along_y[bit] for bit in array_gradient.check_weights(idac6.WEIGHTS)[0][1:]]
    add(f"The odd part of every bit lies under the placer's figure by "
        f"{(1 - 1 / (1 + simulated.cascode_loss)) * 100:.2f} %. That is the cascode's share: a "
        f"rise of the unit current lifts M1's drain by I / (gm + gmb + gds) of M2, so the "
        f"unit's transconductance is gm1 / (1 + gds1 / (gm2 + gmb2 + gds2)), and "
        f"gds1 / (gm2 + gmb2 + gds2) = {simulated.cascode_loss:.4f} at this operating "
        f"point.\n")
    add(f"The even part is second order in the gradient. A unit's current is convex in its "
        f"threshold, so the even part raises every bit whose units spread far from the centre. "
        f"Under the linear gradient along y, whose rise reaches "
        f"{farthest(pattern, gradients['linear y']) * 1e3:.1f} mV at the ends of the array, "
        f"B1 to B5 gain {min(spread) * 1e6:.0f} to {max(spread) * 1e6:.0f} ppm. The bits' "
        f"even parts differ, and that moves the worst DNL:\n")
    rows = []
    for item in comparisons:
        placer, ngspice = item.placer.linearity.worst_dnl, item.linearity.worst_dnl
        rows.append([item.name, f"{(ngspice[1] / placer[1] - 1) * 100:+.1f}",
                     "same" if placer[0] == ngspice[0] else f"{ngspice[0]}, not {placer[0]}"])
    add(table(["Gradient", "ngspice worst DNL over the placer's, less one (%)", "Code"], rows))
    bowl = found["bowl"].placer
    bits = {bit.name: bit for bit in bowl.bits if bit.name != array_gradient.REFERENCE}
    farthest_bit = min(bits.values(), key=lambda bit: bit.error)
    if bowl.linearity.worst_dnl[0] == farthest_bit.units:
        add(f"Under the bowl every bit's error follows the mean squared distance of its units "
            f"from the centre. {farthest_bit.name}'s units lie farthest out on average, so its "
            f"current falls most and the worst DNL is at code {farthest_bit.units}, where "
            f"{farthest_bit.name} turns on.\n")
    add("tests/test_array_gradient.py runs the same comparison and holds it to these limits:\n")
    add(f"- A bit's ngspice error may differ from the placer's by at most "
        f"{array_gradient.BIT_SPREAD * 100:.0f} % of the placer's largest bit error.\n"
        f"- The placer's worst DNL over ngspice's, and the same for INL, must lie between "
        f"{array_gradient.WORST_RATIO[0]:g} and {array_gradient.WORST_RATIO[1]:g}.\n"
        f"- The odd part may differ from the placer's figure by at most "
        f"{array_gradient.ODD_SPREAD * 100:.0f} % of the placer's largest, bit by bit and at every "
        f"code of DNL and INL.\n")
    add("The first two limits leave room for the even part. A factor of 2 in the placer's "
        "figure gives a ratio of 0.5 or 2 and a swapped sign a negative one, which the ratio "
        "limits reject. The odd part is held closely, because only the cascode's share stands "
        "between it and the placer's figure. The test also scales the placer's figure by 2, "
        "by one half and by -1 and requires every gradient to miss.\n")
    rows = []
    for item in comparisons:
        dnl, inl = item.ratios()
        rows.append([item.name, f"{item.bit_spread(item.ngspice) * 100:.1f}", f"{dnl:.3f}",
                     f"{inl:.3f}", f"{item.bit_spread(item.odd()) * 100:.2f}",
                     f"{item.code_spread(item.odd()) * 100:.2f}",
                     "none" if not item.misses() else "; ".join(item.misses())])
    add("The measured figures, each spread in % of the placer's largest:\n")
    add(table(["Gradient", "Bit spread", "DNL ratio", "INL ratio", "Odd part, bits",
               "Odd part, codes", "Misses"], rows))

    add("What was not run\n----------------\n")
    add("The run is at the typical corner only and without mismatch. It takes the schematic "
        "netlist, not one extracted from the layout, and holds the drains at VBP without the "
        "unit switches or the output load. The gradients act on the threshold only, not on "
        "the current factor.\n")
    add(f"Every figure on this page comes from one run of ``{COMMAND}`` on {made}, after "
        f"``make netlist``.\n")
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "array_gradient"),
                        help="run folder")
    parser.add_argument("--page", default=str(ROOT / PAGE))
    args = parser.parse_args()

    made = revision(PAGE)
    pattern = array_gradient.pattern()
    gradients = array_gradient.gradients()
    simulated, comparisons = array_gradient.compare(pattern, gradients, Path(args.out))
    Path(args.page).write_text(page(pattern, simulated, comparisons, made))
    print(f"wrote {args.page}")


if __name__ == "__main__":
    main()
