"""IDAC6 cells: the unit site of the current-source array and the unit cell in its rings."""

from santile import guard_ring
from santile.devices import MosSize, check_mos, place_mos
from santile.errors import ParameterError
from santile.geometry import Box, snap_up
from santile.rings import draw_ring

# UNIT SIZES
SOURCE = MosSize("pmos", w=0.7, l=3.0)      # M1, gate on VBP
CASCODE = MosSize("pmos", w=2.1, l=0.3)     # M2, gate on VBC
SWITCH = MosSize("pmos", w=4.0, l=0.13)     # unit switch, NWell on VDD, on with its gate at VSS
VBC_OFFSET = 0.16                           # VBC under VBP, V

GATE_LINE = 300         # VBP and VBC lines on Metal1, nm
RAIL = 430              # VDD line over the sources, nm
EDGE = 100              # from the site edge to the nearest poly, nm


def unit_site(drawer, name="idac6_site", source=SOURCE, cascode=CASCODE):
    """One site: M1 above M2 in one column, gate lines across the whole site width."""
    kit = drawer.kit
    check_mos(kit, source, "M1")
    check_mos(kit, cascode, "M2")
    if cascode.w < source.w:
        raise ParameterError(f"M2 w = {cascode.w:g} um is under M1 w = {source.w:g} um; the "
                             f"cascode must be at least as wide as the source device")
    rule = drawer.rule
    grid = drawer.grid
    cell = drawer.layout.create_cell(name)

    # gate contacts sit left of the diffusion, far enough that their Metal1 keeps the
    # Metal1 space to the source and drain strips whatever the gate length
    contact = rule("Cnt_a")
    contact_right = max(rule("Cnt_e"), rule("M1_b") + rule("M1_c1"))
    pad = contact_right + contact + rule("Cnt_d")
    left = snap_up(EDGE + pad, grid)
    poly_out = rule("Gat_c")

    top = 0
    m1 = place_mos(drawer, cell, source, left, top - snap_up(rule("pSD_c"), grid))
    gap = snap_up(rule("Act_b"), grid)
    m2 = place_mos(drawer, cell, cascode, left, m1.activ.bottom - gap)

    width = snap_up(max(m1.activ.right, m2.activ.right) + poly_out + EDGE, grid)
    bottom = m2.activ.bottom - snap_up(rule("pSD_c"), grid)
    site = Box(0, bottom, width, top)

    # VDD line over M1's source
    drawer.rect(cell, "Metal1", Box(0, top - RAIL, width, top))
    drawer.rect(cell, "Metal1", Box(m1.source.left, top - RAIL, m1.source.right, m1.source.top))

    # M1 drain to M2 source
    drawer.rect(cell, "Metal1", Box(m1.drain.left, m2.source.bottom, m1.drain.right, m1.drain.top))

    # gate lines with their contacts
    lines = {}
    for net, device in (("VBP", m1), ("VBC", m2)):
        gate = device.gates[0]
        y = snap_up((gate.top + gate.bottom) // 2 - GATE_LINE // 2, grid) + GATE_LINE // 2
        x = device.activ.left - contact_right - contact // 2
        drawer.poly_contact(cell, x, y)
        line = Box(0, y - GATE_LINE // 2, width, y + GATE_LINE // 2)
        if not crosses(line, device, rule("M1_b")):
            line = Box(0, line.bottom, x + contact // 2 + rule("M1_c1"), line.top)
        drawer.rect(cell, "Metal1", line)
        lines[net] = line

    # X pad under M2's drain
    drain = m2.drain
    x_pad = Box(drain.left, drain.top - GATE_LINE, drain.right, drain.top)
    drawer.rect(cell, "Metal1", x_pad)

    return cell, {
        "site": site,
        "VDD": Box(0, top - RAIL, width, top),
        "VBP": lines["VBP"],
        "VBC": lines["VBC"],
        "X": x_pad,
        "M1": m1,
        "M2": m2,
    }


def crosses(line, device, space):
    """Whether a gate line over the channel keeps its Metal1 space to the source and drain."""
    above = device.source.bottom - line.top
    below = line.bottom - device.drain.top
    return above >= space and below >= space


def unit_cell(drawer, name="idac6_unit", source=SOURCE, cascode=CASCODE):
    """The unit site inside an ntap ring on VDD and a ptap ring on VSS."""
    import santile.draw as draw

    pya = draw.pya
    site_cell, site = unit_site(drawer, "idac6_site", source, cascode)
    cell = drawer.layout.create_cell(name)
    drawer.insert(cell, site_cell, pya.Trans(0, 0))

    kit = drawer.kit
    ntap = guard_ring.plan_ring(kit, "ntap", site["site"])
    draw_ring(drawer, cell, ntap)
    ptap = guard_ring.plan_ring(kit, "ptap", ntap.well)
    draw_ring(drawer, cell, ptap)

    # VDD line out to the ntap ring on both sides
    vdd = site["VDD"]
    inner = ntap.bars[2].right, ntap.bars[3].left
    drawer.rect(cell, "Metal1", Box(inner[0], vdd.bottom, vdd.left, vdd.top))
    drawer.rect(cell, "Metal1", Box(vdd.right, vdd.bottom, inner[1], vdd.top))

    drawer.pin(cell, "VDD", vdd)
    drawer.pin(cell, "VSS", ptap.bars[0])
    for net in ("VBP", "VBC", "X"):
        drawer.pin(cell, net, site[net])
    return cell, {"site": site, "ntap": ntap, "ptap": ptap}
