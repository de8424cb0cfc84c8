"""The R2R6 output buffer: a PMOS-input folded cascode and a PMOS common-source output stage."""

import dataclasses
import math
from dataclasses import dataclass

from santile import geometry
from santile.errors import ParameterError
from santile.geometry import Box, to_dbu
from santile.layout import place, primitives, rings, route
from santile.r2r6 import (BIAS_N, BIAS_P, CASCODE_BIAS_P, CASCODE_N, CASCODE_P, MILLER_SIDE,
                          MIRROR_P, NULLING, OUTPUT_P, PAIR, STACK_N)

PINS = ("VDD", "VSS", "IREF", "INP", "INN", "OUT")

# DEVICES
# name, unit size, units, drain, gate, source. Every unit is its own device; bulks are VDD for
# PMOS and VSS for NMOS.
GROUPS = (
    # bias from the IREF sink
    ("MPB", BIAS_P, 2, "IREF", "IREF", "VDD"),
    ("MPT", BIAS_P, 8, "TAIL", "IREF", "VDD"),
    ("MPN", BIAS_P, 1, "VCN", "IREF", "VDD"),
    ("MNC", STACK_N, 1, "VCN", "VCN", "VBN"),
    ("MNB", BIAS_N, 1, "VBN", "VBN", "VSS"),
    ("MNP", BIAS_N, 1, "VCP", "VBN", "VSS"),
    ("MPC", CASCODE_BIAS_P, 1, "VCP", "VCP", "VDD"),
    # input pair: INN on the side of the mirror's input
    ("MP1", PAIR, 4, "FL", "INN", "TAIL"),
    ("MP2", PAIR, 4, "FR", "INP", "TAIL"),
    # folding sinks and cascodes
    ("MN1", BIAS_N, 8, "FL", "VBN", "VSS"),
    ("MN2", BIAS_N, 8, "FR", "VBN", "VSS"),
    ("MN3", CASCODE_N, 1, "AL", "VCN", "FL"),
    ("MN4", CASCODE_N, 1, "O1", "VCN", "FR"),
    # cascoded load mirror, input AL
    ("ML1", MIRROR_P, 1, "PL", "AL", "VDD"),
    ("ML2", MIRROR_P, 1, "PR", "AL", "VDD"),
    ("MC1", CASCODE_P, 1, "AL", "VCP", "PL"),
    ("MC2", CASCODE_P, 1, "O1", "VCP", "PR"),
    # output stage
    ("MO", OUTPUT_P, 2, "OUT", "O1", "VDD"),
    ("MS", BIAS_N, 1, "OUT", "VBN", "VSS"),
)
MILLER = ("CC", MILLER_SIDE, "O1", "CZ")        # top plate first
NULLING_RESISTOR = ("RZ", NULLING, "CZ", "OUT")


@dataclass(frozen=True)
class Device:
    name: str
    size: object
    drain: str
    gate: str
    source: str

    @property
    def bulk(self):
        return "VDD" if self.size.kind == "pmos" else "VSS"


def devices():
    """Every MOS unit, named as in the schematic (MP1_1, MP1_2, ...)."""
    units = []
    for name, size, count, drain, gate, source in GROUPS:
        for index in range(1, count + 1):
            units.append(Device(f"{name}_{index}", size, drain, gate, source))
    return units


# LAYOUT
# The PMOS groups sit in one NWell whose only tie is an ntap ring: the bias mirror, the input pair,
# the cascoded load mirror over the output device, and the VCP diode. Below the well lie the NMOS
# sink mirror, the folding cascodes over the VCN diode, and the Miller capacitor; the nulling
# resistor runs along the bottom. One ptap ring round everything is the cell's only substrate tie.
# Each group is a primitive's rows drawn in a cell of its own, without rings; Metal3 lines and
# Metal4 runs join the groups.
GAP = 1.0               # between the cores of neighbouring groups, um
PIN_LENGTH = 0.5        # of a pin shape along its line at the cell's edge, um
BIAS_GRID = (3, 5)      # rows and columns of the bias mirror's common centroid
SINK_GRID = (3, 7)      # of the NMOS sink mirror
# The sink mirror's source and drain tracks, top first in each channel: a VSS track between the
# two folding nodes, which would otherwise run side by side along every row, their coupling
# counted twice since they swing in opposite senses
SINK_TRACKS = ("FL", "VSS", "FR", "VBN", "VCP", "OUT")


def listed(name):
    """A group's row of the device table."""
    for entry in GROUPS:
        if entry[0] == name:
            return entry
    raise KeyError(name)


def single_row(kind, names):
    """One row of groups of one size, gates up, every unit its own site."""
    labels, nets, size = [], {}, None
    for name in names:
        _, size, count, drain, gate, source = listed(name)
        labels += [name] * count
        nets[name] = {"D": drain, "G": gate, "S": source}
    supply = primitives.SUPPLIES[kind]
    pins = tuple(dict.fromkeys(net for terminals in nets.values() for net in terminals.values()
                               if net != supply))
    row = primitives.Row(tuple(labels), size, nets, gates="up")
    return primitives.Primitive(kind, place.Pattern((tuple(labels),)), [row], (), supply, pins)


def mirror(kind, diode, outputs, grid):
    """A mirror primitive from the table: the diode's group as its input, each output group on
    its own drain net."""
    _, size, inputs, drain, _, _ = listed(diode)
    counts = {listed(name)[3]: listed(name)[2] for name in outputs}
    rows, columns = grid
    primitive = primitives.mirror_rows(size, kind=kind, outputs=counts, inputs=inputs, rows=rows,
                                       columns=columns)
    return primitive.renamed({"IN": drain})


def ordered(primitive, order):
    """The same rows with the tracks of their source and drain sides in the given order of
    nets; gate sides keep the order in which their nets are met."""
    rows = []
    for row in primitive.rows:
        side = "down" if row.gates == "up" else "up"
        nets = primitives.channel_nets(row, side, set(primitive.local))
        unknown = [net for net in nets if net not in order]
        if unknown:
            raise ParameterError(f"nets {', '.join(unknown)} have no place in the track order")
        tracks = tuple(sorted(nets, key=order.index))
        rows.append(dataclasses.replace(row, tracks={side: tracks}))
    return dataclasses.replace(primitive, rows=rows)


def group_rows():
    """Every group of the buffer as a primitive's rows, on the schematic's nets."""
    pair = primitives.pair_rows(listed("MP1")[1], listed("MP1")[2], "pmos")
    load = primitives.cascoded_mirror_rows(listed("ML1")[1], listed("MC1")[1], 1, "pmos")
    return {
        "bias": mirror("pmos", "MPB", ("MPT", "MPN"), BIAS_GRID),
        "pair": pair.renamed({"S": "TAIL", "GA": "INN", "GB": "INP", "DA": "FL", "DB": "FR"}),
        "load": load.renamed({"IN": "AL", "OUT": "O1", "VBC": "VCP", "XA": "PL", "XB1": "PR"}),
        "output": single_row("pmos", ("MO",)),
        "vcp": single_row("pmos", ("MPC",)),
        "sinks": ordered(mirror("nmos", "MNB", ("MN1", "MN2", "MNP", "MS"), SINK_GRID),
                         SINK_TRACKS),
        "cascodes": single_row("nmos", ("MN3", "MN4")),
        "vcn": single_row("nmos", ("MNC",)),
    }


def drawn_units(groups):
    """(size, drain, gate, source) of every site that is not a dummy, with its count."""
    units = {}
    for primitive in groups.values():
        for row in primitive.rows:
            for label in row.labels:
                nets = row.nets[label]
                if set(nets.values()) == {primitive.supply}:
                    continue
                key = (row.size, nets["D"], nets["G"], nets["S"])
                units[key] = units.get(key, 0) + 1
    return units


def check_units(groups):
    """The groups hold the table's units, no more and no fewer."""
    wanted = {}
    for device in devices():
        key = (device.size, device.drain, device.gate, device.source)
        wanted[key] = wanted.get(key, 0) + 1
    drawn = drawn_units(groups)
    if drawn != wanted:
        missing = {key: count for key, count in wanted.items() if drawn.get(key) != count}
        raise ParameterError(f"the layout's groups do not hold the schematic's units: {missing}")


@dataclass
class Placed:
    """A group's plan and where its core lies in the buffer, nm."""
    primitive: object
    plan: object
    outline: object
    x: int = 0
    y: int = 0
    routed: dict = None

    @property
    def core(self):
        core = self.outline.core
        return core.moved(self.x - core.left, self.y - core.bottom)

    @property
    def offset(self):
        core = self.outline.core
        return self.x - core.left, self.y - core.bottom


def plan_groups(drawer, groups):
    placed = {}
    for key, primitive in groups.items():
        plan = primitives.plan_rows(drawer, primitive.rows, primitive.local)
        outline = primitives.outline(plan, primitive.rows, primitive.supply, primitive.local)
        placed[key] = Placed(primitive, plan, outline)
    return placed


def place_groups(kit, placed):
    """Cores side by side in the PMOS row from x = 0, the load mirror over the output device;
    the NMOS row under the well, the cascodes over the VCN diode."""
    gap = to_dbu(GAP)

    def size(key):
        core = placed[key].outline.core
        return core.width, core.height

    def strap_span(key, nets=None):
        """Left edge of a group's first strap and right edge of its last, from its core's left;
        only the straps of the nets given, if any."""
        outline = placed[key].outline
        straps = [strap for strap in outline.straps if nets is None or strap.net in nets]
        return (min(strap.left for strap in straps) - outline.core.left,
                max(strap.right for strap in straps) - outline.core.left)

    space = route.rules(kit).space("Metal3")

    height = max(size("bias")[1], size("pair")[1], size("load")[1] + size("output")[1],
                 size("vcp")[1])
    x = 0
    for key in ("bias", "pair", "load", "vcp"):
        if key == "pair":
            # the pair reaches at least to the cascodes' left edge, so that the VCN line at
            # its right and the load mirror beyond stand over the cascodes whatever its width,
            # and its straps, whose FL and FR lines run down past the sink mirror, stand clear
            # of the sink mirror's straps
            x = max(x, size("sinks")[0] + gap - size("pair")[0])
            first, last = strap_span("pair", ("FL", "FR"))
            low, high = strap_span("sinks")
            if x + first < high + space and low < x + last + space:
                x = high + space - first
        placed[key].x, placed[key].y = x, height - size(key)[1]
        width = size(key)[0]
        if key == "load":
            placed["output"].x, placed["output"].y = x, 0
            width = max(width, size("output")[0])
        x += width + gap
    pmos = union(placed[key].core for key in ("bias", "pair", "load", "output", "vcp"))
    ntap = rings.plan_ring(kit, "ntap", pmos)

    top = ntap.well.bottom
    placed["sinks"].x, placed["sinks"].y = 0, top - size("sinks")[1]
    x = placed["sinks"].core.right + gap
    placed["cascodes"].x, placed["cascodes"].y = x, top - size("cascodes")[1]
    placed["vcn"].x, placed["vcn"].y = x, placed["cascodes"].core.bottom - size("vcn")[1]
    return ntap


def union(boxes):
    boxes = list(boxes)
    result = boxes[0]
    for box in boxes[1:]:
        result = result.union(box)
    return result


# WIRING
class Wiring:
    """The groups' tracks and straps in the buffer's coordinates, and the lines that join them."""

    def __init__(self, drawer, cell, rules, placed):
        self.drawer, self.cell, self.rules, self.placed = drawer, cell, rules, placed

    def tracks(self, key, net):
        """Metal2 boxes of a net's tracks in a group, top first."""
        group = self.placed[key]
        dx, dy = group.offset
        routed = group.routed
        boxes = []
        for track in routed["used"].get(net, ()):
            if net == group.primitive.supply:
                x0, x1 = routed["left"], group.outline.right
            else:
                x0, x1 = routed["spans"][track]
            boxes.append(Box(x0 + dx, track.bottom + dy, x1 + dx, track.top + dy))
        if not boxes:
            raise ParameterError(f"group {key} has no track of {net}")
        return sorted(boxes, key=lambda box: -box.top)

    def track(self, key, net, index=0):
        return self.tracks(key, net)[index]

    def strap(self, key, net):
        group = self.placed[key]
        dx, dy = group.offset
        boxes = self.tracks(key, net)
        for strap in group.routed["straps"]:
            if strap.net == net:
                return Box(strap.left + dx, boxes[-1].bottom, strap.right + dx, boxes[0].top)
        raise ParameterError(f"group {key} has no strap of {net}")

    def column(self, x, y0, y1):
        """A Metal3 line centred on x from y0 to y1 (nm), a half line beyond each end so that
        a via there is covered."""
        half = self.rules.line // 2
        low, high = min(y0, y1) - half, max(y0, y1) + half
        box = Box(x - half, low, x - half + self.rules.line, high)
        self.drawer.rect(self.cell, "Metal3", box)
        return box

    def via(self, lower, x, y):
        route.via(self.drawer, self.cell, lower, x, y, self.rules)

    def land(self, x, box):
        """A Metal2 to Metal3 via at x on the middle of a track."""
        half = self.rules.line // 2
        if not (box.left <= x - half and x + half <= box.right):
            raise ParameterError(f"x = {x} nm lies off the track {route.describe(box)}")
        self.via("Metal2", x, middle(box))

    def line(self, layer, box):
        self.drawer.rect(self.cell, layer, box)

    def run(self, layer, y, x0, x1):
        """A horizontal line of the routing width centred on y."""
        route.horizontal(self.drawer, self.cell, layer, y, x0, x1, self.rules)

    def stack(self, lower, upper, x, y):
        """Vias from lower up to upper at one point, each metal between them padded to its
        minimum area."""
        route.via_stack(self.drawer, self.cell, lower, upper, x, y, self.rules)
        metals = route.METALS
        side = self.pad_side()
        half = side // 2
        for metal in metals[metals.index(lower) + 1:metals.index(upper)]:
            self.line(metal, Box(x - half, y - half, x - half + side, y - half + side))

    def pad_side(self):
        """Side of a square pad that holds the Metal2 to Metal5 minimum area."""
        area = self.drawer.kit.rule("Mn_d") / geometry.DBU_UM ** 2
        return max(self.rules.line,
                   geometry.snap_up(math.ceil(math.sqrt(area)), 2 * self.drawer.grid))


def middle(box):
    return (box.bottom + box.top) // 2


def centre_x(box):
    return (box.left + box.right) // 2


# CELL
def buffer_cell(drawer, name="r2r6_buffer"):
    """The buffer in one ptap ring, its PMOS in one NWell with an ntap ring. VDD is pinned on
    the ntap ring's top bar, VSS on the ptap ring's bottom bar; IREF, INP and INN on Metal3 at
    the top edge, OUT on Metal3 at the bottom edge."""
    import santile.layout.draw as draw

    pya = draw.pya
    kit = drawer.kit
    rules = route.rules(kit)
    groups = group_rows()
    check_units(groups)
    placed = plan_groups(drawer, groups)
    ntap = place_groups(kit, placed)
    cell = drawer.layout.create_cell(name)
    for key, group in placed.items():
        sub = drawer.layout.create_cell(f"{name}_{key}")
        group.routed = primitives.draw_rows(drawer, sub, group.primitive.rows,
                                            group.primitive.supply, group.primitive.local,
                                            group.plan)
        drawer.insert(cell, sub, pya.Trans(*group.offset))
    implants(drawer, cell, placed)
    wiring = Wiring(drawer, cell, rules, placed)
    resistor, capacitor = passives(drawer, cell, wiring, placed)

    # RINGS
    rings.draw_ring(drawer, cell, ntap)
    inside = union([ntap.well, resistor["extent"], capacitor["extent"],
                    *(placed[key].core for key in ("sinks", "cascodes", "vcn"))])
    ptap = rings.plan_ring(kit, "ptap", inside)
    rings.draw_ring(drawer, cell, ptap)

    supplies(wiring, ntap, ptap)
    lines = signals(wiring, resistor, capacitor)
    drawer.pin(cell, "VDD", ntap.bars[1])
    drawer.pin(cell, "VSS", ptap.bars[0])
    for net in ("IREF", "INP", "INN"):
        edge_pin(drawer, cell, net, lines[net], ptap.outer.top)
    edge_pin(drawer, cell, "OUT", lines["OUT"], ptap.outer.bottom)
    return cell, {"placed": placed, "ntap": ntap, "ptap": ptap, "resistor": resistor,
                  "capacitor": capacitor}


def edge_pin(drawer, cell, net, line, edge):
    """A Metal3 line carried on to the cell's top or bottom edge, its pin at the edge."""
    length = to_dbu(PIN_LENGTH)
    if edge > line.top:
        drawer.rect(cell, "Metal3", Box(line.left, line.bottom, line.right, edge))
        drawer.pin(cell, net, Box(line.left, edge - length, line.right, edge), "Metal3")
    else:
        drawer.rect(cell, "Metal3", Box(line.left, edge, line.right, line.top))
        drawer.pin(cell, net, Box(line.left, edge, line.right, edge + length), "Metal3")


def implants(drawer, cell, placed):
    """One pSD box over each PMOS row: units set further apart than the diffusion space, as
    under a load mirror source of another width, leave slits in the PCells' own pSD."""
    for group in placed.values():
        if group.primitive.kind != "pmos":
            continue
        dx, dy = group.offset
        for row, units in zip(group.primitive.rows, group.routed["units"]):
            pcell = drawer.pcell(row.size.kind, w=f"{row.size.w:g}u", l=f"{row.size.l:g}u", ng=1)
            activ, implant = drawer.extent(pcell, "Activ"), drawer.extent(pcell, "pSD")
            grown = union([Box(unit.activ.left - (activ.left - implant.left),
                               unit.activ.bottom - (activ.bottom - implant.bottom),
                               unit.activ.right + (implant.right - activ.right),
                               unit.activ.top + (implant.top - activ.top)) for unit in units])
            drawer.rect(cell, "pSD", grown.moved(dx, dy))


# PASSIVES
def passives(drawer, cell, wiring, placed):
    """The Miller capacitor right of the cascodes, its top plate reached through a TopMetal1 tab
    on its left; the nulling resistor along x under the NMOS row, its right end (CZ) under the
    capacitor's bottom plate and joined to it by a via stack."""
    import santile.layout.draw as draw

    pya = draw.pya
    kit = drawer.kit
    rules = wiring.rules
    gap = to_dbu(GAP)

    # CAPACITOR
    side = f"{MILLER_SIDE:g}u"
    mim = drawer.pcell("cmim", w=side, l=side)
    plate = drawer.extent(mim, "Metal5")
    left = max(placed["cascodes"].core.right, placed["vcn"].core.right) + gap
    top = placed["sinks"].core.top - gap // 2
    shift = pya.Trans(left - plate.left, top - plate.top)
    drawer.insert(cell, mim, shift)
    plate = drawer.extent(mim, "Metal5", shift)
    upper = drawer.extent(mim, "TopMetal1", shift)

    # the top plate's tab ends over a Metal5 island, a wide-metal space left of the plate
    cut = to_dbu(kit.rule("TV1_a"))
    island_side = cut + 2 * to_dbu(kit.rule("TV1_c"))
    tab = to_dbu(kit.rule("TM1_a"))
    y = upper.top - tab // 2
    x = plate.left - to_dbu(kit.rule("Mn_f")) - island_side // 2
    island = Box(x - island_side // 2, y - island_side // 2, x + island_side // 2,
                 y + island_side // 2)
    via = Box(x - cut // 2, y - cut // 2, x + cut // 2, y + cut // 2)
    drawer.rect(cell, "Metal5", island)
    drawer.rect(cell, "TopVia1", via)
    enclosure = to_dbu(kit.rule("TV1_d"))
    drawer.rect(cell, "TopMetal1", Box(via.left - enclosure, y - tab // 2, upper.left + tab,
                                       y + tab // 2))
    route.via(drawer, cell, "Metal4", x, y, rules)

    # RESISTOR
    size = NULLING
    pcell = drawer.pcell(size.kind, w=f"{size.w:g}u", l=f"{size.l:g}u", b=size.b,
                         ps=f"{kit.rule(f'{size.kind}_minPS'):g}u")
    turn = pya.Trans(pya.Trans.R270, 0, 0)
    outline = pcell.bbox().transformed(turn)
    bottom = min(placed[key].core.bottom for key in ("sinks", "vcn"))
    shift = pya.Trans(plate.right - gap - outline.right, bottom - gap // 2 - outline.top) * turn
    drawer.insert(cell, pcell, shift)
    extent = pcell.bbox().transformed(shift)
    pads = sorted(drawer.shapes(pcell, "Metal1", shift), key=lambda box: box.left)
    if len(pads) != 2:
        raise RuntimeError(f"the {size.kind} PCell drew {len(pads)} Metal1 pads, not two")
    near, far = pads

    # CZ: the bottom plate reaches down to a via stack on the resistor's right pad
    x, y = far.center
    wiring.stack("Metal1", "Metal5", x, y)
    half = wiring.pad_side() // 2
    drawer.rect(cell, "Metal5", Box(x - half, y - half, x + half, plate.bottom + half))

    resistor = {"extent": Box(extent.left, extent.bottom, extent.right, extent.top),
                "out": near, "cz": far}
    capacitor = {"extent": union([plate, island]), "plate": plate, "top": island.center}
    return resistor, capacitor


# SUPPLIES
def supplies(wiring, ntap, ptap):
    """Every group's supply tracks drawn and tied: the outer groups' tracks run out to the side
    bars of their ring, the inner ones reach the ntap ring's top or bottom bar by Metal3."""
    rules = wiring.rules
    half = rules.line // 2
    pitch = rules.pitch("Metal3")

    def to_bar(key, net, bar, side):
        x = centre_x(bar)
        for box in wiring.tracks(key, net):
            if side == "left":
                wiring.line("Metal2", Box(x - half, box.bottom, box.right, box.top))
            else:
                wiring.line("Metal2", Box(box.left, box.bottom, x + half, box.top))
            wiring.via("Metal1", x, middle(box))

    def up_or_down(key, net, x, bar):
        boxes = wiring.tracks(key, net)
        for box in boxes:
            wiring.line("Metal2", box)
            wiring.land(x, box)
        ends = [middle(box) for box in boxes] + [middle(bar)]
        wiring.column(x, min(ends), max(ends))
        wiring.stack("Metal1", "Metal3", x, middle(bar))

    to_bar("bias", "VDD", ntap.bars[2], "left")
    to_bar("vcp", "VDD", ntap.bars[3], "right")
    to_bar("sinks", "VSS", ptap.bars[2], "left")
    pair = wiring.placed["pair"].core
    up_or_down("pair", "VDD", pair.left + half, ntap.bars[1])
    load = wiring.placed["load"].core
    up_or_down("load", "VDD", load.left + half + 2 * pitch, ntap.bars[1])
    output = wiring.placed["output"].core
    up_or_down("output", "VDD", output.left + half + 3 * pitch, ntap.bars[0])


# SIGNALS
def signals(wiring, resistor, capacitor):
    """Lines between the groups, the capacitor and the resistor; returns the Metal3 lines that
    carry the signal pins."""
    w = wiring
    rules = w.rules
    half = rules.line // 2
    pitch = rules.pitch("Metal3")
    space = rules.metal_space
    placed = w.placed

    # TAIL: the pair's upper TAIL track runs left onto the bias mirror's TAIL strap, which is
    # carried on to the track's height where the pair's rows put it beyond the strap's end
    strap, track = w.strap("bias", "TAIL"), w.track("pair", "TAIL", 0)
    w.line("Metal2", Box(strap.left, track.bottom, track.left, track.top))
    w.via("Metal2", centre_x(strap), middle(track))
    if not strap.bottom + half <= middle(track) <= strap.top - half:
        end = strap.top - half if middle(track) > strap.top - half else strap.bottom + half
        w.column(centre_x(strap), middle(track), end)

    # FL and FR: the pair's straps run down to the cascodes' sources; the sink mirror's tracks
    # run right onto them
    for net in ("FL", "FR"):
        strap, low = w.strap("pair", net), w.track("cascodes", net)
        x = centre_x(strap)
        w.column(x, middle(low), strap.top - half)
        w.line("Metal2", Box(min(x - half, low.left), low.bottom, max(x + half, low.left),
                             low.top))
        w.via("Metal2", x, middle(low))
        sink = w.strap("sinks", net)
        top = w.track("sinks", net, 0)
        w.line("Metal2", Box(min(sink.left, x - half), top.bottom, max(sink.right, x + half),
                             top.top))
        w.via("Metal2", centre_x(sink), middle(top))
        w.via("Metal2", x, middle(top))

    # AL and O1: from the load mirror down through the output device to the cascodes' drains
    load = placed["load"].core
    x_al = load.left + half
    x_o1 = x_al + pitch
    al = [w.track("load", "AL", 1), w.track("cascodes", "AL")]
    w.column(x_al, middle(al[0]), middle(al[1]))
    for box in al:
        w.land(x_al, box)
    o1 = [w.track("load", "O1"), w.track("output", "O1"), w.track("cascodes", "O1")]
    w.column(x_o1, middle(o1[0]), middle(o1[-1]))
    for box in o1:
        w.land(x_o1, box)
    x, y = capacitor["top"]
    w.run("Metal4", y, x_o1, x)
    w.via("Metal3", x_o1, y)

    # OUT: the output device's drain, the output sink's drain and the resistor's left pad
    x_out = x_o1 + pitch
    drain = w.track("output", "OUT")
    y_run = placed["output"].core.bottom - 2 * pitch
    w.column(x_out, middle(drain), y_run)
    w.land(x_out, drain)
    w.via("Metal3", x_out, y_run)
    pad = resistor["out"]
    x_pad, y_pad = pad.center
    w.run("Metal4", y_run, x_pad, x_out)
    w.via("Metal3", x_pad, y_run)
    out = w.column(x_pad, y_run, y_pad)
    w.land(x_pad, w.track("sinks", "OUT"))
    w.stack("Metal1", "Metal3", x_pad, y_pad)

    # VCN: the bias mirror's VCN track to the cascodes' gates and the VCN diode
    x_vcn = placed["pair"].core.right + half
    source = w.track("bias", "VCN")
    x = w.strap("bias", "IREF").left - space - w.pad_side() // 2
    w.stack("Metal2", "Metal4", x, middle(source))
    w.run("Metal4", middle(source), x, x_vcn)
    gates = [w.track("cascodes", "VCN"), w.track("vcn", "VCN", 0)]
    w.column(x_vcn, middle(source), middle(gates[-1]))
    w.via("Metal3", x_vcn, middle(source))
    for box in gates:
        w.land(x_vcn, box)

    # VBN: the sink mirror's lowest gate track runs right under the VCN diode's source
    x_vbn = x_vcn + pitch
    gate = w.track("sinks", "VBN", -1)
    w.line("Metal2", Box(gate.right - half, gate.bottom, x_vbn + half, gate.top))
    diode = w.track("vcn", "VBN")
    w.column(x_vbn, middle(gate), middle(diode))
    w.via("Metal2", x_vbn, middle(gate))
    w.land(x_vbn, diode)

    # VCP: the sink's drain up to the VCP diode's strap and the load mirror's cascode gates
    sink = w.track("sinks", "VCP")
    x_sink = sink.right - half
    strap = w.strap("vcp", "VCP")
    y_run = middle(strap)
    w.column(x_sink, middle(sink), y_run)
    w.land(x_sink, sink)
    w.via("Metal3", x_sink, y_run)
    w.run("Metal4", y_run, x_sink, centre_x(strap))
    w.via("Metal3", centre_x(strap), y_run)
    gates = w.track("load", "VCP")
    x_gates = w.strap("load", "AL").left - space - half
    w.column(x_gates, y_run, middle(gates))
    w.via("Metal3", x_gates, y_run)
    w.land(x_gates, gates)

    return {"IREF": w.strap("bias", "IREF"), "INP": w.strap("pair", "INP"),
            "INN": w.strap("pair", "INN"), "OUT": out}
