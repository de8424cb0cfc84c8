import math
import sys
from dataclasses import dataclass

import klayout.db as db
import numpy as np

from santile import kit as kits
from santile.rules.loader import LayoutError, command, load_cell, region

TOLERANCE = 0.001          # um, on each shape's farthest distance
PAIRS = 1 << 18            # cell-tie pairs a numpy step


@dataclass
class Verdict:
    rule: str
    limit: float                # um
    worst: float = None         # um, inf where a shape has no tie to reach; None with nothing to judge
    location: tuple = None      # um, the worst shape's farthest point, or its centre without a tie
    shapes: int = 0
    over: int = 0               # shapes past the limit
    reason: str = ""            # why nothing is judged, or why the worst shape has no tie

    @property
    def passed(self):
        return self.worst is None or self.worst <= self.limit

    def line(self):
        if self.worst is None:
            return f"{self.rule}  nothing to judge: {self.reason}"
        x, y = self.location
        if math.isinf(self.worst):
            figure = f"worst inf ({self.reason})"
            where = f"shape centred at ({x:.3f}, {y:.3f}) um"
        else:
            figure = f"worst {self.worst:.3f} um"
            where = f"at ({x:.3f}, {y:.3f}) um"
        verdict = "pass" if self.passed else f"FAIL ({self.over} of {self.shapes} shapes past the limit)"
        return f"{self.rule}  {figure}  limit {self.limit:g} um  {where}  {verdict}"


# LAYERS
def derive(layout, cell, kit):
    """The kit deck's derivations of diffusion, wells and ties, as merged regions."""
    activ = region(layout, cell, kit, "Activ")
    select = region(layout, cell, kit, "pSD")
    block = region(layout, cell, kit, "nSD.block")
    well = region(layout, cell, kit, "NWell")
    well_block = region(layout, cell, kit, "PWell.block")

    pwell = db.Region(cell.bbox()) - well - well_block
    nactiv = activ - (select + block)
    pactiv = activ & select
    return {"well": well, "ptap": pactiv & pwell, "ntap": nactiv & well,
            "lu_a": pactiv & well, "lu_b": nactiv & pwell}


def rectangles(polygons, dbu, what):
    """Rows of (shape, left, bottom, right, top) in um, one shape a polygon."""
    rows = []
    for shape, polygon in enumerate(polygons):
        if not polygon.is_rectilinear():
            box = polygon.bbox()
            raise LayoutError(f"{what} near ({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f}) um "
                              f"is not Manhattan; the latch-up check measures Manhattan shapes only")
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_simple):
            if not piece.is_box():
                raise LayoutError(f"{what} near ({piece.bbox().center().x * dbu:.3f}, "
                                  f"{piece.bbox().center().y * dbu:.3f}) um does not split into rectangles")
            box = piece.bbox()
            rows.append((shape, box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    return np.array(rows, dtype=float).reshape(-1, 5)


# DISTANCE
def axis_gaps(low, high, tie_low, tie_high):
    """Gap along one axis from each coordinate to each tie's span, 0 within it."""
    return np.maximum(np.maximum(tie_low[None, :] - low[:, None], 0.0),
                      np.maximum(high[:, None] - tie_high[None, :], 0.0))


def cell_bounds(cells, ties):
    """For each cell (left, bottom, right, top): the tie distance at its centre and corners,
    and an upper bound on the tie distance anywhere in it."""
    count = len(cells)
    centre = np.empty(count)
    corners = np.empty((count, 4))
    upper = np.empty(count)
    step = max(1, PAIRS // len(ties))
    tie_left, tie_bottom, tie_right, tie_top = ties.T
    for start in range(0, count, step):
        left, bottom, right, top = cells[start:start + step].T
        x = (left + right) / 2
        y = (bottom + top) / 2
        centre_x = axis_gaps(x, x, tie_left, tie_right)
        centre_y = axis_gaps(y, y, tie_bottom, tie_top)
        centre[start:start + step] = np.sqrt(centre_x ** 2 + centre_y ** 2).min(axis=1)

        left_x = axis_gaps(left, left, tie_left, tie_right)
        right_x = axis_gaps(right, right, tie_left, tie_right)
        bottom_y = axis_gaps(bottom, bottom, tie_bottom, tie_top)
        top_y = axis_gaps(top, top, tie_bottom, tie_top)
        for column, (gap_x, gap_y) in enumerate(((left_x, bottom_y), (right_x, bottom_y),
                                                 (left_x, top_y), (right_x, top_y))):
            corners[start:start + step, column] = np.sqrt(gap_x ** 2 + gap_y ** 2).min(axis=1)

        # Distance to one rectangle is convex, so its largest value on a cell is at a corner,
        # and the distance to the nearest tie is at most the least of those.
        far = np.sqrt(np.maximum(left_x, right_x) ** 2 + np.maximum(bottom_y, top_y) ** 2)
        half_diagonal = np.hypot(right - left, top - bottom) / 2
        upper[start:start + step] = np.minimum(far.min(axis=1),
                                               centre[start:start + step] + half_diagonal)
    return centre, corners, upper


def farthest(pieces, ties, tolerance=TOLERANCE):
    """Each shape's greatest distance to the nearest tie and the point where it is reached.

    pieces holds rows of (shape, left, bottom, right, top) and ties rows of (left, bottom,
    right, top), in um. Branch and bound over the pieces: a cell whose upper bound cannot beat
    its shape's best point by more than the tolerance is dropped, the rest are halved across
    their longer side. Each figure is a distance reached at a point of the shape and lies within
    the tolerance under the true greatest distance.
    """
    shapes = int(pieces[:, 0].max()) + 1
    best = np.full(shapes, -1.0)
    best_x = np.zeros(shapes)
    best_y = np.zeros(shapes)
    owner = pieces[:, 0].astype(int)
    cells = pieces[:, 1:].copy()
    while len(cells):
        centre, corners, upper = cell_bounds(cells, ties)

        # best points so far
        left, bottom, right, top = cells.T
        xs = np.stack([(left + right) / 2, left, right, left, right], axis=1)
        ys = np.stack([(bottom + top) / 2, bottom, bottom, top, top], axis=1)
        values = np.concatenate([centre[:, None], corners], axis=1)
        pick = values.argmax(axis=1)
        rows = np.arange(len(cells))
        value = values[rows, pick]
        top_value = np.full(shapes, -np.inf)
        np.maximum.at(top_value, owner, value)
        better = (value == top_value[owner]) & (value > best[owner])
        for index in np.flatnonzero(better):
            shape = owner[index]
            best[shape] = value[index]
            best_x[shape] = xs[index, pick[index]]
            best_y[shape] = ys[index, pick[index]]

        # prune and halve
        keep = upper > best[owner] + tolerance
        cells, owner = cells[keep], owner[keep]
        left, bottom, right, top = cells.T
        wide = (right - left) >= (top - bottom)
        middle_x = (left + right) / 2
        middle_y = (bottom + top) / 2
        first = np.stack([left, bottom, np.where(wide, middle_x, right),
                          np.where(wide, top, middle_y)], axis=1)
        second = np.stack([np.where(wide, middle_x, left), np.where(wide, bottom, middle_y),
                           right, top], axis=1)
        cells = np.concatenate([first, second])
        owner = np.concatenate([owner, owner])
    return best, best_x, best_y


# RULES
def measure(rule, limit, groups, dbu):
    """Verdict of one rule over groups of (target polygons, tie region, reason for no tie)."""
    records = []
    for polygons, ties, missing in groups:
        if not polygons:
            continue
        pieces = rectangles(polygons, dbu, f"{rule} target")
        if ties.is_empty():
            for polygon in polygons:
                centre = polygon.bbox().center()
                records.append((math.inf, centre.x * dbu, centre.y * dbu, missing))
            continue
        tie_boxes = rectangles(list(ties.each()), dbu, f"{rule} tie")[:, 1:]
        distance, x, y = farthest(pieces, tie_boxes)
        records.extend((float(d), float(px), float(py), "") for d, px, py in zip(distance, x, y))
    return worst(rule, limit, records)


def worst(rule, limit, records):
    """The greatest of the (distance, x, y, reason) records; the first one wins a tie."""
    verdict = Verdict(rule, limit, shapes=len(records))
    for distance, x, y, reason in records:
        if distance > limit:
            verdict.over += 1
        if verdict.worst is None or distance > verdict.worst:
            verdict.worst, verdict.location, verdict.reason = distance, (x, y), reason
    return verdict


def check_latchup(path, name, kit=None):
    """LU.a and LU.b verdicts of one cell.

    Every point of a target shape is measured, so a shape fails when its farthest point lies
    past the limit. The kit's LU.b deck flags a shape only when no part of it lies within the
    limit of a tie (not_interacting a sized tie), so this check is the stricter of the two.
    Distances are straight lines. The kit's maximal deck grows the ties for LU.a inside NWell
    only, so in a well that bends round a corner it can find a shape farther than this does.
    """
    kit = kit or kits.load()
    limits = {"LU.a": kit.rule("LU_a"), "LU.b": kit.rule("LU_b")}
    layout, cell = load_cell(path, name)
    layers = derive(layout, cell, kit)
    dbu = layout.dbu

    # LU.a: a tie counts only in the target's own NWell
    groups = []
    for well in layers["well"].each():
        inside = db.Region(well)
        targets = layers["lu_a"] & inside
        groups.append((list(targets.each()), layers["ntap"] & inside, "no tie in its NWell"))
    lu_a = measure("LU.a", limits["LU.a"], groups, dbu)
    if lu_a.worst is None:
        lu_a.reason = "no P+ Activ inside NWell"

    lu_b = measure("LU.b", limits["LU.b"],
                   [(list(layers["lu_b"].each()), layers["ptap"], "no substrate tie in the cell")], dbu)
    if lu_b.worst is None:
        lu_b.reason = "no N+ Activ outside NWell"
    return [lu_a, lu_b]


def main(argv=None):
    return command("latchup", "measure the latch-up rules LU.a and LU.b on a built cell",
                   lambda gds, cell, kit: check_latchup(gds, cell, kits.load(kit)), argv)


if __name__ == "__main__":
    sys.exit(main())
