import argparse
import sys

import klayout.db as db

from santile import kit as kits
from santile.errors import KitError
from santile.rules.loader import labels, load_cell, region

KINDS = ("ptap", "ntap")


def check_ring(path, name, kind, net, kit=None):
    """Problems found, as sentences; an empty list is a pass."""
    if kind not in KINDS:
        raise ValueError(f"kind must be one of {', '.join(KINDS)}, got {kind!r}")
    kit = kit or kits.load()
    layout, cell = load_cell(path, name)
    problems = []

    activ = region(layout, cell, kit, "Activ")
    metal = region(layout, cell, kit, "Metal1")
    contacts = region(layout, cell, kit, "Cont")
    if activ.count() != 1:
        problems.append(f"the tap diffusion is in {activ.count()} pieces, not one")
    elif activ[0].holes() != 1:
        problems.append(f"the tap diffusion has {activ[0].holes()} openings, not one closed ring")

    if not region(layout, cell, kit, "GatPoly").is_empty():
        problems.append("the ring cell holds gate poly")
    if contacts.is_empty():
        problems.append("the ring has no contacts")
    if not (contacts - activ).is_empty():
        problems.append("a contact lies off the tap diffusion")

    pieces = [db.Region(polygon) for polygon in metal.each()]
    touched = [piece for piece in pieces if not (contacts & piece).is_empty()]
    if len(touched) != 1:
        problems.append(f"the contacts land on {len(touched)} Metal1 pieces, not one")
    elif not (contacts - touched[0]).is_empty():
        problems.append("a contact lies outside the ring's Metal1")

    texts = labels(layout, cell, kit, "Metal1.text")
    names = sorted({text for text, _ in texts})
    if names != [net]:
        problems.append(f"the top cell labels {names or 'nothing'} on Metal1, not only {net}")
    elif touched and len(touched) == 1:
        for text, position in texts:
            probe = db.Region(db.Box(position.x - 1, position.y - 1, position.x + 1, position.y + 1))
            if (probe & touched[0]).is_empty():
                problems.append(f"the label {text} is not on the ring's Metal1")

    well = region(layout, cell, kit, "NWell")
    implant = region(layout, cell, kit, "pSD")
    if kind == "ntap":
        if not (activ - well).is_empty():
            problems.append("part of the ntap ring lies outside NWell")
        if not (activ & implant).is_empty():
            problems.append("part of the ntap ring carries pSD")
        if well.count() != 1 or well.count() == 1 and well[0].holes() != 0:
            problems.append("the NWell is not one piece covering the ring and its inside")
    else:
        if not (activ & well).is_empty():
            problems.append("part of the ptap ring lies in NWell")
        if not (activ - implant).is_empty():
            problems.append("part of the ptap ring lacks pSD")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="check a lone guard-ring cell")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("kind", choices=KINDS)
    parser.add_argument("net")
    args = parser.parse_args(argv)
    try:
        problems = check_ring(args.gds, args.cell, args.kind, args.net)
    except (OSError, ValueError, KitError) as error:
        print(f"ring {args.cell}: cannot check: {error}")
        return 2
    for problem in problems:
        print(f"ring {args.cell}: {problem}")
    if problems:
        print(f"ring {args.cell}: FAIL")
        return 1
    print(f"ring {args.cell}: one closed {args.kind} ring under one Metal1 ring, labelled {args.net}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
