from dataclasses import dataclass

from santile import geometry
from santile.errors import ParameterError
from santile.geometry import Box, to_dbu

KINDS = {"pmos": "sg13_lv_pmos", "nmos": "sg13_lv_nmos"}


@dataclass(frozen=True)
class MosSize:
    kind: str
    w: float        # total width, um
    l: float        # length, um
    ng: int = 1

    @property
    def model(self):
        return KINDS[self.kind]


@dataclass(frozen=True)
class ResistorSize:
    kind: str       # rppd or rhigh
    w: float        # um
    l: float        # length of one leg, um
    b: int = 0      # bends; the kit's PCell draws b + 1 legs side by side

    @property
    def total_length(self):
        return self.l * (self.b + 1)


RESISTORS = ("rppd", "rhigh")


def check_resistor(kit, size, name="resistor"):
    """A poly resistor the kit's PCell draws as asked."""
    if size.kind not in RESISTORS:
        raise ParameterError(f"{name}: kind must be one of {', '.join(RESISTORS)}, got {size.kind!r}")
    if not isinstance(size.b, int) or isinstance(size.b, bool) or size.b < 0:
        raise ParameterError(f"{name}: b (bends) must be a whole number of at least 0, got {size.b!r}")
    for field, value in (("w", size.w), ("l", size.l)):
        geometry.require_at_least(f"{name} {field}", value, kit.rule(f"{size.kind}_min{field.upper()}"),
                                  f"the kit's {size.kind} minimum {'width' if field == 'w' else 'length'}")
        geometry.require_on_grid(f"{name} {field}", value, kit.rule("grid"))
    if size.b > int(kit.rule(f"{size.kind}_maxB")):
        raise ParameterError(f"{name}: b = {size.b} is over the kit's maximum of "
                             f"{int(kit.rule(f'{size.kind}_maxB'))} bends")
    return size


def check_mos(kit, size, name="device"):
    """A size the kit's PCell draws as asked; it fails at once otherwise, naming the limit."""
    if size.kind not in KINDS:
        raise ParameterError(f"{name}: kind must be one of {', '.join(KINDS)}, got {size.kind!r}")
    if not isinstance(size.ng, int) or isinstance(size.ng, bool) or size.ng < 1:
        raise ParameterError(f"{name}: ng (fingers) must be a whole number of at least 1, got {size.ng!r}")
    grid = kit.rule("grid")
    geometry.require_positive(f"{name} w", size.w)
    geometry.require_positive(f"{name} l", size.l)
    finger = size.w / size.ng
    geometry.require_at_least(f"{name} finger width w/ng", finger,
                              kit.rule(f"{size.kind}_minW"), f"the kit's {size.kind} minimum width")
    geometry.require_at_least(f"{name} l", size.l, kit.rule(f"{size.kind}_minL"),
                              f"the kit's {size.kind} minimum length")
    geometry.require_at_most(f"{name} finger width w/ng", finger, kit.rule(f"{size.kind}_maxW"),
                             f"the kit's {size.kind} maximum width")
    geometry.require_at_most(f"{name} l", size.l, kit.rule(f"{size.kind}_maxL"),
                             f"the kit's {size.kind} maximum length")
    if size.ng > int(kit.rule(f"{size.kind}_maxNG")):
        raise ParameterError(f"{name}: ng = {size.ng} is over the kit's maximum of "
                             f"{int(kit.rule(f'{size.kind}_maxNG'))} fingers")
    geometry.require_on_grid(f"{name} l", size.l, grid)
    geometry.require_on_grid(f"{name} finger width w/ng", finger, grid)
    return size


@dataclass
class PlacedMos:
    size: MosSize
    activ: Box
    gates: list         # poly over and beside the channel, one box a finger
    strips: list        # Metal1 strips, top first: source, drain, source, ...

    @property
    def source(self):
        return self.strips[0]

    @property
    def drain(self):
        return self.strips[1]


def place_mos(drawer, parent, size, left, top):
    """Put a checked device with its diffusion's top left corner at (left, top), in nm.

    The PCell is turned by 270 degrees, so its first contact column (the source) lies on top,
    the gate runs along x and the width lies along x.
    """
    import santile.layout.draw as draw

    pya = draw.pya
    cell = drawer.pcell(size.kind, w=f"{size.w:g}u", l=f"{size.l:g}u", ng=size.ng)
    turn = pya.Trans(pya.Trans.R270, 0, 0)
    activ = drawer.extent(cell, "Activ", turn)
    shift = pya.Trans(left - activ.left, top - activ.top)
    trans = shift * turn
    drawer.insert(parent, cell, trans)

    activ = drawer.extent(cell, "Activ", trans)
    strips = sorted(drawer.shapes(cell, "Metal1", trans), key=lambda box: -box.top)
    gates = sorted(drawer.shapes(cell, "GatPoly", trans), key=lambda box: -box.top)
    if len(strips) != size.ng + 1 or len(gates) != size.ng:
        raise RuntimeError(f"the {size.kind} PCell drew {len(strips)} Metal1 strips and "
                           f"{len(gates)} gates for ng = {size.ng}")
    return PlacedMos(size, activ, gates, strips)


@dataclass
class PlacedUnit:
    size: MosSize
    activ: Box
    gate: Box           # the gate poly, channel and overhang
    source: Box         # Metal1 strip
    drain: Box          # Metal1 strip


def place_unit(drawer, parent, size, left, bottom, flip=False):
    """Put a one-finger device upright, its diffusion's bottom left corner at (left, bottom) nm.

    Upright, the gate runs along y and the width lies along y, with the source strip on the
    left; flip mirrors the device so that the source strip lies on the right.
    """
    import santile.layout.draw as draw

    pya = draw.pya
    if size.ng != 1:
        raise ParameterError(f"a unit has one finger, got ng = {size.ng}")
    cell = drawer.pcell(size.kind, w=f"{size.w:g}u", l=f"{size.l:g}u", ng=1)
    turn = pya.Trans(pya.Trans.M90, 0, 0) if flip else pya.Trans(0, 0)
    activ = drawer.extent(cell, "Activ", turn)
    trans = pya.Trans(left - activ.left, bottom - activ.bottom) * turn
    drawer.insert(parent, cell, trans)

    activ = drawer.extent(cell, "Activ", trans)
    strips = sorted(drawer.shapes(cell, "Metal1", trans), key=lambda box: box.left)
    gates = drawer.shapes(cell, "GatPoly", trans)
    if len(strips) != 2 or len(gates) != 1:
        raise RuntimeError(f"the {size.kind} PCell drew {len(strips)} Metal1 strips and "
                           f"{len(gates)} gates for one finger")
    source, drain = (strips[1], strips[0]) if flip else (strips[0], strips[1])
    return PlacedUnit(size, activ, gates[0], source, drain)
