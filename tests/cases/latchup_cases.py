import klayout.db as db

CELL = "case"
ENCLOSURE = 0.1         # pSD round a P+ box, um


def draw(path, kit, shapes, name=CELL):
    """One cell of shapes in um by kit layer name: a box as (left, bottom, right, top), a polygon
    as a list of points."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, items in shapes.items():
        target = cell.shapes(layout.layer(*kit.layer(layer)))
        for item in items:
            if len(item) == 4 and not isinstance(item[0], tuple):
                target.insert(db.DBox(*item))
            else:
                target.insert(db.DPolygon([db.DPoint(x, y) for x, y in item]))
    layout.write(str(path))
    return path


def add(shapes, layer, *items):
    shapes.setdefault(layer, []).extend(items)
    return shapes


def p_plus(shapes, box):
    left, bottom, right, top = box
    add(shapes, "Activ", box)
    return add(shapes, "pSD", (left - ENCLOSURE, bottom - ENCLOSURE, right + ENCLOSURE, top + ENCLOSURE))


# SUBSTRATE (LU.b)
def substrate_edge(distance):
    """A 1 um ptap at the origin and N+ Activ from x = 3 to 1 + distance: the farthest point is
    the right edge, exactly distance from the tie's right edge."""
    shapes = p_plus({}, (0, 0, 1, 1))
    return add(shapes, "Activ", (3, 0, 1 + distance, 1))


def substrate_pair(left_distance, right_distance):
    """N+ Activ on each side of one ptap, their far edges left_distance and right_distance away."""
    shapes = p_plus({}, (0, 0, 1, 1))
    return add(shapes, "Activ", (-left_distance, 0, -2, 1), (3, 0, 1 + right_distance, 1))


def substrate_by_hand():
    """ptaps at x 0 to 1 and 30 to 31 (y 0 to 1), N+ Activ from (2, 0) to (25, 10).

    The farthest point lies on the top edge midway between the ties, at (15.5, 10), where both
    are sqrt(14.5^2 + 9^2) = sqrt(291.25) = 17.0660 um away. The top corners are nearer,
    sqrt(1^2 + 9^2) = 9.055 um and sqrt(5^2 + 9^2) = 10.296 um, and the bottom edge at
    x = 15.5 is 14.5 um away. x = 15.5 is off the halving points of the Activ's span."""
    shapes = p_plus({}, (0, 0, 1, 1))
    p_plus(shapes, (30, 0, 31, 1))
    return add(shapes, "Activ", (2, 0, 25, 10))


def substrate_without_tie():
    return add({}, "Activ", (0, 0, 5, 1))


# WELL (LU.a)
def well_edge(distance):
    """A 1 um ntap at the origin and P+ Activ from x = 3 to 1 + distance in one NWell."""
    shapes = add({}, "NWell", (-2, -2, 3 + distance, 3))
    add(shapes, "Activ", (0, 0, 1, 1))
    return p_plus(shapes, (3, 0, 1 + distance, 1))


def well_pair(left_distance, right_distance):
    shapes = add({}, "NWell", (-2 - left_distance, -2, 3 + right_distance, 3))
    add(shapes, "Activ", (0, 0, 1, 1))
    p_plus(shapes, (-left_distance, 0, -2, 1))
    return p_plus(shapes, (3, 0, 1 + right_distance, 1))


def well_by_hand():
    """NWell A from (-2, -2) to (21, 16) holds a 4 um ntap at the origin and an L of P+ Activ,
    (10, 0) to (20, 4) with (16, 0) to (20, 12). NWell B from (23, -2) to (30, 16) holds an ntap
    at (24, 0) to (26, 14), 4 um from the L, and must not count for it.

    The farthest point of the L from the ntap of A is its corner (20, 12), 16 um across and
    8 um up from the tie's corner (4, 4): sqrt(16^2 + 8^2) = sqrt(320) = 17.8885 um. The other
    outer corners are nearer: (20, 0) at 16 um, (16, 12) at sqrt(12^2 + 8^2) = 14.42 um."""
    shapes = add({}, "NWell", (-2, -2, 21, 16), (23, -2, 30, 16))
    add(shapes, "Activ", (0, 0, 4, 4), (24, 0, 26, 14))
    add(shapes, "Activ", (10, 0, 20, 4), (16, 0, 20, 12))
    return add(shapes, "pSD", (9.9, -0.1, 20.1, 12.1))


def well_without_tie():
    """NWell A with an ntap and P+ Activ 4 um away; NWell B with P+ Activ centred at
    (22.5, 0.5) and no ntap."""
    shapes = add({}, "NWell", (-2, -2, 8, 3), (18, -2, 27, 3))
    add(shapes, "Activ", (0, 0, 1, 1))
    p_plus(shapes, (3, 0, 5, 1))
    return p_plus(shapes, (20, 0, 25, 1))


def well_slanted():
    shapes = add({}, "NWell", (-2, -2, 12, 12))
    add(shapes, "Activ", (0, 0, 1, 1))
    add(shapes, "Activ", [(3, 0), (6, 0), (8, 2), (3, 2)])
    return add(shapes, "pSD", (2.9, -0.1, 8.1, 2.1))


# NOTHING TO JUDGE
def ptap_ring():
    """A lone ptap ring, 4 um inside, as the guard-ring cells are."""
    shapes = add({}, "Activ", (0, 0, 5, 0.5), (0, 4.5, 5, 5), (0, 0.5, 0.5, 4.5), (4.5, 0.5, 5, 4.5))
    return add(shapes, "pSD", (-0.1, -0.1, 5.1, 5.1))
