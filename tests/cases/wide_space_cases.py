import klayout.db as db

CELL = "top"


def write_gds(path, kit, shapes, cell=CELL):
    """Boxes in um by kit layer name, in one cell at 1 nm."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for name, boxes in shapes.items():
        index = layout.layer(*kit.layer(name))
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def facing_lines(layer, wide, space, run, other, overhang=1.0):
    """A line `wide` um wide, and right of it at `space` um a line `other` um wide that faces it
    over exactly `run` um; the first line runs on `overhang` um past both ends of the second."""
    left = (0.0, 0.0, wide, run + 2 * overhang)
    right = (wide + space, overhang, wide + space + other, overhang + run)
    return {layer: [left, right]}


def wide_between(layer, wide, left_space, right_space, run, other):
    """A wide line with a narrow line facing it on each side over `run` um."""
    return {layer: [
        (-left_space - other, 1.0, -left_space, 1.0 + run),
        (0.0, 0.0, wide, run + 2.0),
        (wide + right_space, 1.0, wide + right_space + other, 1.0 + run),
    ]}


def notch(layer, arm, gap, depth, base):
    """A U of two arms `arm` um wide, `gap` um apart, `depth` um deep, on a bar `base` um high."""
    width = 2 * arm + gap
    return {layer: [
        (0.0, 0.0, width, base),
        (0.0, 0.0, arm, base + depth),
        (arm + gap, 0.0, width, base + depth),
    ]}
