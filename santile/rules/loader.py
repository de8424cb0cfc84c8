import argparse
from pathlib import Path

import klayout.db as db

from santile.errors import KitError


class LayoutError(ValueError):
    """A layout that cannot be judged: missing, unreadable, or without the named cell."""


def load_cell(path, name):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from None
    cell = layout.cell(name)
    if cell is None:
        raise LayoutError(f"{path} has no cell {name}")
    return layout, cell


def region(layout, cell, kit, name):
    """Merged shapes of one kit layer under the cell; empty where the file has no such layer.
    A name the kit's layer map lacks raises KitError."""
    number, datatype = kit.layer(name)
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    result = db.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


def labels(layout, cell, kit, name):
    number, datatype = kit.layer(name)
    index = layout.find_layer(number, datatype)
    if index is None:
        return []
    return [(shape.text_string, shape.text_pos) for shape in cell.shapes(index).each()
            if shape.is_text()]


def command(label, description, measure, argv=None):
    """GDS CELL [--kit NAME] for an own check whose measure(gds, cell, kit name) returns results
    with line() and passed; exits 0 when all pass, 1 on a failure, 2 when it cannot check."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--kit", default="ihp-sg13g2")
    args = parser.parse_args(argv)
    try:
        results = measure(args.gds, args.cell, args.kit)
    except (OSError, ValueError, KitError) as error:
        print(f"{label} {args.cell}: cannot check: {error}")
        return 2
    for result in results:
        print(result.line())
    return 0 if all(result.passed for result in results) else 1


__all__ = ["KitError", "LayoutError", "command", "labels", "load_cell", "region"]
