import re
from dataclasses import dataclass
from pathlib import Path

from santile.analysis import spice
from santile.errors import ParameterError, SimulationError
from santile.idac6 import SWITCH, benches
from santile.measure import edges, settle, spectrum

CELLS = ("idac6_array", "idac6_bias", "idac6_switches", "idac6_drivers")
STUDIED_BITS = (0, benches.BITS - 1)
RAIL = 0.75                 # V, the gate high level of the reduced-swing candidates


# CORNER HEADER
def header(corner, models, mismatch=False, seed=1):
    """Model lines as the sign-off writes them; a corner's cap follows its res."""
    tag = "_mismatch" if mismatch else ""
    return [f"* {corner.name}{f' sample {seed}' if mismatch else ''}",
            f".lib {models}/cornerMOSlv.lib mos_{corner.process}{tag}",
            f".lib {models}/cornerRES.lib res_{corner.res}{tag}",
            f".lib {models}/cornerCAP.lib cap_{corner.res}{tag}",
            f".option seed={seed}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]


def bench_body(deck):
    """A bench deck less its title line and its own model and supply lines."""
    lines = deck.splitlines()[1:]
    return [line for line in lines
            if not line.startswith(".lib") and not line.startswith(".param vdd")]


# NETLIST EDITS
def read_cells(folder):
    """The extracted netlists of the sign-off run, by cell."""
    cells = {}
    for name in CELLS:
        path = Path(folder) / f"{name}.spice"
        if not path.is_file():
            raise ParameterError(f"no extracted {name} in {folder}; run the sign-off first")
        text = path.read_text()
        if not re.search(rf"(?im)^\.subckt {name} ", text):
            raise ParameterError(f"{path} holds no .subckt {name}")
        cells[name] = text
    return cells


PULLUP = re.compile(r"(?m)^X\S+ (?:[ab]m(\d+) G[PN]\1 VDD|VDD G[PN](\d+) [ab]m\2) VDD .*$")


def pullups_on_rail(drivers, rail="VGH", bits=benches.BITS):
    """The NOR pull-ups, whose gates are on the other switch gate, take their supply from the
    rail, which becomes the first port. Extraction writes some of them drain first."""
    moved = {}

    def move(match):
        bit = match.group(1) or match.group(2)
        moved[bit] = moved.get(bit, 0) + 1
        # the first VDD is the supply terminal in either order, the last the bulk
        return match.group(0).replace(" VDD ", f" {rail} ", 1)

    text = PULLUP.sub(move, drivers)
    missing = [str(bit) for bit in range(bits) if moved.get(str(bit), 0) < 2]
    if missing:
        raise ParameterError(f"the drivers hold no pair of NOR pull-ups for bit "
                             f"{', '.join(missing)}")
    text, count = re.subn(r"(?im)^(\.subckt idac6_drivers) VDD", rf"\1 {rail} VDD", text)
    if count != 1:
        raise ParameterError("the drivers netlist has no .subckt idac6_drivers VDD line")
    return text


SWITCH_DEVICE = re.compile(r"(?m)^(X\S+ OUT[PN] G[PN](\d+) X\2) VDD (sg13_lv_pmos .*)$")


def scale_pullups(drivers, factor):
    """The NOR pull-ups gated by the other switch gate made factor times as wide."""
    def scale(match):
        return re.sub(r" w=([\d.]+)u", lambda width: f" w={float(width.group(1)) * factor:.4g}u",
                      match.group(0))

    text, count = PULLUP.subn(scale, drivers)
    if count == 0:
        raise ParameterError("the drivers hold no NOR pull-up")
    return text


def switch_width(switches, width):
    def narrow(match):
        return f"{match.group(1)} VDD " + re.sub(r" w=[\d.]+u", f" w={width:g}u", match.group(3))

    text, count = SWITCH_DEVICE.subn(narrow, switches)
    if count == 0:
        raise ParameterError("the switches hold no switch device")
    return text


def wells_on_x(switches):
    text, count = SWITCH_DEVICE.subn(lambda match: f"{match.group(1)} X{match.group(2)} "
                                     f"{match.group(3)}", switches)
    if count == 0:
        raise ParameterError("the switches hold no switch device")
    return text


# ADDED DEVICES
# Each takes the deck's net names: a function of VDD, VSS, VBC, X<k>, GP<k> and GN<k>.
def inverter_subcircuits(bits=benches.BITS):
    lines = []
    for bit in range(bits):
        lines += [f".subckt handover_inverter{bit} y a vdd vss",
                  f"XN y a vss vss sg13_lv_nmos w={0.3 * 2 ** bit:g}u l=0.13u ng=1 m=1",
                  f"XP y a vdd vdd sg13_lv_pmos w={0.6 * 2 ** bit:g}u l=0.13u ng=1 m=1",
                  ".ends"]
    return lines


def cancelling_dummies(net, bits=benches.BITS, width=SWITCH.w / 2):
    """A half-width dummy switch for every unit switch, source and drain on X, its gate driven by
    an inverted copy of that switch's gate."""
    lines = []
    for bit in range(bits):
        for side in ("GP", "GN"):
            copy = f"{net(side)}{bit}_inverted"
            lines.append(f"XI{side}{bit} {copy} {net(side)}{bit} {net('VDD')} {net('VSS')} "
                         f"handover_inverter{bit}")
            for unit in range(2 ** bit):
                lines.append(f"XD{side}{bit}_{unit} {net('X')}{bit} {copy} {net('X')}{bit} "
                             f"{net('VDD')} sg13_lv_pmos w={width:g}u l={SWITCH.l:g}u ng=1 m=1")
    return lines


def x_capacitors(net, width=8.0, length=1.1, bits=benches.BITS):
    """One PMOS capacitor for every unit: gate on X, source, drain and NWell on VDD."""
    return [f"XC{bit}_{unit} {net('VDD')} {net('X')}{bit} {net('VDD')} {net('VDD')} "
            f"sg13_lv_pmos w={width:g}u l={length:g}u ng=1 m=1"
            for bit in range(bits) for unit in range(2 ** bit)]


def vbc_capacitor(net, width=20.0, length=5.0):
    """An NMOS capacitor with its gate on VBC, drain, source and bulk on VSS."""
    return [f"XCV {net('VSS')} {net('VBC')} {net('VSS')} {net('VSS')} sg13_lv_nmos "
            f"w={width:g}u l={length:g}u ng=1 m=1"]


def rail_source(net, volts=RAIL):
    return [f"Vrail {net('VGH')} 0 {volts:g}"]


# CANDIDATES
@dataclass(frozen=True)
class Candidate:
    key: str
    title: str
    switches: tuple = ()        # edits of the extracted switch netlist, in order
    drivers: tuple = ()
    added: tuple = ()           # functions of the deck's net names, each giving device lines
    subcircuits: tuple = ()
    rail: bool = False
    unit_width: float = SWITCH.w
    wells_on_x: bool = False
    gate_area: float = 0.0      # um2 of gate added (negative where a candidate removes some)

    def cells(self, extracted):
        switches, drivers = extracted["idac6_switches"], extracted["idac6_drivers"]
        for edit in self.switches:
            switches = edit(switches)
        for edit in self.drivers:
            drivers = edit(drivers)
        return [extracted["idac6_array"], extracted["idac6_bias"], switches, drivers,
                *self.subcircuits]

    def devices(self, net):
        lines = []
        for add in self.added:
            lines += add(net)
        return lines


def bench_nets(name):
    """Net names of the driver and bias benches."""
    return name.lower()


def macro_nets(name):
    return "IREF" if name == "VBC" else name


# DECKS
def driver_deck(candidate, extracted, corner, models, deck):
    """The driver bench with the candidate's cells, replica switches and added devices."""
    body = bench_body(deck)
    replica = f"sg13_lv_pmos w={candidate.unit_width:g}u l={SWITCH.l:g}u ng=1 m=1"
    found = False
    for index, line in enumerate(body):
        match = re.match(r"^(XR[PN](\d+) \S+ \S+ \S+) vdd sg13_lv_pmos .*$", line)
        if match:
            bulk = f"rx{match.group(2)}" if candidate.wells_on_x else "vdd"
            body[index] = f"{match.group(1)} {bulk} {replica}"
            found = True
        elif candidate.rail and line.startswith("xdrivers vdd "):
            body[index] = line.replace("xdrivers vdd ", "xdrivers vgh vdd ", 1)
    if not found:
        raise ParameterError("the driver bench has no replica switches")
    added = candidate.devices(bench_nets)
    if candidate.rail:
        added += rail_source(bench_nets)
    return [*header(corner, models), *candidate.cells(extracted), *added, *body]


def schematic_top(netlist):
    """The macro's own subcircuit, as xschem wires it from the cells' symbols."""
    found = re.search(r"(?ims)^\.subckt idac6 .*?^\.ends\b", netlist)
    if not found:
        raise ParameterError("the macro's schematic netlist holds no .subckt idac6")
    lines = found.group(0).splitlines()
    if not any(line.startswith("xdrivers VDD ") for line in lines):
        raise ParameterError("the macro's schematic has no xdrivers VDD instance")
    return lines


def macro_subcircuit(candidate, top):
    """The macro's schematic subcircuit with the candidate's added devices inside."""
    lines = [line.replace("xdrivers VDD ", "xdrivers VGH VDD ", 1) if candidate.rail else line
             for line in top[:-1]]
    lines += candidate.devices(macro_nets)
    if candidate.rail:
        lines += rail_source(macro_nets)
    return [*lines, top[-1]]


def macro_deck(candidate, extracted, top, corner, models, deck):
    """A macro bench (settle or sine) on the schematic's macro built from the extracted cells."""
    return [*header(corner, models), *candidate.cells(extracted),
            *macro_subcircuit(candidate, top), *bench_body(deck)]


def bias_deck(candidate, extracted, corner, models, deck, seed):
    """The bias bench on one mismatch sample. Its gates are bench sources, and the added devices
    carry no DC current, so only the edits of the cells reach it."""
    return [*header(corner, models, mismatch=True, seed=seed), *candidate.cells(extracted),
            *bench_body(deck)]


# FIGURES
def driver_figures(path, bits=benches.BITS, studied=STUDIED_BITS):
    """For each studied bit, the deepest dip of X, the least pair current and the least
    crossing margin over its two edges; then the skew and spread of all bits."""
    values = edges.figures(path, bits)
    found = {}
    for bit in studied:
        pair = [values[f"{name}_b{bit}_{edge}"] for name in ("x_dip_mv", "pair_pct",
                "cross_margin_mv") for edge in edges.EDGES]
        found[f"x_dip_mv_b{bit}"] = max(pair[0:2])
        found[f"pair_pct_b{bit}"] = min(pair[2:4])
        found[f"cross_margin_mv_b{bit}"] = min(pair[4:6])
    for name in ("skew_ps", "spread_ps", "x_rise_mv", "pair_pct", "cross_margin_mv"):
        found[name] = values[name]
    return found


def carry_figures(path):
    """The worse edge's settling, OUTP's largest excursion and each edge's glitch charge."""
    values = settle.figures(path, benches.CARRY)
    peaks = [values["peak_mv_up"], values["peak_mv_down"]]
    return {"settle_ns": values["settle_ns"],
            "peak_mv": max(peaks, key=abs),
            "glitch_fc_up": values["glitch_fc_up"],
            "glitch_fc_down": values["glitch_fc_down"]}


def sine_figures(path):
    values = spectrum.figures(path, benches.SINE)
    return {name: values[name] for name in ("sfdr_dbc", "hd2_dbc", "hd3_dbc", "sine_supply_ua")}


def least(samples):
    """The least of each margin over the samples, with the sample that gave it."""
    if not samples:
        raise SimulationError("no mismatch samples to judge")
    found = {}
    for name in samples[0][1]:
        seed, value = min(((seed, values[name]) for seed, values in samples),
                          key=lambda item: item[1])
        found[name] = (value, seed)
    return found
