from dataclasses import dataclass

from santile import geometry
from santile.errors import ParameterError
from santile.geometry import Box, to_dbu, to_um

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
VIAS = ("Via1", "Via2", "Via3", "Via4")


@dataclass(frozen=True)
class Rules:
    """Routing widths and spaces in nm, read from the kit."""
    grid: int
    via: int                # cut size of Via1 to Via4
    via_space: int
    endcap: int             # largest enclosure of a cut on any metal
    m1_width: int
    m1_space: int
    m1_wide_space: int
    m1_wide_width: int
    m1_wide_run: int
    metal_width: int        # Metal2 to Metal5
    metal_space: int
    metal_wide_space: int
    metal_wide_width: int
    metal_wide_run: int

    @property
    def line(self):
        """Width of a stub, track or strap: a cut with its endcap enclosure on every side."""
        return geometry.snap_up(self.via + 2 * self.endcap, self.grid)

    def width(self, layer):
        return self.m1_width if layer == "Metal1" else self.metal_width

    def space(self, layer, width=0, run=0):
        """Least space beside a line of this width over a facing run (both in nm)."""
        if layer == "Metal1":
            wide = width > self.m1_wide_width and run > self.m1_wide_run
            return self.m1_wide_space if wide else self.m1_space
        wide = width > self.metal_wide_width and run > self.metal_wide_run
        return self.metal_wide_space if wide else self.metal_space

    def pitch(self, layer):
        return self.line + self.space(layer, self.line, 10 ** 9)


def rules(kit):
    via = kit.rule("V1_a")
    if abs(kit.rule("Vn_a") - via) > 1e-9:
        raise ParameterError(f"the router draws one cut size, but the kit's Via1 is {via:g} um "
                             f"and its upper vias {kit.rule('Vn_a'):g} um")
    endcap = max(kit.rule("V1_c1"), kit.rule("V1_c"), kit.rule("Vn_c1"), kit.rule("Vn_c"),
                 kit.rule("Mn_c1"), kit.rule("Mn_c"))
    return Rules(
        grid=to_dbu(kit.rule("grid")), via=to_dbu(via),
        via_space=to_dbu(max(kit.rule("V1_b"), kit.rule("Vn_b"))), endcap=to_dbu(endcap),
        m1_width=to_dbu(kit.rule("M1_a")), m1_space=to_dbu(kit.rule("M1_b")),
        m1_wide_space=to_dbu(kit.rule("M1_e")), m1_wide_width=to_dbu(kit.rule("M1_e_w")),
        m1_wide_run=to_dbu(kit.rule("M1_e_cr")),
        metal_width=to_dbu(kit.rule("Mn_a")), metal_space=to_dbu(kit.rule("Mn_b")),
        metal_wide_space=to_dbu(kit.rule("Mn_e")), metal_wide_width=to_dbu(kit.rule("Mn_e_w")),
        metal_wide_run=to_dbu(kit.rule("Mn_e_cr")))


# CHANNELS
@dataclass(frozen=True)
class Track:
    net: str
    bottom: int
    top: int

    @property
    def middle(self):
        return (self.bottom + self.top) // 2


@dataclass(frozen=True)
class Channel:
    """Horizontal Metal2 tracks between two rows of devices.

    The upper group serves the row above (its stubs come down), the lower group the row
    below (its stubs come up). The groups never interleave, so a stub from one row never
    reaches into the other group, and a net used by both rows gets a track in each.
    """
    bottom: int
    top: int
    upper: tuple        # tracks, top first
    lower: tuple        # tracks, top first

    def track(self, net, side):
        tracks = self.upper if side == "upper" else self.lower
        for track in tracks:
            if track.net == net:
                return track
        raise ParameterError(f"channel has no {side} track for net {net!r}")

    @property
    def tracks(self):
        return self.upper + self.lower


def lane(entry):
    """The nets of one track height: a name, or a tuple of names that share the height."""
    return entry if isinstance(entry, tuple) else (entry,)


def lane_nets(entries):
    return [net for entry in entries for net in lane(entry)]


def check_nets(nets, what):
    seen = set()
    for net in nets:
        if not isinstance(net, str) or not net:
            raise ParameterError(f"{what}: a net must be a non-empty name, got {net!r}")
        if net in seen:
            raise ParameterError(f"{what}: net {net!r} is given twice; a net gets one track")
        seen.add(net)


def plan_channel(route_rules, bottom, upper=(), lower=()):
    """Tracks from bottom (nm) upward: the lower group first, then the upper group. A tuple of
    nets in a group is one lane: its tracks share a height, so each must be drawn over its
    own span and those spans kept apart."""
    for side, entries in (("upper", upper), ("lower", lower)):
        if any(isinstance(entry, tuple) and not entry for entry in entries):
            raise ParameterError(f"{side} group: a lane must hold at least one net")
        check_nets(lane_nets(entries), f"{side} group")
    if not upper and not lower:
        raise ParameterError("a channel needs at least one net")
    line = route_rules.line
    # M1 stubs end on their tracks, so the gap between groups must hold the Metal1 space too
    space = max(route_rules.space("Metal2", line, 10 ** 9), route_rules.m1_space)
    y = bottom + space
    placed = {"lower": [], "upper": []}
    for side, nets in (("lower", lower), ("upper", upper)):
        for entry in reversed(nets):
            for net in lane(entry):
                placed[side].append(Track(net, y, y + line))
            y += line + space
    return Channel(bottom, y, tuple(reversed(placed["upper"])), tuple(reversed(placed["lower"])))


@dataclass(frozen=True)
class Strap:
    net: str
    left: int
    right: int


def plan_straps(route_rules, nets, left):
    """Vertical Metal3 straps side by side from x = left (nm) outward to the right."""
    check_nets(nets, "straps")
    line = route_rules.line
    space = route_rules.space("Metal3", line, 10 ** 9)
    straps = []
    x = left + space
    for net in nets:
        straps.append(Strap(net, x, x + line))
        x += line + space
    return straps, x


# DRAWING
def via(drawer, cell, lower, x, y, route_rules=None):
    """One cut between 'lower' and the metal above it, centred at (x, y), with both pads."""
    route_rules = route_rules or rules(drawer.kit)
    if lower not in METALS[:-1]:
        raise ParameterError(f"no via above {lower!r}; lower must be one of {', '.join(METALS[:-1])}")
    index = METALS.index(lower)
    half = route_rules.via // 2
    cut = Box(x - half, y - half, x - half + route_rules.via, y - half + route_rules.via)
    pad = cut.enlarged(route_rules.endcap)
    drawer.rect(cell, VIAS[index], cut)
    drawer.rect(cell, lower, pad)
    drawer.rect(cell, METALS[index + 1], pad)
    return pad


def via_stack(drawer, cell, lower, upper, x, y, route_rules=None):
    """Cuts from 'lower' up to 'upper' at one point."""
    route_rules = route_rules or rules(drawer.kit)
    first, last = METALS.index(lower), METALS.index(upper)
    if last <= first:
        raise ParameterError(f"a via stack goes up: {lower} to {upper} does not")
    for index in range(first, last):
        via(drawer, cell, METALS[index], x, y, route_rules)


def vertical(drawer, cell, layer, x, y0, y1, route_rules):
    """A line of the routing width centred on x from y0 to y1."""
    half = route_rules.line // 2
    low, high = min(y0, y1), max(y0, y1)
    drawer.rect(cell, layer, Box(x - half, low, x - half + route_rules.line, high))


def horizontal(drawer, cell, layer, y, x0, x1, route_rules):
    half = route_rules.line // 2
    low, high = min(x0, x1), max(x0, x1)
    drawer.rect(cell, layer, Box(low, y - half, high, y - half + route_rules.line))


def stub(drawer, cell, x, start, track, route_rules):
    """Metal1 from a terminal edge at y = start to the far edge of its track, and the via."""
    end = track.bottom if start > track.top else track.top
    vertical(drawer, cell, "Metal1", x, start, end, route_rules)
    via(drawer, cell, "Metal1", x, track.middle, route_rules)


def draw_track(drawer, cell, track, x0, x1, route_rules):
    drawer.rect(cell, "Metal2", Box(x0, track.bottom, x1, track.top))


def describe(box):
    return (f"({to_um(box.left):g}, {to_um(box.bottom):g}; "
            f"{to_um(box.right):g}, {to_um(box.top):g}) um")
