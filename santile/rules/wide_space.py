import json
import sys
from dataclasses import dataclass

import klayout.db as db

from santile import kit as kits
from santile.errors import KitError
from santile.rules.loader import command, load_cell, region

WINDOW = 2.0  # um searched beyond each rule value
RUN_STEP = 0.001  # um added to the run limit, as the deck's projection_limits does

DECK_VALUES = {
    "ihp-sg13g2": "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
}


@dataclass(frozen=True)
class Rule:
    name: str  # as the deck prints it
    layer: str
    key: str  # value key; width and run keys add _w and _cr
    exclude: str = ""  # layer whose shapes never count as wide


RULES = (
    Rule("M1.e", "Metal1", "M1_e"),
    Rule("M1.f", "Metal1", "M1_f"),
    *(Rule(f"M{n}.{kind}", f"Metal{n}", f"Mn_{kind}") for n in range(2, 6) for kind in "ef"),
    Rule("TM2.bR", "TopMetal2", "TM2_bR", exclude="IND"),
)


@dataclass
class Result:
    rule: Rule
    value: float
    width: float
    run: float
    source: str  # "technology" or "rule deck"
    space: float = None  # um, None where no pair lies within the window
    location: tuple = None  # um
    reason: str = ""  # set where there is nothing to judge

    @property
    def margin(self):
        return None if self.space is None else self.space - self.value

    @property
    def failed(self):
        return self.space is not None and round(self.space * 1e6) < round(self.value * 1e6)

    @property
    def passed(self):
        return not self.failed

    def line(self):
        name = f"{self.rule.name:<6}"
        if self.reason:
            return f"{name} nothing to judge: {self.reason}"
        limits = f"rule {self.value:g} um beside > {self.width:g} um over > {self.run:g} um"
        if self.source != "technology":
            limits += f", from the {self.source} {self.rule.name}"
        if self.space is None:
            return f"{name} least margin over {WINDOW:g} um  ({limits})  pass"
        x, y = self.location
        verdict = "FAIL" if self.failed else "pass"
        return (f"{name} least margin {self.margin:.3f} um  (space {self.space:.3f}, {limits})  "
                f"at ({x:.3f}, {y:.3f}) um  {verdict}")


# RULE VALUES
def deck_values(kit):
    """The rule deck's value table, which alone gives TopMetal2's TM2.bR (keys TM2_bR, TM2_bR_w,
    TM2_bR_cr). A missing or unreadable file raises KitError."""
    if kit.name not in DECK_VALUES:
        raise KitError(f"kit '{kit.name}' has no known rule deck value table")
    path = kit.root / DECK_VALUES[kit.name]
    if not path.is_file():
        raise KitError(f"kit '{kit.name}' lacks its rule deck values {path}")
    try:
        values = json.loads(path.read_text())["drc_rules"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise KitError(f"cannot read the rule deck values in {path}: {error}") from None
    if not isinstance(values, dict):
        raise KitError(f"{path} holds no rule deck values")
    return values


def rule_value(kit, key, deck):
    """A value from the technology parameters, or else from the rule deck, with its source."""
    if key in kit.rules:
        return kit.rule(key), "technology"
    values = deck()
    if key not in values:
        raise KitError(f"kit '{kit.name}' gives no value '{key}' in its technology parameters "
                       "or its rule deck")
    return kits.parse_value(key, values[key]), "rule deck"


def rule_values(kit):
    cache = {}

    def deck():
        if "values" not in cache:
            cache["values"] = deck_values(kit)
        return cache["values"]

    table = {}
    for rule in RULES:
        value, source = rule_value(kit, rule.key, deck)
        width, width_source = rule_value(kit, rule.key + "_w", deck)
        run, run_source = rule_value(kit, rule.key + "_cr", deck)
        sources = {source, width_source, run_source}
        table[rule.name] = (value, width, run, "rule deck" if "rule deck" in sources else source)
    return table


# MEASUREMENT
def judge(rule, limits, metal, excluded, dbu):
    value, width, run, source = limits
    result = Result(rule, value, width, run, source)
    if metal.is_empty():
        result.reason = f"no {rule.layer}"
        return result

    half = round(width / 2 / dbu)
    candidates = metal - excluded if rule.exclude else metal
    wide = candidates.sized(-half).sized(half)
    if wide.is_empty():
        outside = f" outside {rule.exclude}" if rule.exclude else ""
        result.reason = f"no {rule.layer} line wider than {width:g} um{outside}"
        return result

    # A line's own outline lies on its wide part's outline, and KLayout counts those coincident
    # edges as shields, so a shielded check never sees two wide lines or a notch (the deck's
    # shielded check misses both). The check is run unshielded. The space relation still pairs
    # only edges whose outer sides face each other, so the two sides of one line, which face
    # each other through metal, never make a pair; a notch faces across a gap and counts.
    pairs = metal.separation_check(
        wide, round((value + WINDOW) / dbu), False, db.Metrics.Euclidian, None,
        round((run + RUN_STEP) / dbu), None, False)
    least = None
    for pair in pairs.each():
        x, y = facing_middle(pair)
        key = (pair.distance(), x, y)
        if least is None or key < least:
            least = key
    if least is not None:
        distance, x, y = least
        result.space = round(distance * dbu, 6)
        result.location = (x * dbu, y * dbu)
    return result


def facing_middle(pair):
    """Middle of the gap where the two edges face each other, in database units. The edges of a
    Euclidean pair run on past the facing part by up to the search distance, so the middle of
    their box would drift off the gap."""
    first, second = pair.first, pair.second
    length = first.length()
    if length == 0:
        centre = pair.bbox().center()
        return centre.x, centre.y
    ux, uy = first.dx() / length, first.dy() / length
    ends = sorted((point.x - first.p1.x) * ux + (point.y - first.p1.y) * uy
                  for point in (second.p1, second.p2))
    low, high = max(0.0, ends[0]), min(float(length), ends[1])
    if low > high:
        centre = pair.bbox().center()
        return centre.x, centre.y
    along = (low + high) / 2
    ax, ay = first.p1.x + ux * along, first.p1.y + uy * along
    bx, by = nearest_on(second, ax, ay)
    return (ax + bx) / 2, (ay + by) / 2


def nearest_on(edge, x, y):
    dx, dy = edge.dx(), edge.dy()
    span = dx * dx + dy * dy
    t = ((x - edge.p1.x) * dx + (y - edge.p1.y) * dy) / span if span else 0.0
    t = min(1.0, max(0.0, t))
    return edge.p1.x + dx * t, edge.p1.y + dy * t


def check_wide_space(path, name, kit=None):
    """One Result per rule in RULES. The wide part of a layer is the layer opened by half the
    width, as in the deck, so only lines strictly wider than the width count; a pair counts where
    its run is at least the run limit plus 1 nm. An unknown kit or layer, a missing rule deck
    table and a missing or unreadable layout raise before anything is judged."""
    if kit is None or isinstance(kit, str):
        kit = kits.load(kit or "ihp-sg13g2")
    limits = rule_values(kit)
    for rule in RULES:
        kit.layer(rule.layer)
        if rule.exclude:
            kit.layer(rule.exclude)

    layout, cell = load_cell(path, name)
    shapes = {}

    def merged(layer):
        if layer not in shapes:
            shapes[layer] = region(layout, cell, kit, layer)
        return shapes[layer]

    return [judge(rule, limits[rule.name], merged(rule.layer),
                  merged(rule.exclude) if rule.exclude else None, layout.dbu)
            for rule in RULES]


def main(argv=None):
    return command("wide space", "least margins to the wide-line spacing rules",
                   check_wide_space, argv)


if __name__ == "__main__":
    sys.exit(main())
