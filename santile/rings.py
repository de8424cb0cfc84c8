"""Drawing a planned guard ring with the kit's tap PCells."""

from santile import guard_ring
from santile.geometry import Box


def draw_ring(drawer, cell, plan):
    """Four tap PCells that abut at the corners, Metal1 over the whole ring, and the ntap's NWell."""
    import santile.draw as draw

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
    plan = guard_ring.plan_ring(drawer.kit, kind, region, inner_um=(inner_w, inner_h))
    draw_ring(drawer, cell, plan)
    drawer.pin(cell, net, plan.bars[0])
    return cell
