from dataclasses import dataclass

from santile import geometry
from santile.errors import ParameterError
from santile.geometry import Box, to_dbu, to_um

# PLANNING
KINDS = ("ptap", "ntap")


@dataclass(frozen=True)
class RingPlan:
    kind: str
    outer: Box          # outer edge of the tap diffusion
    width: int          # bar width
    bars: tuple         # four tap bars, nm
    well: Box | None    # NWell of an ntap ring
    extent: Box         # everything drawn, wells included


def plan_ring(kit, kind, around, width_um=None, clearance_um=None, inner_um=None):
    """Place a ring around the box 'around' (nm).

    The inside is 'around' grown by the clearance, or the inner size (width, height in um)
    centred on 'around' when given; either way it must hold 'around' with the clearance.
    """
    if kind not in KINDS:
        raise ParameterError(f"ring kind must be one of {', '.join(KINDS)}, got {kind!r}")
    tap_min = kit.rule(f"{kind}1_minLW")
    grid = to_dbu(kit.rule("grid"))
    if width_um is None:
        width_um = tap_min
    geometry.require_at_least("ring width", width_um, tap_min, f"the kit's {kind}1 minimum")
    geometry.require_on_grid("ring width", width_um, to_um(grid))
    least_clearance = ring_clearance(kit, kind)
    if clearance_um is None:
        clearance_um = least_clearance
    geometry.require_at_least("ring clearance", clearance_um, least_clearance,
                              f"the least clearance of a {kind} ring")
    width = to_dbu(width_um)
    clearance = geometry.snap_up(to_dbu(clearance_um), grid)

    needed = around.enlarged(clearance)
    if inner_um is None:
        inner = needed
    else:
        inner_w, inner_h = inner_um
        geometry.require_positive("ring inner width", inner_w)
        geometry.require_positive("ring inner height", inner_h)
        for name, have, need in (("ring inner width", to_dbu(inner_w), needed.width),
                                 ("ring inner height", to_dbu(inner_h), needed.height)):
            if have < need:
                raise ParameterError(
                    f"{name} = {to_um(have):g} um is smaller than the {to_um(need):g} um it must "
                    f"hold (the region it surrounds and {to_um(clearance):g} um of clearance "
                    f"on each side)")
        cx, cy = (geometry.snap_down(value, grid) for value in needed.center)
        half_w = geometry.snap_up(to_dbu(inner_w) // 2, grid)
        half_h = geometry.snap_up(to_dbu(inner_h) // 2, grid)
        inner = Box(cx - half_w, cy - half_h, cx + half_w, cy + half_h)
        inner = inner.union(needed)

    outer = corner_safe(kit, inner.enlarged(width), width, grid)
    bars = tuple(geometry.ring_bars(outer, width))
    well = None
    extent = outer
    if kind == "ntap":
        well = outer.enlarged(geometry.snap_up(to_dbu(kit.rule("NW_e")), grid))
        extent = well
    return RingPlan(kind, outer, width, bars, well, extent)


def ring_clearance(kit, kind):
    """Least room between a ring's diffusion and what it surrounds.

    The ntap PCell draws nBuLay NW_e beyond its diffusion, which keeps NBL.f from any P+ Activ
    inside. Around an ntap ring a ptap ring keeps NBL.f from that nBuLay at the well edge.
    Metal1 and Activ spacing hold for straps and diffusion that reach the region's edge.
    """
    common = max(kit.rule("M1_b"), kit.rule("Act_b"))
    if kind == "ntap":
        return max(common, kit.rule("NBL_f") + kit.rule("NW_e"), kit.rule("pSD_d") + kit.rule("pSD_c"))
    return max(common, kit.rule("NW_f"), kit.rule("NBL_f"))


def corner_safe(kit, outer, width, grid):
    """Grow the ring until the contact arrays of abutting bars keep their space at the corners.

    Each bar gets its own centred contact array from the PCell, so the end of a side bar and
    the row of a full-width bar meet at the corner; the outer size steps by one grid unit
    until both gaps meet Cnt_b, or Cnt_b1 where either array is spaced that way.
    """
    size = to_dbu(kit.rule("Cnt_a"))
    space = to_dbu(kit.rule("Cnt_b"))
    big_space = to_dbu(kit.rule("Cnt_b1"))
    big_count = int(kit.rule("Cnt_b1_nr"))
    enclosure = to_dbu(kit.rule("Cnt_c"))

    def spacing(length, across):
        counts = [geometry.contact_row(side, size, space, enclosure, grid)[0]
                  for side in (length, across)]
        return big_space if min(counts) >= big_count else space

    def row(length, across):
        return geometry.contact_row(length, size, spacing(length, across), enclosure, grid)

    for _ in range(200):
        ok = True
        for length, full in ((outer.height - 2 * width, outer.width),
                             (outer.width - 2 * width, outer.height)):
            count, start = row(length, width)
            _, cross = row(width, full)
            least = max(spacing(length, width), spacing(width, full))
            if count < 1 or start + cross < least:
                ok = False
        if ok:
            return outer
        outer = Box(outer.left, outer.bottom, outer.right + grid, outer.top + grid)
    raise ParameterError(f"no ring size near {to_um(outer.width):g} um keeps the contact space "
                         f"at its corners")


# DRAWING
def draw_ring(drawer, cell, plan):
    """Four tap PCells that abut at the corners, Metal1 over the whole ring, and the ntap's NWell."""
    import santile.layout.draw as draw

    pya = draw.pya
    tap = f"{plan.kind}1"
    for bar in plan.bars:
        pcell = drawer.pcell(tap, w=f"{bar.width / 1000:g}u", l=f"{bar.height / 1000:g}u")
        activ = drawer.extent(pcell, "Activ")
        drawer.insert(cell, pcell, pya.Trans(bar.left - activ.left, bar.bottom - activ.bottom))
        drawer.rect(cell, "Metal1", bar)
    if plan.well is not None:
        drawer.rect(cell, "NWell", plan.well)
    return plan


def ring_cell(drawer, name, kind, inner_um, net):
    """A ring cell of a given inside size, with its tie labelled on the bottom bar."""
    cell = drawer.layout.create_cell(name)
    inner_w, inner_h = inner_um
    region = Box(0, 0, 0, 0)
    plan = plan_ring(drawer.kit, kind, region, inner_um=(inner_w, inner_h))
    draw_ring(drawer, cell, plan)
    drawer.pin(cell, net, plan.bars[0])
    return cell
