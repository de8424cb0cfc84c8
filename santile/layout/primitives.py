from dataclasses import dataclass

from santile import geometry
from santile.errors import ParameterError
from santile.geometry import Box, snap_up
from santile.layout import place, rings, route
from santile.layout.devices import MosSize, check_mos, place_unit
from santile.layout.rings import draw_ring

# SIGNED-OFF INSTANCES
MIRROR_UNIT = MosSize("pmos", w=0.8, l=6.0)     # 1:4 mirrors, 1 uA a unit
MIRROR_CASCODE = MosSize("pmos", w=2.1, l=0.3)  # cascode of the 1:4 cascoded mirror
PAIR_UNIT = MosSize("nmos", w=5.2, l=0.5)       # two units a device, 5 uA a device

TERMINALS = ("D", "G", "S")
SIDES = ("up", "down")


@dataclass(frozen=True)
class Row:
    labels: tuple           # one row of a placer pattern
    size: MosSize
    nets: dict              # label -> {"D": net, "G": net, "S": net}
    gates: str = "up"       # the side that the gate contacts face
    flip: bool = False      # source strip on the right
    under_drain: bool = False   # each source strip sits under the drain strip of the unit above
    tracks: dict = None     # side -> the nets of that side's track group, in order, used or not;
                            # a tuple of nets is one lane (see route.plan_channel)


@dataclass(frozen=True)
class UnitShape:
    """Extents of one upright unit in nm, taken from the kit's PCell."""
    width: int          # diffusion along x
    height: int         # diffusion along y
    source: int         # source strip centre from the diffusion's left edge
    drain: int


def unit_shape(drawer, size):
    cell = drawer.pcell(size.kind, w=f"{size.w:g}u", l=f"{size.l:g}u", ng=1)
    activ = drawer.extent(cell, "Activ")
    strips = sorted(drawer.shapes(cell, "Metal1"), key=lambda box: box.left)
    return UnitShape(activ.width, activ.height, strips[0].center[0] - activ.left,
                     strips[-1].center[0] - activ.left)


def gate_offset(drawer):
    """Centre of a gate contact beyond the diffusion edge: its Metal1 keeps the Metal1 space
    to the source and drain strips, which end at that edge."""
    half = drawer.rule("Cnt_a") // 2
    clear = max(drawer.rule("M1_b") + drawer.rule("M1_c1"), drawer.rule("Cnt_e"))
    return snap_up(clear + half, drawer.grid)


def gate_reach(drawer):
    half = drawer.rule("Cnt_a") // 2
    return gate_offset(drawer) + half + max(drawer.rule("Cnt_d"), drawer.rule("M1_c1"))


def facing(row, side):
    """Terminals of a row that face a side: the gates, or the sources and drains."""
    if row.gates == side:
        return ("G",)
    return ("S", "D")


def tied(row, label):
    """A gate on its own source's net (a dummy) is tied to the source strip on the spot."""
    return row.nets[label]["G"] == row.nets[label]["S"]


def channel_nets(row, side, local):
    nets = []
    for label in row.labels:
        for terminal in facing(row, side):
            net = row.nets[label][terminal]
            if terminal == "G" and tied(row, label):
                continue
            if net not in local and net not in nets:
                nets.append(net)
    if row.tracks and side in row.tracks:
        fixed = list(row.tracks[side])
        named = route.lane_nets(fixed)
        missing = [net for net in nets if net not in named]
        if missing:
            raise ParameterError(f"nets {', '.join(missing)} face the {side} side of a row whose "
                                 f"tracks there are only {', '.join(named)}")
        return fixed
    return nets


def gap_channel(drawer, rules, bottom):
    """Room between two rows whose facing sides need no track."""
    gap = max(rules.m1_space, rules.metal_space, drawer.rule("Gat_b"), drawer.rule("Act_b"))
    return route.Channel(bottom, bottom + gap, (), ())


def check_rows(kit, rows, local):
    if not rows:
        raise ParameterError("a primitive needs at least one row")
    columns = len(rows[0].labels)
    for index, row in enumerate(rows):
        check_mos(kit, row.size, f"row {index + 1}")
        if row.gates not in SIDES:
            raise ParameterError(f"row {index + 1}: gates must face 'up' or 'down', got {row.gates!r}")
        if len(row.labels) != columns:
            raise ParameterError(f"row {index + 1} has {len(row.labels)} sites, row 1 has {columns}")
        if row.under_drain and index == 0:
            raise ParameterError("the first row has no row above to sit under")
        for label in row.labels:
            if label not in row.nets or sorted(row.nets[label]) != sorted(TERMINALS):
                raise ParameterError(f"row {index + 1}: site {label!r} needs a D, G and S net")
            if row.nets[label]["G"] in local:
                raise ParameterError(f"row {index + 1}: a gate cannot be on the local net "
                                     f"{row.nets[label]['G']!r}")
    if rows[0].gates != "up" or (len(rows) > 1 and rows[-1].gates != "down"):
        raise ParameterError("the top row's gates must face up and the bottom row's down, so "
                             "that no channel lies outside a gate row")


@dataclass(frozen=True)
class Plan:
    channels: list      # channel k lies above row k
    bottoms: list       # diffusion bottom of each row, nm
    shapes: list
    pitch: int          # column pitch, nm
    rules: route.Rules


def plan_rows(drawer, rows, local=()):
    """Heights of the rows and channels, bottom up; needs the kit's PCells for the unit shapes."""
    kit = drawer.kit
    local = set(local)
    check_rows(kit, rows, local)
    rules = route.rules(kit)
    shapes = [unit_shape(drawer, row.size) for row in rows]
    pitch = snap_up(max(shape.width for shape in shapes) + drawer.rule("Act_b"), drawer.grid)
    overhang = drawer.rule("Gat_c")
    reach = gate_reach(drawer)

    def reaches(row):
        up = reach if row.gates == "up" else overhang
        down = reach if row.gates == "down" else overhang
        return up, down

    channels = [None] * (len(rows) + 1)
    bottoms = [0] * len(rows)
    y = 0
    below = None
    for index in range(len(rows) - 1, -1, -1):
        row = rows[index]
        upper = channel_nets(row, "down", local)
        lower = channel_nets(below, "up", local) if below is not None else []
        if upper or lower:
            channels[index + 1] = route.plan_channel(rules, y, upper, lower)
        else:
            channels[index + 1] = gap_channel(drawer, rules, y)
        y = channels[index + 1].top
        up, down = reaches(row)
        bottoms[index] = y + down
        y = bottoms[index] + shapes[index].height + up
        below = row
    lower = channel_nets(rows[0], "up", local)
    channels[0] = route.plan_channel(rules, y, (), lower) if lower else gap_channel(drawer, rules, y)
    return Plan(channels, bottoms, shapes, pitch, rules)


def unit_lefts(plan, rows):
    """Diffusion left edge (nm) of every unit, row by row. A row under_drain puts each unit's
    source strip under the drain strip of the unit above it."""
    lefts, drains = [], []
    for index, row in enumerate(rows):
        shape = plan.shapes[index]
        row_lefts = []
        for column in range(len(row.labels)):
            if row.under_drain:
                centre = drains[column]
                row_lefts.append(centre + shape.source - shape.width if row.flip
                                 else centre - shape.source)
            else:
                row_lefts.append(column * plan.pitch)
        drains = [left + shape.width - shape.drain if row.flip else left + shape.drain
                  for left in row_lefts]
        lefts.append(row_lefts)
    return lefts


def strapped_nets(rows, supply, local):
    """Nets other than the supply that reach more than one track, in the order they are met."""
    used = {}
    for index, row in enumerate(rows):
        for label in row.labels:
            for side in SIDES:
                for terminal in facing(row, side):
                    net = row.nets[label][terminal]
                    if net in local or (terminal == "G" and tied(row, label)):
                        continue
                    channel = index if side == "up" else index + 1
                    used.setdefault(net, set()).add((channel, side))
    return [net for net, tracks in used.items() if len(tracks) > 1 and net != supply]


@dataclass(frozen=True)
class Outline:
    core: Box           # rows, channels and straps, nm
    left: int           # units' diffusion extent along x, nm
    right: int
    lefts: list         # diffusion left edge of every unit, row by row
    straps: list


def outline(plan, rows, supply, local=()):
    """Where the units and straps of planned rows fall, before anything is drawn."""
    local = set(local)
    lefts = unit_lefts(plan, rows)
    left = min(min(row_lefts) for row_lefts in lefts)
    right = max(max(row_lefts) + plan.shapes[index].width for index, row_lefts in enumerate(lefts))
    straps, outer = route.plan_straps(plan.rules, strapped_nets(rows, supply, local), right)
    channels = plan.channels
    core = Box(left, channels[-1].bottom if channels[-1] else 0, max(right, outer),
               channels[0].top)
    return Outline(core, left, right, lefts, straps)


def draw_rows(drawer, cell, rows, supply, local=(), plan=None, trim=()):
    """Places the rows top first and routes them; returns the units, the channels, the straps,
    the supply tracks, the drawn span of every track and the core box that holds everything
    (nm). The tracks of the nets in trim run only over their own stubs (and out to their strap);
    every other track runs the whole row."""
    local = set(local)
    trim = set(trim)
    if supply in trim:
        raise ParameterError(f"the supply {supply!r} cannot be trimmed, since its tracks run "
                             f"out to the guard ring")
    plan = plan or plan_rows(drawer, rows, local)
    channels, bottoms, rules = plan.channels, plan.bottoms, plan.rules
    spacing = drawer.rule("Act_b")
    planned = outline(plan, rows, supply, local)
    left, right = planned.left, planned.right

    # UNITS
    units = []
    for index, row in enumerate(rows):
        placed = [place_unit(drawer, cell, row.size, planned.lefts[index][column],
                             bottoms[index], row.flip)
                  for column in range(len(row.labels))]
        for first, second in zip(placed, placed[1:]):
            if second.activ.left - first.activ.right < spacing:
                raise ParameterError(f"row {index + 1}: units {first.activ} and {second.activ} "
                                     f"are closer than the diffusion space")
        units.append(placed)

    # STUBS AND GATE CONTACTS
    used = {}       # net -> tracks that carry it
    stubs = {}      # track -> x of the stubs that land on it
    for index, row in enumerate(rows):
        for label, unit in zip(row.labels, units[index]):
            for side in SIDES:
                channel = channels[index] if side == "up" else channels[index + 1]
                group = "lower" if side == "up" else "upper"
                edge = unit.activ.top if side == "up" else unit.activ.bottom
                for terminal in facing(row, side):
                    net = row.nets[label][terminal]
                    if net in local:
                        continue
                    if terminal == "G":
                        x = unit.gate.center[0]
                        offset = gate_offset(drawer)
                        y_contact = edge + offset if side == "up" else edge - offset
                        gate_contact(drawer, cell, unit, x, y_contact)
                        if tied(row, label):
                            tie(drawer, cell, unit, x, y_contact, edge)
                            continue
                        track = channel.track(net, group)
                        used.setdefault(net, set()).add(track)
                        stubs.setdefault(track, []).append(x)
                        route.stub(drawer, cell, x, y_contact, track, rules)
                        continue
                    track = channel.track(net, group)
                    used.setdefault(net, set()).add(track)
                    strip = unit.source if terminal == "S" else unit.drain
                    x = strip.center[0]
                    stubs.setdefault(track, []).append(x)
                    inside = edge - rules.line if side == "up" else edge + rules.line
                    route.vertical(drawer, cell, "Metal1", x, inside, edge, rules)
                    route.stub(drawer, cell, x, edge, track, rules)

    # LOCAL LINKS BETWEEN ROWS
    for index in range(len(rows) - 1):
        upper_row, lower_row = rows[index], rows[index + 1]
        for column in range(len(upper_row.labels)):
            top_unit, bottom_unit = units[index][column], units[index + 1][column]
            for terminal in facing(upper_row, "down"):
                net = upper_row.nets[upper_row.labels[column]][terminal]
                if net not in local:
                    continue
                partner = [name for name in facing(lower_row, "up")
                           if lower_row.nets[lower_row.labels[column]][name] == net]
                if len(partner) != 1:
                    raise ParameterError(f"local net {net!r} has no single partner in row "
                                         f"{index + 2}, column {column + 1}")
                upper_strip = top_unit.source if terminal == "S" else top_unit.drain
                lower_strip = bottom_unit.source if partner[0] == "S" else bottom_unit.drain
                if upper_strip.center[0] != lower_strip.center[0]:
                    raise ParameterError(f"local net {net!r} in column {column + 1} joins "
                                         f"strips that are not aligned")
                route.vertical(drawer, cell, "Metal1", upper_strip.center[0],
                               top_unit.activ.bottom + rules.line,
                               bottom_unit.activ.top - rules.line, rules)

    # STRAPS FOR NETS ON MORE THAN ONE TRACK
    straps = planned.straps
    ends = {}
    for strap in straps:
        tracks = sorted(used[strap.net], key=lambda track: track.bottom)
        x = (strap.left + strap.right) // 2
        for track in tracks:
            route.via(drawer, cell, "Metal2", x, track.middle, rules)
            ends[track] = strap.right
        # a strap over close tracks is grown about its middle to the Metal3 minimum area
        low, high = tracks[0].bottom, tracks[-1].top
        least = geometry.snap_up(-(-to_area(drawer.kit.rule("Mn_d")) // (strap.right - strap.left)),
                                 2 * drawer.grid)
        if high - low < least:
            grow = snap_up(-(-(least - (high - low)) // 2), drawer.grid)
            low, high = low - grow, high + grow
        drawer.rect(cell, "Metal3", Box(strap.left, low, strap.right, high))
    drawn = {track for tracks in used.values() for track in tracks}
    spans = {}
    for channel in channels:
        for track in channel.tracks:
            if track.net == supply or track not in drawn:
                continue
            if track.net in trim:
                spans[track] = trimmed_span(drawer, stubs[track], ends.get(track), left, right,
                                            rules)
            else:
                spans[track] = (left, ends.get(track, right))
    supply_tracks = sorted(used.get(supply, ()), key=lambda track: track.bottom)
    check_lanes(spans, supply_tracks, left, right, rules)
    for track, (x0, x1) in spans.items():
        route.draw_track(drawer, cell, track, x0, x1, rules)

    return {"units": units, "channels": channels, "straps": straps, "core": planned.core,
            "supply_tracks": supply_tracks, "left": left, "used": used, "spans": spans,
            "rules": rules}


def trimmed_span(drawer, xs, strap_end, left, right, rules):
    """From the first stub to the last, or out to the strap, and long enough for the Metal2
    minimum area, since a track of one stub is no more than its via pad."""
    half = rules.line // 2
    x0, x1 = min(xs) - half, max(xs) - half + rules.line
    if strap_end is not None:
        x1 = max(x1, strap_end)
    least = geometry.snap_up(-(-to_area(drawer.kit.rule("Mn_d")) // rules.line), drawer.grid)
    if x1 - x0 < least:
        grow = geometry.snap_up((least - (x1 - x0)) // 2, drawer.grid)
        x0, x1 = x0 - grow, x1 + grow
        if x0 < left:
            x0, x1 = left, left + max(least, x1 - x0)
        elif x1 > right:
            x0, x1 = right - max(least, x1 - x0), right
    return x0, x1


def to_area(value_um2):
    return int(round(value_um2 / geometry.DBU_UM ** 2))


def check_lanes(spans, supply_tracks, left, right, rules):
    """Tracks that share a height must keep the Metal2 space between their spans; a supply
    track runs the whole row, out to the ring, so it shares its height with nothing."""
    levels = {}
    for track, span in spans.items():
        levels.setdefault((track.bottom, track.top), []).append((span, track.net))
    for track in supply_tracks:
        levels.setdefault((track.bottom, track.top), []).append(((left, right), track.net))
    space = rules.space("Metal2", rules.line, 10 ** 9)
    for pieces in levels.values():
        pieces.sort()
        for ((_, end), first), ((start, _), second) in zip(pieces, pieces[1:]):
            if start - end < space:
                raise ParameterError(f"nets {first!r} and {second!r} share a track height and "
                                     f"come within {geometry.to_um(start - end):g} um of each "
                                     f"other, under the Metal2 space of "
                                     f"{geometry.to_um(space):g} um")


def gate_contact(drawer, cell, unit, x, y):
    """A poly contact at (x, y), beyond the diffusion, joined to the gate's end."""
    drawer.poly_contact(cell, x, y)
    pad = drawer.rule("Cnt_a") + 2 * drawer.rule("Cnt_d")
    width = min(unit.gate.width, pad)
    gate_end = unit.gate.top if y > unit.gate.top else unit.gate.bottom
    low, high = sorted((gate_end, y))
    drawer.rect(cell, "GatPoly", Box(x - width // 2, low, x - width // 2 + width, high))


def tie(drawer, cell, unit, x, y, edge):
    """Metal1 from a gate contact at (x, y) across to the source strip and down onto its end,
    which on a unit narrower than its contacts stops short of the diffusion edge."""
    half = drawer.rule("Cnt_a") // 2 + drawer.rule("M1_c1")
    strip = unit.source
    low, high = min(strip.left, x - half), max(strip.right, x + half)
    drawer.rect(cell, "Metal1", Box(low, y - half, high, y + half))
    end = min(edge, strip.top) if y > edge else max(edge, strip.bottom)
    near, far = sorted((end, y + half if y > edge else y - half))
    drawer.rect(cell, "Metal1", Box(strip.left, near, strip.right, far))


def ringed(drawer, cell, routed, kind, supply):
    """Guard rings round the core, the supply tracks run out to the inner ring, and pins."""
    kit = drawer.kit
    rules = routed["rules"]
    if kind == "pmos":
        inner = rings.plan_ring(kit, "ntap", routed["core"])
        draw_ring(drawer, cell, inner)
        outer = rings.plan_ring(kit, "ptap", inner.well)
        draw_ring(drawer, cell, outer)
        drawer.pin(cell, supply, inner.bars[0])
        drawer.pin(cell, "VSS", outer.bars[0])
    else:
        inner = rings.plan_ring(kit, "ptap", routed["core"])
        draw_ring(drawer, cell, inner)
        outer = inner
        drawer.pin(cell, supply, inner.bars[0])
    left_bar, right_bar = inner.bars[2], inner.bars[3]
    x0, x1 = left_bar.center[0], right_bar.center[0]
    for track in routed["supply_tracks"]:
        half = rules.line // 2
        drawer.rect(cell, "Metal2", Box(x0 - half, track.bottom, x1 + half, track.top))
        route.via(drawer, cell, "Metal1", x0, track.middle, rules)
        route.via(drawer, cell, "Metal1", x1, track.middle, rules)
    return inner, outer


def signal_pins(drawer, cell, routed, nets):
    rules = routed["rules"]
    for net in nets:
        tracks = sorted(routed["used"].get(net, ()), key=lambda track: -track.top)
        if not tracks:
            raise ParameterError(f"net {net!r} has no track to carry its pin")
        track = tracks[0]
        left = routed["spans"][track][0]
        drawer.pin(cell, net, Box(left, track.bottom, left + rules.line, track.top), "Metal2")


SUPPLIES = {"pmos": "VDD", "nmos": "VSS"}     # device kind -> the rail of its sources and dummies
OUTPUT_LABELS = "BCEFGHJK"                      # output sites of a mirror; D is the dummy's


def check_kind(what, kind, sizes):
    """A kind the primitives know, and every (size, role) of that kind."""
    if kind not in SUPPLIES:
        raise ParameterError(f"{what}: kind must be one of {', '.join(SUPPLIES)}, got {kind!r}")
    for size, role in sizes:
        if size.kind != kind:
            raise ParameterError(f"{what} is {kind.upper()}, got {size.kind.upper()} for the "
                                 f"{role}")
    return SUPPLIES[kind]


def check_cascode_pair(what, source, cascode, kind="pmos"):
    """Source devices under cascodes of the same kind, the cascodes at least as wide; returns
    the kind's supply."""
    supply = check_kind(what, kind, ((source, "source"), (cascode, "cascode")))
    if cascode.w < source.w:
        raise ParameterError(f"cascode w = {cascode.w:g} um is under the source device's "
                             f"{source.w:g} um")
    return supply


@dataclass(frozen=True)
class Primitive:
    """A primitive's rows before anything is drawn: its placer pattern, its device rows, the
    nets local to a column, the rail of its sources and dummies, and its signal pins."""
    kind: str
    pattern: place.Pattern
    rows: list
    local: tuple
    supply: str
    pins: tuple

    def renamed(self, nets):
        """The same rows with nets renamed (old -> new); a name not in nets stays."""
        def name(net):
            return nets.get(net, net)

        rows = [Row(row.labels, row.size,
                    {label: {terminal: name(net) for terminal, net in terminals.items()}
                     for label, terminals in row.nets.items()},
                    row.gates, row.flip, row.under_drain,
                    None if row.tracks is None else
                    {side: tuple(tuple(name(net) for net in entry) if isinstance(entry, tuple)
                                 else name(entry) for entry in entries)
                     for side, entries in row.tracks.items()})
                for row in self.rows]
        return Primitive(self.kind, self.pattern, rows, tuple(name(net) for net in self.local),
                         name(self.supply), tuple(name(net) for net in self.pins))


def mirror_pattern(counts, rows=1, columns=None):
    """One row interdigitated, or more rows in common centroid, a dummy at each row end. Two
    devices of one unit each have no mirrored order, so they stand side by side."""
    place.check_whole("rows", rows, 1)
    if rows == 1:
        if len(counts) == 2 and set(counts.values()) == {1}:
            return place.Pattern(((place.DUMMY, *counts, place.DUMMY),))
        return place.interdigitate(counts)
    if columns is None:
        raise ParameterError(f"a mirror of rows = {rows} needs its columns")
    return place.common_centroid(counts, rows, columns, dummies="ends")


def mirror_outputs(ratio, outputs):
    """Output nets -> units: OUT with ratio units, or the outputs given."""
    if outputs is None:
        return {"OUT": ratio}
    place.check_counts(outputs, "outputs", "net", "units")
    if len(outputs) > len(OUTPUT_LABELS):
        raise ParameterError(f"a mirror takes at most {len(OUTPUT_LABELS)} outputs, "
                             f"got {len(outputs)}")
    return dict(outputs)


def mirror_rows(unit, ratio=4, kind="pmos", outputs=None, inputs=1, rows=1, columns=None):
    """Rows of a 1:N mirror: input A diode-connected on IN, N output units B on OUT (or, with
    outputs, each output net's units on their own label), sources and dummies on the kind's
    supply."""
    supply = check_kind("the current mirror", kind, ((unit, "unit"),))
    outputs = mirror_outputs(ratio, outputs)
    place.check_whole("inputs", inputs, 1)
    labels = dict(zip(OUTPUT_LABELS, outputs))
    counts = {"A": inputs, **{label: outputs[net] for label, net in labels.items()}}
    pattern = mirror_pattern(counts, rows, columns)
    nets = {"A": {"D": "IN", "G": "IN", "S": supply},
            **{label: {"D": net, "G": "IN", "S": supply} for label, net in labels.items()},
            place.DUMMY: {"D": supply, "G": supply, "S": supply}}
    device_rows = []
    for index, labels_row in enumerate(pattern.rows):
        gates = "down" if index == len(pattern.rows) - 1 and index > 0 else "up"
        device_rows.append(Row(labels_row, unit, nets, gates=gates))
    return Primitive(kind, pattern, device_rows, (), supply, ("IN", *outputs))


def cascoded_mirror_rows(source, cascode, ratio=4, kind="pmos"):
    """Rows of a 1:N low-voltage cascode mirror: a row of source devices over a row of cascodes
    in the same interdigitated order, each cascode's source under its source device's drain,
    cascode gates on VBC."""
    supply = check_cascode_pair("the cascoded mirror", source, cascode, kind)
    pattern = mirror_pattern({"A": 1, "B": ratio})
    labels = pattern.rows[0]
    top_nets, bottom_nets, local = {}, {}, []
    count = 0
    for column, label in enumerate(labels):
        key = f"{label}{column}"
        if label == place.DUMMY:
            top_nets[key] = {"D": supply, "G": supply, "S": supply}
            bottom_nets[key] = {"D": supply, "G": supply, "S": supply}
            continue
        if label == "A":
            middle, drain = "XA", "IN"
        else:
            count += 1
            middle, drain = f"XB{count}", "OUT"
        local.append(middle)
        top_nets[key] = {"D": middle, "G": "IN", "S": supply}
        bottom_nets[key] = {"D": drain, "G": "VBC", "S": middle}
    keys = tuple(f"{label}{column}" for column, label in enumerate(labels))
    rows = [Row(keys, source, top_nets, gates="up"),
            Row(keys, cascode, bottom_nets, gates="down", flip=True, under_drain=True)]
    return Primitive(kind, pattern, rows, tuple(local), supply, ("VBC", "IN", "OUT"))


def pair_rows(unit, units=2, kind="nmos"):
    """Rows of a pair, A on GA and DA, B on GB and DB, sources on S: common centroid over two
    rows, a dummy at each row end on the kind's supply."""
    supply = check_kind("the matched pair", kind, ((unit, "unit"),))
    if not isinstance(units, int) or units < 1:
        raise ParameterError(f"units (a device) must be a whole number of at least 1, got {units!r}")
    pattern = place.common_centroid({"A": units, "B": units}, rows=2, columns=units,
                                    dummies="ends")
    nets = {"A": {"D": "DA", "G": "GA", "S": "S"}, "B": {"D": "DB", "G": "GB", "S": "S"},
            place.DUMMY: {"D": supply, "G": supply, "S": supply}}
    rows = [Row(pattern.rows[0], unit, nets, gates="up"),
            Row(pattern.rows[1], unit, nets, gates="down")]
    return Primitive(kind, pattern, rows, (), supply, ("S", "GA", "GB", "DA", "DB"))


def drawn(drawer, name, primitive):
    """A primitive's rows in a cell of their own, ringed as their kind needs, with pins."""
    cell = drawer.layout.create_cell(name)
    routed = draw_rows(drawer, cell, primitive.rows, primitive.supply, primitive.local)
    ringed(drawer, cell, routed, primitive.kind, primitive.supply)
    signal_pins(drawer, cell, routed, primitive.pins)
    return cell, {"pattern": primitive.pattern, "routed": routed}


# PRIMITIVES
def current_mirror(drawer, name, unit, ratio=4, kind="pmos"):
    """1:N mirror: input A diode-connected on IN, N output units B on OUT, interdigitated,
    a dummy at each row end. PMOS sits inside an ntap ring on VDD and a ptap ring on VSS,
    NMOS inside a ptap ring on VSS."""
    return drawn(drawer, name, mirror_rows(unit, ratio, kind))


def cascoded_mirror(drawer, name, source, cascode, ratio=4, kind="pmos"):
    """1:N low-voltage cascode mirror: a row of source devices over a row of cascodes in
    the same interdigitated order, each cascode's source under its source device's drain,
    cascode gates on VBC."""
    return drawn(drawer, name, cascoded_mirror_rows(source, cascode, ratio, kind))


def matched_pair(drawer, name, unit, units=2, kind="nmos"):
    """Pair, A on GA and DA, B on GB and DB, sources on S: common centroid over two rows,
    a dummy at each row end, inside the rings of its kind."""
    return drawn(drawer, name, pair_rows(unit, units, kind))


def area_um2(box):
    return geometry.to_um(box.width) * geometry.to_um(box.height)


# UNIT ARRAY
def array_rows(pattern, weights, source, cascode, supply="VDD"):
    """Two device rows a site row: the source devices on VBP over their cascodes on VBC, each
    cascode's drain on its weight's net. Every site row holds the same tracks, so the row
    pitch is the same everywhere."""
    tracks_below = (*weights, supply)
    rows, local = [], []
    for row_index, labels in enumerate(pattern.rows):
        keys = tuple(f"r{row_index}c{column}" for column in range(len(labels)))
        top_nets, bottom_nets = {}, {}
        for key, label in zip(keys, labels):
            if label == place.DUMMY:
                top_nets[key] = {"D": supply, "G": supply, "S": supply}
                bottom_nets[key] = {"D": supply, "G": supply, "S": supply}
                continue
            middle = f"x_{key}"
            local.append(middle)
            top_nets[key] = {"D": middle, "G": "VBP", "S": supply}
            bottom_nets[key] = {"D": label, "G": "VBC", "S": middle}
        rows.append(Row(keys, source, top_nets, gates="up",
                        tracks={"up": ("VBP",), "down": (supply,)}))
        rows.append(Row(keys, cascode, bottom_nets, gates="down", flip=True, under_drain=True,
                        tracks={"down": ("VBC",), "up": tracks_below}))
    return rows, local


def unit_array(drawer, name, rows, columns, weights, source, cascode):
    """Unit current sources of equal weight units: weights {net: units} in common centroid on
    rows x columns active sites, one ring of dummy sites around them (every terminal on VDD),
    all in one NWell whose only tie is an ntap ring on VDD, inside a ptap ring on VSS. Each
    weight's cascode drains meet on its own net; VBP and VBC run along every row."""
    check_cascode_pair("the unit array", source, cascode)
    check_array(rows, columns, weights)

    # the row pitch comes from a first plan, since every site row holds the same tracks
    trial = place.common_centroid(weights, rows, columns, dummies="ring")
    trial_rows, local = array_rows(trial, weights, source, cascode)
    plan = plan_rows(drawer, trial_rows, local)
    pitch = (geometry.to_um(plan.pitch), geometry.to_um(plan.bottoms[0] - plan.bottoms[2])
             if len(plan.bottoms) > 2 else 1.0)
    pattern = place.common_centroid(weights, rows, columns, dummies="ring", pitch=pitch)
    device_rows, local = array_rows(pattern, weights, source, cascode)
    plan = plan_rows(drawer, device_rows, local)
    check_latchup(drawer.kit, outline(plan, device_rows, "VDD", local).core, columns, rows)

    cell = drawer.layout.create_cell(name)
    routed = draw_rows(drawer, cell, device_rows, "VDD", local, plan)
    ntap, ptap = ringed(drawer, cell, routed, "pmos", "VDD")
    signal_pins(drawer, cell, routed, ("VBP", "VBC", *weights))
    return cell, {"pattern": pattern, "routed": routed, "ntap": ntap, "ptap": ptap}


ARRAY_PINS = ("VDD", "VSS", "VBP", "VBC")     # supply and bias pins of a unit array


def check_array(rows, columns, weights):
    """Counts the placer can take, named as the array's own parameters, before any cell exists."""
    place.check_whole("rows", rows, 1)
    place.check_whole("columns", columns, 1)
    place.check_counts(weights, "weights", "net", "units")
    clash = [net for net in weights if net in ARRAY_PINS]
    if clash:
        raise ParameterError(f"weights: {', '.join(clash)} cannot name a weight, since "
                             f"{', '.join(ARRAY_PINS)} are the array's supply and bias pins")

    sites = rows * columns
    total = sum(weights.values())
    if total > sites:
        raise ParameterError(f"weights need {total} unit sites, more than the {sites} active "
                             f"sites of rows = {rows} by columns = {columns}")
    # two odd weights share a point-symmetric pair of sites, and a last one needs the centre
    odd = [net for net, units in weights.items() if units % 2]
    if len(odd) % 2 and not (rows % 2 and columns % 2):
        listed = ", ".join(f"{net}:{weights[net]}" for net in odd)
        raise ParameterError(f"weights {listed} cannot all be placed with their centroids on the "
                             f"array centre: rows = {rows} by columns = {columns} has no centre "
                             f"site (that needs both odd), so the number of weights with an odd "
                             f"count must be even, and here it is {len(odd)}")


def check_latchup(kit, core, columns, rows):
    """The ntap ring is the array's only well tie, so every P+ diffusion inside must lie within
    LU.a of it: half the short side of the ring's inside may not pass that distance. The core
    comes from the plan, so the check runs before anything is drawn."""
    inner = rings.plan_ring(kit, "ntap", core)
    inside = Box(inner.bars[2].right, inner.bars[0].top, inner.bars[3].left, inner.bars[1].bottom)
    short = min(inside.width, inside.height)
    limit = kit.rule("LU_a")
    if geometry.to_um(short) / 2 > limit:
        side = "columns" if inside.width <= inside.height else "rows"
        raise ParameterError(
            f"{side} = {columns if side == 'columns' else rows}: the array's short side inside "
            f"its ntap ring is {geometry.to_um(short):g} um, and with that ring as the only well "
            f"tie every P+ diffusion must lie within the kit's LU.a of {limit:g} um of it, so "
            f"the short side may be at most {2 * limit:g} um")
