"""Types out benches/sine.sp, the sine bench; run from the repository root."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from santile.idac6.benches import SINE  # noqa: E402
from santile.measure import spectrum  # noqa: E402

BITS = range(6)
EDGE = 100e-12          # s, D rise and fall
TSTEP = 5e-9            # s, ngspice's print step
WIDTH = 100             # characters a deck line may take


def seconds(value):
    """A time in ns for the deck, exact to the femtosecond."""
    return f"{value * 1e9:.6f}".rstrip("0").rstrip(".") + "n"


def pwl(bit, sequence, record):
    """Corners of D<bit>: held from time 0 at the first code's level, each change a ramp of EDGE
    from the start of its sample."""
    level = [(code >> bit) & 1 for code in sequence]
    corners = [(0.0, level[0])]
    for n in range(1, len(level)):
        if level[n] != level[n - 1]:
            start = n * record.period
            corners += [(start, level[n - 1]), (start + EDGE, level[n])]
    return corners


def wrap(head, fields):
    """head followed by fields, continued on '+' lines of at most WIDTH characters."""
    lines, line = [], head
    for field in fields:
        if len(line) + 1 + len(field) > WIDTH:
            lines.append(line)
            line = "+"
        line += " " + field
    lines.append(line)
    return lines


def deck(record=SINE):
    sequence = spectrum.lead_codes(record) + spectrum.codes(record)
    stop = record.stop + record.step
    lines = [f"* IDAC6 sine: SFDR and supply current over {record.samples} codes of a full-scale sine "
             f"at {record.rate / 1e6:g} MS/s",
             "* Typed out by benches/sine_deck.py.",
             ".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ", ".param vdd=1.2", "",
             "* SUPPLIES AND REFERENCE",
             "* The IREF clamps are those of the static bench, which hold the first operating point",
             "* where the pin belongs.",
             "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Iref iref vss 1u",
             "Dlow vss iref clamp", "Dhigh iref vdd clamp", ".model clamp d is=1e-18", "",
             "* CODES",
             f"* {record.samples} codes of {record.cycles} sine cycles at "
             f"{record.rate / 1e6:g} MS/s, after {record.lead} lead-in "
             f"sample{'s' if record.lead != 1 else ''} of the record's",
             f"* last codes. Every change of a bit ramps over {EDGE * 1e12:g} ps from the start of "
             f"its sample.",
             "* Every edge disturbs VBP and VBC, which settle over a few 0.25 us time constants to a",
             "* periodic state unlike a held code's operating point. The lead-in gives them that",
             "* time, and its last edge is the record's wrap from its last code to its first."]
    for bit in BITS:
        fields = []
        for time, level in pwl(bit, sequence, record):
            fields += [seconds(time), "{vdd}" if level else "0"]
        fields[0], fields[-1] = "(" + fields[0], fields[-1] + ")"
        lines += wrap(f"Vd{bit} d{bit} 0 pwl", fields)
    lines += ["", "* MACRO AND LOADS",
              "xdac vdd vss iref d0 d1 d2 d3 d4 d5 outp outn idac6",
              "Rp outp vss 5k", "Cp outp vss 1p", "Rn outn vss 5k", "Cn outn vss 1p", "",
              ".control", "set num_threads=1", "save v(outp) v(outn) i(vdd)",
              f"* steps of at most {record.gap * 1e9:g} ns, which the post checks. Near the edges "
              f"ngspice takes 10 to 60 ps.",
              f"tran {seconds(TSTEP)} {seconds(stop)} 0 {seconds(record.gap)}",
              "let idd = -i(vdd)", "set wr_singlescale", "set wr_vecnames",
              "wrdata sine.txt v(outp) v(outn) idd", ".endc", ".end"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    (ROOT / "benches" / "sine.sp").write_text(deck())
