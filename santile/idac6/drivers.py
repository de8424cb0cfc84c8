"""The IDAC6 drivers: D[k] to the switch gates GP[k] and GN[k], which cross low."""

from dataclasses import dataclass

from santile import geometry
from santile.errors import ParameterError
from santile.idac6 import DRIVER_FINGER, DRIVER_LENGTH, DRIVER_WIRING
from santile.layout.devices import MosSize

BITS = 6

# STAGES OF ONE DRIVER
# GP = NOR(DT, GN) and GN = NOR(DB, GP): each gate rises only once the other has fallen, so both
# switches of the pair conduct through every edge. DT comes through a second inverter and DB
# through an always-on transmission gate, so the true and complement paths have equal delay.
STAGES = (
    # device, kind, width of the unit stage (um), drain, gate, source
    ("A0N", "nmos", 0.15, "DN", "D", "VSS"),
    ("A0P", "pmos", 0.3, "DN", "D", "VDD"),
    ("I0N", "nmos", 0.15, "DT", "DN", "VSS"),
    ("I0P", "pmos", 0.3, "DT", "DN", "VDD"),
    ("T0N", "nmos", 0.15, "DB", "VDD", "DN"),
    ("T0P", "pmos", 0.3, "DB", "VSS", "DN"),
    ("AN1", "nmos", 0.3, "GP", "DT", "VSS"),
    ("AN2", "nmos", 0.3, "GP", "GN", "VSS"),
    ("AP1", "pmos", 0.3, "AM", "GN", "VDD"),
    ("AP2", "pmos", 0.3, "GP", "DT", "AM"),
    ("BN1", "nmos", 0.3, "GN", "DB", "VSS"),
    ("BN2", "nmos", 0.3, "GN", "GP", "VSS"),
    ("BP1", "pmos", 0.3, "BM", "GP", "VDD"),
    ("BP2", "pmos", 0.3, "GN", "DB", "BM"),
)
SUPPLIES = ("VDD", "VSS")


@dataclass(frozen=True)
class Device:
    name: str
    bit: int
    size: MosSize
    drain: str
    gate: str
    source: str

    @property
    def bulk(self):
        return "VDD" if self.size.kind == "pmos" else "VSS"

    def nets(self):
        return {"D": self.drain, "G": self.gate, "S": self.source}


def pins(bits=BITS):
    """Port order of the schematic and the symbol."""
    return ("VDD", "VSS", *(f"D{bit}" for bit in range(bits)),
            *(f"GP{bit}" for bit in range(bits)), *(f"GN{bit}" for bit in range(bits)))


def bit_net(net, bit):
    return net if net in SUPPLIES else f"{net}{bit}"


def fingers(width, finger=DRIVER_FINGER, grid=0.005):
    """Fewest fingers, each no wider than 'finger' and on the grid, that make up 'width' (um)."""
    steps = round(width / grid)
    if abs(steps * grid - width) > 1e-9 or steps < 1:
        raise ParameterError(f"width {width:g} um is not a whole number of {grid:g} um grid steps")
    count = 1
    while steps % count or steps // count * grid > finger + 1e-9:
        count += 1
        if count > steps:
            raise ParameterError(f"width {width:g} um cannot be split into fingers of at most "
                                 f"{finger:g} um on the {grid:g} um grid")
    return count


INPUTS = ("A0N", "A0P", "I0N", "I0P", "T0N", "T0P")


def scale(bit, stage):
    """Bit k's devices in unit stages: its 2^k unit switches and the stage's wiring."""
    return 2 ** bit + DRIVER_WIRING["input" if stage in INPUTS else "output"]


def driver_devices(bit, finger=DRIVER_FINGER, length=DRIVER_LENGTH):
    """Devices of bit k's driver, each scale(k, stage) times the unit stage's width."""
    if not isinstance(bit, int) or isinstance(bit, bool) or bit < 0:
        raise ParameterError(f"bit must be a whole number of at least 0, got {bit!r}")
    devices = []
    for name, kind, width, drain, gate, source in STAGES:
        total = round(width * scale(bit, name), 6)
        size = MosSize(kind, w=total, l=length, ng=fingers(total, finger))
        devices.append(Device(f"M{name}_{bit}", bit, size, bit_net(drain, bit), bit_net(gate, bit),
                              bit_net(source, bit)))
    return devices


def all_devices(bits=BITS, finger=DRIVER_FINGER):
    bits = check_bits(bits)
    return [device for bit in range(bits) for device in driver_devices(bit, finger)]


def check_bits(bits):
    if not isinstance(bits, int) or isinstance(bits, bool) or bits < 1:
        raise ParameterError(f"bits must be a whole number of at least 1, got {bits!r}")
    return bits


def gate_width(bits=BITS):
    """Total gate width of the drivers, um, for area figures."""
    return sum(device.size.w for device in all_devices(bits))


# LAYOUT
# The NMOS row sits over its gate channel with its sources and drains facing up; the PMOS row
# sits in an NWell whose only tie is an ntap ring, sources and drains facing down. One ptap ring
# round both is the cell's only substrate tie. Each bit's devices lie in their own span, so a
# lane of every channel carries the same net of all six bits, and a Metal3 line a net joins that
# net's pieces in the four channels.
SIGNALS = ("D", "DN", "DT", "DB", "GP", "GN")
GATE_LANES = ("D", "DN", "DT", "GN", "DB", "GP")
DRAIN_LANES = {"nmos": ("DN", "DT", "DB", "GP", "GN"),
               "pmos": ("DN", "DT", "DB", ("AM", "BM"), "GP", "GN")}
BIT_GAP = 0.6                               # um between the spans of two bits


@dataclass(frozen=True)
class Shape:
    """A PCell's outline in nm, placed with its diffusion's lower left corner at the origin."""
    activ: geometry.Box
    strips: tuple       # Metal1 strips, left to right: source, drain, source, ...
    gates: tuple        # poly fingers, left to right
    origin: tuple       # where the PCell's own diffusion corner lies, nm


def shape(drawer, size, cache):
    key = (size.kind, size.w, size.l, size.ng)
    if key not in cache:
        cell = drawer.pcell(size.kind, w=f"{size.w:g}u", l=f"{size.l:g}u", ng=size.ng)
        activ = drawer.extent(cell, "Activ")
        strips = sorted(drawer.shapes(cell, "Metal1"), key=lambda box: box.left)
        gates = sorted(drawer.shapes(cell, "GatPoly"), key=lambda box: box.left)
        if len(strips) != size.ng + 1 or len(gates) != size.ng:
            raise RuntimeError(f"the {size.kind} PCell drew {len(strips)} Metal1 strips and "
                               f"{len(gates)} gates for ng = {size.ng}")
        dx, dy = -activ.left, -activ.bottom
        cache[key] = (cell, Shape(activ.moved(dx, dy), tuple(s.moved(dx, dy) for s in strips),
                                  tuple(g.moved(dx, dy) for g in gates), (activ.left, activ.bottom)))
    return cache[key]


def lanes(names, bits, extra=()):
    """One lane a role, holding that role's net of every bit, then the full-length rails."""
    entries = []
    for name in names:
        roles = name if isinstance(name, tuple) else (name,)
        entries.append(tuple(f"{role}{bit}" for bit in range(bits) for role in roles))
    return [*entries, *extra]


def place_bits(drawer, devices, bits, cache, rules):
    """x of every device's diffusion, bit by bit, and the Metal3 lines of each bit's nets."""
    space = drawer.rule("Act_b")
    gap = geometry.to_dbu(BIT_GAP)
    # Metal3 lines two pitches apart, since they run side by side the whole height of the cell
    pitch = 2 * rules.pitch("Metal3")
    lefts, verticals = {}, {}
    x = 0
    for bit in range(bits):
        ends = []
        for kind in ("nmos", "pmos"):
            cursor = x
            for device in devices:
                if device.bit != bit or device.size.kind != kind:
                    continue
                lefts[device.name] = cursor
                cursor += shape(drawer, device.size, cache)[1].activ.width + space
            ends.append(cursor - space)
        lines = [x + rules.line // 2 + index * pitch for index in range(len(SIGNALS))]
        if lines[-1] + rules.line // 2 > max(ends):
            raise ParameterError(f"bit {bit}'s devices span less than its {len(SIGNALS)} Metal3 lines")
        for signal, line_x in zip(SIGNALS, lines):
            verticals[f"{signal}{bit}"] = line_x
        x = max(ends) + gap
    return lefts, verticals, x - gap


def draw_gate(drawer, cell, placed, gate_side, rules):
    """A poly contact beyond the diffusion on every finger, joined by poly and Metal1 bars;
    returns the x of the first contact and the bar's outer edge."""
    from santile.layout.primitives import gate_offset

    activ = placed["activ"]
    offset = gate_offset(drawer)
    y = activ.bottom - offset if gate_side == "down" else activ.top + offset
    pads = []
    for gate in placed["gates"]:
        x = gate.center[0]
        drawer.poly_contact(cell, x, y)
        end = gate.bottom if gate_side == "down" else gate.top
        low, high = sorted((end, y))
        drawer.rect(cell, "GatPoly", geometry.Box(gate.left, low, gate.right, high))
        pads.append(x)
    poly_half = drawer.rule("Cnt_a") // 2 + drawer.rule("Cnt_d")
    metal_half = drawer.rule("Cnt_a") // 2 + drawer.rule("M1_c1")
    if len(pads) > 1:
        drawer.rect(cell, "GatPoly", geometry.Box(pads[0] - poly_half, y - poly_half,
                                                  pads[-1] + poly_half, y + poly_half))
        drawer.rect(cell, "Metal1", geometry.Box(pads[0] - metal_half, y - metal_half,
                                                 pads[-1] + metal_half, y + metal_half))
    edge = y - metal_half if gate_side == "down" else y + metal_half
    return pads[0], edge


def drivers_cell(drawer, name="idac6_drivers", bits=BITS, finger=DRIVER_FINGER):
    """Six drivers: NMOS in the ptap ring, PMOS in an NWell with an ntap ring, both rows routed
    in Metal2 channels and joined by Metal3."""
    from santile.layout import primitives, rings, route
    from santile.layout.rings import draw_ring
    import santile.layout.draw as draw

    pya = draw.pya
    kit = drawer.kit
    bits = check_bits(bits)
    devices = all_devices(bits, finger)
    rules = route.rules(kit)
    cache = {}
    lefts, verticals, devices_right = place_bits(drawer, devices, bits, cache, rules)
    pitch = rules.pitch("Metal3")
    rail_x = {"VDD": devices_right + pitch, "VSS": devices_right + 2 * pitch}
    left, right = 0, rail_x["VSS"] + rules.line // 2
    overhang = drawer.rule("Gat_c")
    reach = primitives.gate_reach(drawer)

    def tallest(kind):
        return max(shape(drawer, d.size, cache)[1].activ.height for d in devices
                   if d.size.kind == kind)

    # CHANNELS AND ROWS, BOTTOM UP
    n_gate = route.plan_channel(rules, 0, upper=lanes(GATE_LANES, bits, ("VDD",)))
    n_top = n_gate.top + reach + tallest("nmos")
    n_drain = route.plan_channel(rules, n_top + overhang,
                                 lower=lanes(DRAIN_LANES["nmos"], bits, ("VSS",)))
    trial = route.plan_channel(rules, 0, upper=lanes(DRAIN_LANES["pmos"], bits, ("VDD",)))
    probe = rings.plan_ring(kit, "ntap", geometry.Box(left, 0, right, trial.top))
    p_bottom = n_drain.top + (0 - probe.well.bottom)
    p_drain = route.plan_channel(rules, p_bottom, upper=lanes(DRAIN_LANES["pmos"], bits, ("VDD",)))
    p_row = p_drain.top + overhang
    p_gate = route.plan_channel(rules, p_row + tallest("pmos") + reach,
                                lower=lanes(GATE_LANES, bits, ("VSS",)))
    rows = {"nmos": (n_gate, n_drain, "down", "upper", "lower"),
            "pmos": (p_gate, p_drain, "up", "lower", "upper")}

    cell = drawer.layout.create_cell(name)
    stubs = {}

    def land(channel, group, net, x):
        track = channel.track(net, group)
        stubs.setdefault(track, []).append(x)
        return track

    # DEVICES, GATES AND STUBS
    for device in devices:
        kind = device.size.kind
        gate_channel, drain_channel, gate_side, gate_group, drain_group = rows[kind]
        pcell, outline = shape(drawer, device.size, cache)
        dx = lefts[device.name]
        dy = n_top - outline.activ.height if kind == "nmos" else p_row
        drawer.insert(cell, pcell, pya.Trans(dx - outline.origin[0], dy - outline.origin[1]))
        placed = {"activ": outline.activ.moved(dx, dy),
                  "gates": [g.moved(dx, dy) for g in outline.gates]}
        x, edge = draw_gate(drawer, cell, placed, gate_side, rules)
        route.stub(drawer, cell, x, edge, land(gate_channel, gate_group, device.gate, x), rules)
        activ = placed["activ"]
        edge = activ.top if kind == "nmos" else activ.bottom
        inside = edge - rules.line if kind == "nmos" else edge + rules.line
        for index, strip in enumerate(outline.strips):
            net = device.source if index % 2 == 0 else device.drain
            x = strip.moved(dx, dy).center[0]
            route.vertical(drawer, cell, "Metal1", x, inside, edge, rules)
            route.stub(drawer, cell, x, edge, land(drain_channel, drain_group, net, x), rules)

    # one pSD over the PMOS row, since devices of unequal height leave notches in the PCells' own
    implant = None
    for device in devices:
        if device.size.kind == "pmos":
            pcell, outline = shape(drawer, device.size, cache)
            box = drawer.extent(pcell, "pSD", pya.Trans(lefts[device.name] - outline.origin[0],
                                                        p_row - outline.origin[1]))
            implant = box if implant is None else implant.union(box)
    drawer.rect(cell, "pSD", implant)

    # METAL3 LINES BETWEEN THE CHANNELS
    channels = ((n_gate, "upper"), (n_drain, "lower"), (p_drain, "upper"), (p_gate, "lower"))
    lines = {}
    for net, x in [*verticals.items(), *rail_x.items()]:
        tracks = []
        for channel, group in channels:
            try:
                track = channel.track(net, group)
            except ParameterError:
                continue
            if net in SUPPLIES or track in stubs:
                tracks.append(track)
        if len(tracks) < 2:
            raise ParameterError(f"net {net} reaches {len(tracks)} channel, so needs no Metal3 line")
        for track in tracks:
            route.via(drawer, cell, "Metal2", x, track.middle, rules)
            if net not in SUPPLIES:
                stubs[track].append(x)
        half = rules.line // 2
        box = geometry.Box(x - half, tracks[0].bottom, x - half + rules.line, tracks[-1].top)
        drawer.rect(cell, "Metal3", box)
        lines[net] = box

    # TRACKS
    spans = {}
    rails = []
    for channel, _ in channels:
        for track in channel.tracks:
            if track.net in SUPPLIES:
                rails.append(track)
            elif track in stubs:
                spans[track] = primitives.trimmed_span(drawer, stubs[track], None, left, right,
                                                       rules)
    primitives.check_lanes(spans, rails, left, right, rules)
    for track, (x0, x1) in spans.items():
        route.draw_track(drawer, cell, track, x0, x1, rules)

    # RINGS
    n_core = geometry.Box(left, n_gate.bottom, right, n_drain.top)
    p_core = geometry.Box(left, p_drain.bottom, right, p_gate.top)
    ntap = rings.plan_ring(kit, "ntap", p_core)
    if ntap.well.bottom < n_drain.top:
        raise RuntimeError("the NWell of the PMOS row reaches into the NMOS drain channel")
    draw_ring(drawer, cell, ntap)
    ptap = rings.plan_ring(kit, "ptap", n_core.union(ntap.well))
    draw_ring(drawer, cell, ptap)
    tied = {n_drain.track("VSS", "lower"): ptap, p_drain.track("VDD", "upper"): ntap}
    half = rules.line // 2
    for track in rails:
        if track not in tied:
            # the other rail under a row's gates reaches its ring through a Metal3 line
            route.draw_track(drawer, cell, track, left, right, rules)
            continue
        ring = tied[track]
        x0, x1 = ring.bars[2].center[0], ring.bars[3].center[0]
        drawer.rect(cell, "Metal2", geometry.Box(x0 - half, track.bottom, x1 + half, track.top))
        route.via(drawer, cell, "Metal1", x0, track.middle, rules)
        route.via(drawer, cell, "Metal1", x1, track.middle, rules)

    # PINS
    drawer.pin(cell, "VDD", ntap.bars[0])
    drawer.pin(cell, "VSS", ptap.bars[0])
    for net in pins(bits)[2:]:
        drawer.pin(cell, net, lines[net], "Metal3")
    return cell, {"ntap": ntap, "ptap": ptap, "n_core": n_core, "p_core": p_core, "lines": lines}
