import math
import numbers
from dataclasses import dataclass
from fractions import Fraction

from santile.errors import ParameterError

DUMMY = "D"
DUMMY_OPTIONS = (None, "ends", "ring")


# PATTERN
@dataclass(frozen=True)
class Pattern:
    """Sites on a regular grid, top row first; x grows to the right and y upward."""
    rows: tuple
    pitch: tuple = (1.0, 1.0)     # site pitch (x, y), um

    def __post_init__(self):
        if not isinstance(self.rows, (tuple, list)) or not self.rows:
            raise ParameterError(f"rows must be a non-empty tuple of rows, got {self.rows!r}")
        rows = tuple(tuple(row) if isinstance(row, (tuple, list)) else row for row in self.rows)
        width = len(rows[0]) if isinstance(rows[0], tuple) else 0
        for number, row in enumerate(rows):
            if not isinstance(row, tuple) or not row:
                raise ParameterError(f"row {number} must be a non-empty tuple of labels, "
                                     f"got {row!r}")
            if len(row) != width:
                raise ParameterError(f"row {number} holds {len(row)} sites and row 0 {width}; "
                                     f"every row must hold the same number")
            for label in row:
                if not isinstance(label, str) or not label or label.split() != [label]:
                    raise ParameterError(f"row {number}: a label must be a non-empty string "
                                         f"without spaces, got {label!r}")
        object.__setattr__(self, "rows", rows)
        object.__setattr__(self, "pitch", check_pitch(self.pitch))

    @property
    def columns(self):
        return len(self.rows[0])

    def labels(self):
        seen = []
        for row in self.rows:
            for label in row:
                if label != DUMMY and label not in seen:
                    seen.append(label)
        return seen

    def counts(self):
        counts = {}
        for row in self.rows:
            for label in row:
                if label != DUMMY:
                    counts[label] = counts.get(label, 0) + 1
        return {label: counts[label] for label in self.labels()}

    def sites(self, label):
        sites = [(column, row) for row, labels in enumerate(self.rows)
                 for column, name in enumerate(labels) if name == label]
        if not sites:
            raise ParameterError(f"no site of the pattern holds {label!r}; its labels are "
                                 f"{', '.join(self.labels()) or 'dummies only'}")
        return sites

    def centre(self):
        """Centre of the array in um from the centre of the bottom-left site."""
        return ((self.columns - 1) * self.pitch[0] / 2, (len(self.rows) - 1) * self.pitch[1] / 2)

    def position(self, column, row):
        if not 0 <= column < self.columns or not 0 <= row < len(self.rows):
            raise ParameterError(f"site ({column}, {row}) lies outside the {self.columns} columns "
                                 f"and {len(self.rows)} rows of the pattern")
        # offsets in half sites are exact, so point-symmetric sites give exact negatives
        return ((column - (self.columns - 1) / 2) * self.pitch[0],
                ((len(self.rows) - 1) / 2 - row) * self.pitch[1])

    def centroid_offset(self, label):
        positions = [self.position(column, row) for column, row in self.sites(label)]
        return (math.fsum(x for x, _ in positions) / len(positions),
                math.fsum(y for _, y in positions) / len(positions))

    def render(self):
        return "\n".join(" ".join(row) for row in self.rows)


# CHECKS
def check_pitch(pitch):
    if not isinstance(pitch, (tuple, list)) or len(pitch) != 2:
        raise ParameterError(f"pitch must be a pair (x, y) of um, got {pitch!r}")
    for axis, value in zip("xy", pitch):
        if (not isinstance(value, numbers.Real) or isinstance(value, bool)
                or not math.isfinite(value) or value <= 0):
            raise ParameterError(f"pitch {axis} must be a number greater than 0 um, got {value!r}")
    return (float(pitch[0]), float(pitch[1]))


def check_whole(name, value, least):
    if not isinstance(value, numbers.Integral) or isinstance(value, bool) or value < least:
        raise ParameterError(f"{name} must be a whole number of at least {least}, got {value!r}")
    return int(value)


def check_counts(counts, name="counts", key="label", unit="sites"):
    """A non-empty dict of names without spaces to whole counts of at least 1; name, key and unit
    word the message as the caller's own parameter."""
    if not isinstance(counts, dict) or not counts:
        raise ParameterError(f"{name} must be a non-empty dict of {key} to number of {unit}, "
                             f"got {counts!r}")
    for label, count in counts.items():
        if not isinstance(label, str) or not label or label.split() != [label]:
            raise ParameterError(f"{name}: a {key} must be a non-empty string without spaces, "
                                 f"got {label!r}")
        if label == DUMMY:
            raise ParameterError(f"{name}: {key} {DUMMY!r} is reserved for dummy sites")
        check_whole(f"{name}[{label!r}]", count, 1)
    return {label: int(count) for label, count in counts.items()}


def canonical(counts):
    """Labels by count, then by name, so that the order of the dict never changes a pattern."""
    return sorted(counts, key=lambda label: (counts[label], label))


def describe(counts, order):
    return ", ".join(f"{label}:{counts[label]}" for label in order)


# INTERDIGITATION
def interleave(counts, order):
    """Units spread evenly along a line, each at its own share of the length."""
    units = [(Fraction(2 * k + 1, 2 * counts[label]), rank, label)
             for rank, label in enumerate(order) for k in range(counts[label])]
    return [label for _, _, label in sorted(units)]


def palindrome(counts, order):
    """A mirrored row, or None when more than one count is odd.

    The half is itself mirrored whenever its counts allow, which keeps each device centred
    on each half too (ABBAABBA rather than ABABBABA) and lowers the error of a quadratic
    gradient."""
    order = [label for label in order if counts.get(label, 0) > 0]
    odd = [label for label in order if counts[label] % 2]
    if len(odd) > 1:
        return None
    half = {label: counts[label] // 2 for label in order if counts[label] >= 2}
    half_row = []
    if half:
        half_row = palindrome(half, order) or interleave(half, [label for label in order
                                                                if label in half])
    return half_row + odd + half_row[::-1]


def interdigitate(counts, rows=1, dummies=True, pitch=(1.0, 1.0)):
    counts = check_counts(counts)
    rows = check_whole("rows", rows, 1)
    if not isinstance(dummies, bool):
        raise ParameterError(f"dummies must be True or False for an interdigitated row, "
                             f"got {dummies!r}")
    pitch = check_pitch(pitch)
    order = canonical(counts)

    uneven = [label for label in order if counts[label] % rows]
    if uneven:
        raise ParameterError(f"counts {describe(counts, uneven)} do not divide evenly over "
                             f"rows = {rows}")
    per_row = {label: counts[label] // rows for label in order}
    row = palindrome(per_row, order)
    if row is None:
        odd = [label for label in order if per_row[label] % 2]
        doubled = ", ".join(f"{label}:{2 * counts[label]}" for label in counts)
        raise ParameterError(f"a row of {describe(per_row, order)} holds {len(odd)} odd counts "
                             f"({describe(per_row, odd)}) and cannot be mirrored; at most one "
                             f"count a row may be odd, so double the counts ({doubled})")
    if dummies:
        row = [DUMMY, *row, DUMMY]
    return Pattern(tuple(tuple(row) for _ in range(rows)), pitch)


# COMMON CENTROID
def site_pairs(rows, columns, pitch):
    """Point-symmetric site pairs, nearest the centre first, and the centre site if there is one."""
    pairs, centre = [], None
    for row in range(rows):
        for column in range(columns):
            partner = (columns - 1 - column, rows - 1 - row)
            if partner == (column, row):
                centre = partner
            elif (row, column) < (partner[1], partner[0]):
                distance = math.hypot((column - (columns - 1) / 2) * pitch[0],
                                      (row - (rows - 1) / 2) * pitch[1])
                pairs.append((round(distance, 9), row, column, (column, row), partner))
    pairs.sort()
    return [(distance, first, second) for distance, _, _, first, second in pairs], centre


def apportion(shares, order):
    """The owner of each of sum(shares) slots, so that every owner's slots spread evenly
    from the first slot to the last (the largest remainder takes each slot in turn)."""
    slots = sum(shares.values())
    given = dict.fromkeys(order, 0)
    owners = []
    for slot in range(1, slots + 1):
        owner = max(order, key=lambda label: (slot * shares[label] - given[label] * slots,
                                              -order.index(label)))
        given[owner] += 1
        owners.append(owner)
    return owners


def spacing(site, others, pitch):
    """Distance from a site to the nearest of others, um."""
    return min((math.hypot((site[0] - column) * pitch[0], (site[1] - row) * pitch[1])
                for column, row in others), default=math.inf)


def common_centroid(counts, rows, columns, dummies=None, pitch=(1.0, 1.0)):
    counts = check_counts(counts)
    rows = check_whole("rows", rows, 1)
    columns = check_whole("columns", columns, 1)
    if dummies not in DUMMY_OPTIONS:
        raise ParameterError(f"dummies must be one of None, 'ends' or 'ring', got {dummies!r}")
    pitch = check_pitch(pitch)
    order = canonical(counts)

    sites = rows * columns
    total = sum(counts.values())
    if total > sites:
        raise ParameterError(f"counts {describe(counts, order)} need {total} sites, over the "
                             f"{sites} of {rows} rows by {columns} columns")
    pairs, centre = site_pairs(rows, columns, pitch)
    grid = [[DUMMY] * columns for _ in range(rows)]

    def put(label, site):
        grid[site[1]][site[0]] = label

    # single units
    odd = [label for label in order if counts[label] % 2]
    if centre is not None and len(odd) % 2:
        put(odd.pop(0), centre)
    if len(odd) % 2:
        raise ParameterError(f"counts {describe(counts, order)}: {odd[-1]}:{counts[odd[-1]]} "
                             f"cannot be placed with its centroid on the centre; the "
                             f"{rows} by {columns} array has no centre site and no other odd "
                             f"count is left to pair with it")
    for first, second in zip(odd[0::2], odd[1::2]):
        _, inner, outer = pairs.pop(0)
        put(first, inner)
        put(second, outer)

    # dummies outermost, devices spread over the pairs between
    spare = (sites - total) // 2
    pairs = pairs[:len(pairs) - spare]
    shares = {label: counts[label] // 2 for label in order}
    owners = apportion(shares, order)
    placed = {label: [] for label in order}
    start = 0
    while start < len(pairs):
        end = start
        while end < len(pairs) and pairs[end][0] == pairs[start][0]:
            end += 1
        # Pairs at one distance go to their owners farthest from each owner's own sites.
        # Taken in scan order, a device with every second pair would get the same side of
        # the array at every distance.
        free = [pair[1:] for pair in pairs[start:end]]
        for label in owners[start:end]:
            choice = max(free, key=lambda pair: (spacing(pair[0], placed[label], pitch),
                                                 -free.index(pair)))
            free.remove(choice)
            for site in choice:
                put(label, site)
                placed[label].append(site)
        start = end

    if dummies == "ends":
        grid = [[DUMMY, *row, DUMMY] for row in grid]
    elif dummies == "ring":
        grid = [[DUMMY] * (columns + 2), *([DUMMY, *row, DUMMY] for row in grid),
                [DUMMY] * (columns + 2)]
    return Pattern(tuple(tuple(row) for row in grid), pitch)


# GRADIENTS
QUARTERS = {0: (1.0, 0.0), 90: (0.0, 1.0), 180: (-1.0, 0.0), 270: (0.0, -1.0)}


def check_size(name, value):
    if not isinstance(value, numbers.Real) or isinstance(value, bool) or not math.isfinite(value):
        raise ParameterError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def linear(size, angle_deg=0.0):
    """size * (x cos a + y sin a), with x and y in um from the array centre."""
    size = check_size("size", size)
    angle = check_size("angle_deg", angle_deg) % 360
    # exact along the axes, so a gradient along x leaves nothing along y
    cos, sin = QUARTERS.get(angle, (math.cos(math.radians(angle)), math.sin(math.radians(angle))))
    return lambda x, y: size * (x * cos + y * sin)


def quadratic(size):
    size = check_size("size", size)
    return lambda x, y: size * (x * x + y * y)


def device_errors(pattern, gradient):
    """Mean of the gradient over each device's sites: the systematic error of its total."""
    if not isinstance(pattern, Pattern):
        raise ParameterError(f"pattern must be a Pattern, got {type(pattern).__name__}")
    if not callable(gradient):
        raise ParameterError(f"gradient must be a function of (x, y) in um, got {gradient!r}")
    errors = {}
    for label in pattern.labels():
        values = [gradient(*pattern.position(column, row)) for column, row in pattern.sites(label)]
        errors[label] = math.fsum(values) / len(values)
    return errors


def report(pattern, linear_size, quadratic_size):
    along_x = device_errors(pattern, linear(linear_size, 0.0))
    along_y = device_errors(pattern, linear(linear_size, 90.0))
    bowl = device_errors(pattern, quadratic(quadratic_size))
    counts = pattern.counts()
    header = ["device", "sites", "dx (um)", "dy (um)", "linear x", "linear y", "quadratic"]
    lines = []
    for label in pattern.labels():
        dx, dy = pattern.centroid_offset(label)
        lines.append([label, str(counts[label]), f"{dx:+.3f}", f"{dy:+.3f}",
                      figure(along_x[label]), figure(along_y[label]), figure(bowl[label])])
    widths = [max(len(cell) for cell in column) for column in zip(header, *lines)]
    text = [f"linear gradient {linear_size:g} /um, quadratic {quadratic_size:g} /um2, "
            f"pitch {pattern.pitch[0]:g} x {pattern.pitch[1]:g} um"]
    text += ["  ".join(cell.rjust(width) for cell, width in zip(row, widths))
             for row in [header, *lines]]
    return "\n".join(text)


def figure(value):
    return "0" if value == 0 else f"{value:+.3e}"
