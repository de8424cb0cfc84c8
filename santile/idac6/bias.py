"""The IDAC6 bias: a kit poly resistor from VBP to the IREF pin, whose voltage is VBC."""

from santile.geometry import Box
from santile.idac6 import BIAS_RESISTOR
from santile.layout import rings
from santile.layout.devices import check_resistor
from santile.layout.rings import draw_ring


def place_resistor(drawer, cell, size):
    """The kit's serpentine PCell at the origin; returns its extent and its two end pads."""
    import santile.layout.draw as draw

    pya = draw.pya
    pcell = drawer.pcell(size.kind, w=f"{size.w:g}u", l=f"{size.l:g}u", b=size.b,
                         ps=f"{drawer.kit.rule(f'{size.kind}_minPS'):g}u")
    drawer.insert(cell, pcell, pya.Trans(0, 0))
    pads = sorted(drawer.shapes(pcell, "Metal1"), key=lambda box: box.left)
    if len(pads) != 2:
        raise RuntimeError(f"the {size.kind} PCell drew {len(pads)} Metal1 pads, not two")
    bbox = pcell.bbox()
    return Box(bbox.left, bbox.bottom, bbox.right, bbox.top), pads


def bias_cell(drawer, name="idac6_bias", resistor=BIAS_RESISTOR):
    """The resistor inside a ptap ring on VSS, which ties its substrate terminal. With an even
    number of legs both pads lie on the bottom edge: VBP on the left, VBC on the right."""
    check_resistor(drawer.kit, resistor, "bias resistor")
    cell = drawer.layout.create_cell(name)
    extent, pads = place_resistor(drawer, cell, resistor)
    ring = rings.plan_ring(drawer.kit, "ptap", extent)
    draw_ring(drawer, cell, ring)
    drawer.pin(cell, "VSS", ring.bars[0])
    drawer.pin(cell, "VBP", pads[0])
    drawer.pin(cell, "VBC", pads[1])
    return cell, {"resistor": extent, "pads": pads, "ring": ring}
