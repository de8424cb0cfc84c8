"""The IDAC6 macro: the array over its switch pairs and drivers, the bias beside them."""

from dataclasses import dataclass

from santile.errors import ParameterError
from santile.geometry import Box, snap_down, snap_up, to_dbu
from santile.layout import route

BITS = 6
GAP = 1.0               # between the ptap rings of neighbouring cells, um
PIN_LENGTH = 0.5        # of a pin shape along its wire, um
BRIDGE = 2.0            # width of a Metal1 bridge between two ptap rings, um
BRIDGE_PITCH = 20.0     # of the ring bridges, um


def pins(bits=BITS):
    """Port order of the schematic and the symbol."""
    return ("VDD", "VSS", "IREF", *(f"D{bit}" for bit in range(bits)), "OUTP", "OUTN")


@dataclass(frozen=True)
class Vertical:
    """A Metal3 line at x, fixed or free to move within [low, high]."""
    net: str
    x: int
    low: int
    high: int


def spread(fixed, free, pitch, grid):
    """x for every free line, nearest its wish and within its range, at least a pitch from
    every other line; a line may sit exactly on a line of its own net. Returns {key: x}."""
    taken = [(line.net, line.x) for line in fixed]
    placed = {}
    for key, line in free:
        wish = snap_down(line.x, grid)
        chosen = None
        for step in range(0, line.high - line.low + 2 * grid, grid):
            for x in (wish - step, wish + step):
                if line.low <= x <= line.high and all(
                        (net == line.net and other == x) or abs(other - x) >= pitch
                        for net, other in taken):
                    chosen = x
                    break
            if chosen is not None:
                break
        if chosen is None:
            raise ParameterError(f"no room for the Metal3 line of {line.net} between x = "
                                 f"{line.low} and {line.high} nm")
        placed[key] = chosen
        taken.append((line.net, chosen))
    return placed


def plan_lines(jobs, pitch, grid, fixed=(), others=()):
    """Metal3 lines from a source to a piece of lane. jobs: (net, sources, low, high), each a
    line from the nearest of its source x's down or up to a point of [low, high]; fixed: more
    Verticals that stay where they are; others: more free Verticals. Returns the source and
    target x of every job, the x of every other line, and the summed jog length (nm)."""
    sources = {net: min(xs, key=lambda x: (gap_to(x, low, high), x))
               for net, xs, low, high in jobs}
    standing = [*fixed, *(Vertical(net, x, x, x) for net, x in sources.items())]
    free = [(net, Vertical(net, nearest(sources[net], low, high), low, high))
            for net, _, low, high in jobs]
    free += [(line.net, line) for line in others]
    placed = spread(standing, free, pitch, grid)
    routes = {net: (sources[net], placed[net]) for net, _, _, _ in jobs}
    jog = sum(abs(target - source) for source, target in routes.values())
    return routes, {line.net: placed[line.net] for line in others}, jog


def best_offset(steps, plan):
    """The offset of steps whose plan(offset) has the least jog, the first of equals; offsets
    whose plan finds no room are skipped."""
    best = None
    for offset in steps:
        try:
            result = plan(offset)
        except ParameterError:
            continue
        if best is None or result[-1] < best[1][-1]:
            best = (offset, result)
    if best is None:
        raise ParameterError("no offset leaves room for every Metal3 line")
    return best


def landing(drawer, cell, x, y, rules):
    """A Metal1 pad up to Metal3, its Metal2 grown along y to the Metal2 minimum area."""
    route.via_stack(drawer, cell, "Metal1", "Metal3", x, y, rules)
    area = round(drawer.kit.rule("Mn_d") * 1e6)     # nm2
    least = snap_up(-(-area // rules.line), rules.grid)
    half = rules.line // 2
    drawer.rect(cell, "Metal2", Box(x - half, y - least // 2, x - half + rules.line,
                                    y - least // 2 + least))


def nearest(x, low, high):
    return min(max(x, low), high)


def gap_to(x, low, high):
    return max(low - x, 0, x - high)


class Frame:
    """A sub-cell's transformation into the macro, applied to boxes in nm."""

    def __init__(self, pya, cell, trans):
        self.pya = pya
        self.cell = cell
        self.trans = trans

    def box(self, box):
        moved = self.trans * self.pya.Box(box.left, box.bottom, box.right, box.top)
        return Box(moved.left, moved.bottom, moved.right, moved.top)

    @property
    def bbox(self):
        b = self.trans * self.cell.bbox()
        return Box(b.left, b.bottom, b.right, b.top)


def middle(box):
    return ((box.left + box.right) // 2, (box.bottom + box.top) // 2)


def span_box(track, span):
    """A Metal2 track drawn along x from span[0] to span[1]."""
    return Box(span[0], track.bottom, span[1], track.top)


def macro_cell(drawer, sources, steering, gates, resistor, name="idac6", bits=BITS,
               switch_turn="R180", driver_turn="M90"):
    """sources, steering, gates and resistor are (cell, info) of the built array, switches,
    drivers and bias. The array lies on its long side with its bit lanes ending at its lower
    edge. The switch pairs sit under it turned half round, so their X lanes face up and bit 0
    comes nearest the array's centre, where its unit lies; the drivers sit under them, mirrored
    to keep their bits under the same bits. The bias sits right of the switch pairs with its
    pads up, VBP under the array's last VBP lane."""
    import santile.layout.draw as draw

    pya = draw.pya
    kit = drawer.kit
    rules = route.rules(kit)
    grid = rules.grid
    gap = to_dbu(GAP)
    half = rules.line // 2
    pitch = rules.pitch("Metal3")

    array, array_info = sources
    switches, switch_info = steering
    drivers, driver_info = gates
    bias, bias_info = resistor

    # PLACEMENT
    def frame(cell, kind, dx, dy):
        base = {"M45": pya.Trans.M45, "M0": pya.Trans.M0, "R0": pya.Trans.R0,
                "R180": pya.Trans.R180, "M90": pya.Trans.M90}[kind]
        return Frame(pya, cell, pya.Trans(base, pya.Vector(dx, dy)))

    a = frame(array, "M45", 0, 0)
    probe = frame(switches, switch_turn, 0, 0).bbox
    switch_dy = a.bbox.bottom - gap - probe.top
    probe = frame(bias, "R180", 0, 0).bbox
    bias_dy = a.bbox.bottom - gap - probe.top

    # the bias's VBP pad under the array's last VBP lane
    routed = array_info["routed"]
    lanes = {}
    for track, span in routed["spans"].items():
        lanes.setdefault(track.net, []).append(a.box(span_box(track, span)))
    for net in lanes:
        lanes[net].sort(key=lambda box: box.left)
    vbp_pad, vbc_pad = (frame(bias, "R180", 0, 0).box(pad) for pad in bias_info["pads"])
    vbp_lane = lanes["VBP"][-1]
    bias_dx = middle(vbp_lane)[0] - middle(vbp_pad)[0]
    b = frame(bias, "R180", bias_dx, bias_dy)
    probe = frame(switches, switch_turn, 0, 0).bbox
    switch_range = (a.bbox.left - probe.left, b.bbox.left - gap - probe.right)

    # the switch pairs where the bit lanes of the array need the least jogs
    switch_routed = switch_info["routed"]
    pieces = {}
    for track, span in switch_routed["spans"].items():
        pieces[track.net] = frame(switches, switch_turn, 0, switch_dy).box(span_box(track, span))
    outputs = ("OUTP", "OUTN")

    def x_plan(dx):
        jobs = [(f"X{bit}", [middle(lane)[0] for lane in lanes[f"B{bit}"]],
                 pieces[f"X{bit}"].left + dx + half, pieces[f"X{bit}"].right + dx - half)
                for bit in range(bits)]
        stubs = [Vertical(net, pieces[net].right + dx - half - (2 * index + 1) * pitch,
                          pieces[net].left + dx + half, pieces[net].right + dx - half)
                 for index, net in enumerate(outputs)]
        return plan_lines(jobs, pitch, grid, [Vertical("VBP", middle(vbp_lane)[0], 0, 0)],
                          stubs)

    if switch_range[1] < switch_range[0]:
        raise ParameterError("the switch pairs and the bias do not fit under the array")
    switch_dx, (x_routes, stub_x, _) = best_offset(
        range(switch_range[0], switch_range[1] + 1, 50 * grid), x_plan)
    s = frame(switches, switch_turn, switch_dx, switch_dy)
    pieces = {net: piece.moved(switch_dx, 0) for net, piece in pieces.items()}

    probe = frame(drivers, driver_turn, 0, 0).bbox
    driver_dy = s.bbox.bottom - gap - probe.top
    lines = {net: frame(drivers, driver_turn, 0, driver_dy).box(box)
             for net, box in driver_info["lines"].items()}
    overlap = frame(drivers, driver_turn, 0, driver_dy).bbox.top > b.bbox.bottom
    right_limit = (b.bbox.left - gap) if overlap else a.bbox.right
    gate_nets = [f"{side}{bit}" for bit in range(bits) for side in ("GP", "GN")]

    def gate_plan(dx):
        jobs = [(net, [middle(lines[net])[0] + dx], pieces[net].left + half,
                 pieces[net].right - half) for net in gate_nets]
        return plan_lines(jobs, pitch, grid)

    driver_range = (a.bbox.left - probe.left, right_limit - probe.right)
    if driver_range[1] < driver_range[0]:
        raise ParameterError("the drivers do not fit under the switch pairs")
    driver_dx, (gate_routes, _, _) = best_offset(
        range(driver_range[0], driver_range[1] + 1, 50 * grid), gate_plan)
    d = frame(drivers, driver_turn, driver_dx, driver_dy)
    lines = {net: box.moved(driver_dx, 0) for net, box in lines.items()}

    outline = a.bbox.union(s.bbox).union(d.bbox).union(b.bbox)
    if outline != a.bbox.union(d.bbox):
        raise ParameterError("the macro outline is not the array's width by the stack's height")
    shift = (-outline.left, -outline.bottom)
    cell = drawer.layout.create_cell(name)
    for part in (a, s, d, b):
        part.trans = pya.Trans(pya.Vector(*shift)) * part.trans
        drawer.insert(cell, part.cell, part.trans)

    def moved(box):
        return box.moved(*shift)

    outline = moved(outline)
    lanes = {net: [moved(box) for box in boxes] for net, boxes in lanes.items()}
    pieces = {net: moved(box) for net, box in pieces.items()}
    lines = {net: moved(box) for net, box in lines.items()}
    vbp_lane = moved(vbp_lane)
    dx, dy = shift
    x_routes = {net: (source + dx, target + dx) for net, (source, target) in x_routes.items()}
    stub_x = {net: x + dx for net, x in stub_x.items()}
    gate_routes = {net: (source + dx, target + dx)
                   for net, (source, target) in gate_routes.items()}

    # RINGS IN THE MACRO FRAME
    a_ntap, a_ptap = array_info["ntap"], array_info["ptap"]
    a_ntap_bar, a_ptap_bar = a.box(a_ntap.bars[2]), a.box(a_ptap.bars[2])
    s_ntap, s_ptap = switch_info["ntap"], switch_info["ptap"]
    d_ntap, d_ptap = driver_info["ntap"], driver_info["ptap"]
    b_ring = bias_info["ring"]

    # METAL4 TRACKS BETWEEN THE SWITCH LANES AND THE ARRAY
    # IREF takes the lowest track above the bias's VBC pad; the bit jogs and the outputs share
    # the others, top down
    vbp_pad, vbc_pad = (b.box(pad) for pad in bias_info["pads"])
    out_top = max(pieces["OUTP"].top, pieces["OUTN"].top)
    x_slots = []
    y = snap_down(middle(a_ntap_bar)[1] - pitch, grid)
    while y - half > out_top + rules.space("Metal4"):
        x_slots.append(y)
        y -= pitch
    above_pad = [y for y in x_slots if y - half > vbc_pad.top + rules.space("Metal3")]
    if not above_pad:
        raise ParameterError("no Metal4 track above the bias's VBC pad")
    y_iref = above_pad[-1]
    x_slots.remove(y_iref)

    # BIT LANES TO THE SWITCH PAIRS
    slots = iter(x_slots)
    x_wires = {}
    for bit in range(bits):
        net = f"X{bit}"
        x_lane, x_pair = x_routes[net]
        lane = next(box for box in lanes[f"B{bit}"] if middle(box)[0] == x_lane)
        y_lane, y_pair = lane.bottom + half, middle(pieces[net])[1]
        x_wires[net] = (abs(x_pair - x_lane) + y_lane - y_pair) / 1000
        route.via(drawer, cell, "Metal2", x_lane, y_lane, rules)
        route.via(drawer, cell, "Metal2", x_pair, y_pair, rules)
        if x_lane == x_pair:
            route.vertical(drawer, cell, "Metal3", x_lane, y_pair, y_lane, rules)
            continue
        try:
            y_track = next(slots)
        except StopIteration:
            raise ParameterError("too few Metal4 tracks between the array and the switch pairs")
        route.vertical(drawer, cell, "Metal3", x_lane, y_track, y_lane, rules)
        route.vertical(drawer, cell, "Metal3", x_pair, y_pair, y_track, rules)
        route.via(drawer, cell, "Metal3", x_lane, y_track, rules)
        route.via(drawer, cell, "Metal3", x_pair, y_track, rules)
        route.horizontal(drawer, cell, "Metal4", y_track, x_lane, x_pair, rules)

    # OUTPUTS TO THE RIGHT EDGE
    out_pins = {}
    for net in outputs:
        x = stub_x[net]
        y_lane = middle(pieces[net])[1]
        try:
            y_track = next(slots)
        except StopIteration:
            raise ParameterError("too few Metal4 tracks for the outputs")
        route.via(drawer, cell, "Metal2", x, y_lane, rules)
        route.via(drawer, cell, "Metal3", x, y_track, rules)
        route.vertical(drawer, cell, "Metal3", x, y_lane, y_track, rules)
        route.horizontal(drawer, cell, "Metal4", y_track, x - half, outline.right, rules)
        out_pins[net] = Box(outline.right - to_dbu(PIN_LENGTH), y_track - half,
                            outline.right, y_track - half + rules.line)

    # BIAS: VBP STRAIGHT UP, VBC THROUGH THE IREF TRACK
    x_vbp, y_vbp = middle(vbp_pad)
    if x_vbp != middle(vbp_lane)[0]:
        raise ParameterError("the bias's VBP pad is not under the array's VBP lane")
    landing(drawer, cell, x_vbp, y_vbp, rules)
    route.via(drawer, cell, "Metal2", x_vbp, vbp_lane.bottom + half, rules)
    route.vertical(drawer, cell, "Metal3", x_vbp, y_vbp, vbp_lane.bottom + half, rules)

    x_vbc, y_vbc = middle(vbc_pad)
    vbc_lane = min(lanes["VBC"], key=lambda box: abs(middle(box)[0] - x_vbc))
    x_lane = middle(vbc_lane)[0]
    if abs(x_lane - x_vbc) < pitch or abs(x_lane - x_vbp) < pitch:
        raise ParameterError("the VBC lane nearest the bias's VBC pad is too close to a pad line")
    landing(drawer, cell, x_vbc, y_vbc, rules)
    route.vertical(drawer, cell, "Metal3", x_vbc, y_vbc, y_iref, rules)
    route.via(drawer, cell, "Metal3", x_vbc, y_iref, rules)
    route.via(drawer, cell, "Metal3", x_lane, y_iref, rules)
    route.vertical(drawer, cell, "Metal3", x_lane, y_iref, vbc_lane.bottom + half, rules)
    route.via(drawer, cell, "Metal2", x_lane, vbc_lane.bottom + half, rules)
    route.horizontal(drawer, cell, "Metal4", y_iref, x_vbc - half, outline.right, rules)
    out_pins["IREF"] = Box(outline.right - to_dbu(PIN_LENGTH), y_iref - half,
                           outline.right, y_iref - half + rules.line)

    # REFERENCE UNIT: ITS LANE RUNS ON UNDER THE VBP STRAP
    ref = lanes["REF"][0]
    strap = next(strap for strap in routed["straps"] if strap.net == "VBP")
    strap_y = middle(a.box(Box(strap.left, 0, strap.right, 1)))[1]
    if not ref.top < strap_y:
        raise ParameterError("the reference lane does not end short of the VBP strap")
    drawer.rect(cell, "Metal2", Box(ref.left, ref.top - rules.line, ref.right, strap_y + half))
    route.via(drawer, cell, "Metal2", middle(ref)[0], strap_y, rules)

    # GATES: DRIVER LINES UP TO THE SWITCH GATE LANES
    metal3_top = max(box.top for box in lines.values())
    gate_lane_bottom = min(pieces[net].bottom for net in gate_nets)
    y = snap_up(metal3_top + rules.space("Metal3") + half, grid)
    gate_slots = []
    while y + half + rules.space("Metal4") < gate_lane_bottom:
        gate_slots.append(y)
        y += pitch
    slots = iter(gate_slots)
    gate_wires = {}
    for net in gate_nets:
        line = lines[net]
        x_line, x_pair = gate_routes[net]
        y_pair = middle(pieces[net])[1]
        gate_wires[net] = (abs(x_pair - x_line) + y_pair - line.top) / 1000
        route.via(drawer, cell, "Metal2", x_pair, y_pair, rules)
        if x_line == x_pair:
            route.vertical(drawer, cell, "Metal3", x_line, line.top - half, y_pair, rules)
            continue
        try:
            y_track = next(slots)
        except StopIteration:
            raise ParameterError("too few Metal4 tracks between the drivers and the switch pairs")
        route.vertical(drawer, cell, "Metal3", x_line, line.top - half, y_track, rules)
        route.vertical(drawer, cell, "Metal3", x_pair, y_track, y_pair, rules)
        route.via(drawer, cell, "Metal3", x_line, y_track, rules)
        route.via(drawer, cell, "Metal3", x_pair, y_track, rules)
        route.horizontal(drawer, cell, "Metal4", y_track, x_line, x_pair, rules)

    # SUPPLIES: VSS BRIDGES IN METAL1, VDD BRIDGES IN METAL2
    def bridges(upper_bar, lower_bar, layer, xs):
        for x in xs:
            if layer == "Metal1":
                width = to_dbu(BRIDGE)
                drawer.rect(cell, "Metal1", Box(x - width // 2, lower_bar.bottom,
                                                x - width // 2 + width, upper_bar.top))
            else:
                y_top, y_bottom = middle(upper_bar)[1], middle(lower_bar)[1]
                route.via(drawer, cell, "Metal1", x, y_top, rules)
                route.via(drawer, cell, "Metal1", x, y_bottom, rules)
                route.vertical(drawer, cell, "Metal2", x, y_bottom, y_top, rules)

    def along(first, second, margin):
        low = max(first.left, second.left) + margin
        high = min(first.right, second.right) - margin
        count = max(2, (high - low) // to_dbu(BRIDGE_PITCH) + 1)
        return [snap_down(low + (high - low) * index // (count - 1), grid)
                for index in range(count)]

    s_top_ptap, s_bottom_ptap = s.box(s_ptap.bars[0]), s.box(s_ptap.bars[1])
    s_top_ntap, s_bottom_ntap = s.box(s_ntap.bars[0]), s.box(s_ntap.bars[1])
    d_top_ptap, d_top_ntap = d.box(d_ptap.bars[1]), d.box(d_ntap.bars[1])
    b_top_ptap = b.box(b_ring.bars[0])
    margin = to_dbu(BRIDGE)
    bridges(a_ptap_bar, s_top_ptap, "Metal1", along(a_ptap_bar, s_top_ptap, margin))
    bridges(s_bottom_ptap, d_top_ptap, "Metal1", along(s_bottom_ptap, d_top_ptap, margin))
    bridges(a_ptap_bar, b_top_ptap, "Metal1", [middle(b_top_ptap)[0]])

    supply_xs = sorted(a.box(Box(0, track.bottom, 1, track.top)).left + half
                       for track in routed["supply_tracks"])
    inside = [x for x in supply_xs if s_top_ntap.left + margin < x < s_top_ntap.right - margin]
    if len(inside) < 2:
        raise ParameterError("fewer than two array supply lanes lie over the switch pairs")
    step = max(1, len(inside) // 4)
    bridges(a_ntap_bar, s_top_ntap, "Metal2", inside[::step])
    bridges(s_bottom_ntap, d_top_ntap, "Metal2", along(s_bottom_ntap, d_top_ntap, margin))

    # PINS ON THE LOWER AND RIGHT EDGES
    for net in ("VDD", "VSS", *(f"D{bit}" for bit in range(bits))):
        line = lines[net]
        drawer.rect(cell, "Metal3", Box(line.left, outline.bottom, line.right, line.bottom))
        drawer.pin(cell, net, Box(line.left, outline.bottom, line.right,
                                  outline.bottom + to_dbu(PIN_LENGTH)), "Metal3")
    for net, box in out_pins.items():
        drawer.pin(cell, net, box, "Metal4")

    bbox = cell.bbox()
    if Box(bbox.left, bbox.bottom, bbox.right, bbox.top) != outline:
        raise ParameterError("the macro's routing reaches beyond the outline of its cells")
    return cell, {"outline": outline, "switch_dx": switch_dx, "driver_dx": driver_dx,
                  "x_wires": x_wires, "gate_wires": gate_wires, "pins": out_pins}
