import math
import numbers
import re
from dataclasses import dataclass
from pathlib import Path

from santile import idac6
from santile.analysis import spice
from santile.analysis.sizing import mos
from santile.errors import ParameterError
from santile.layout import place
from santile.layout.place import Pattern
from santile.measure.static import endpoint, worst

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build" / "netlist" / "idac6_array.spice"
CELL = "idac6_array"
REFERENCE = "REF"
PITCH = (3.89, 10.0)        # drawn site pitch of idac6_array, um
UNIT_CURRENT = 1e-6         # into the reference, A
TT = spice.Point(("tt",), "tt", 1.2, 27.0)
LINEAR = 1e-4               # threshold gradient, V/um
BOWL = 3.5e-7               # threshold bowl, V/um2; 1.98 mV at the farthest active site
GM_OVER_ID_LIMIT = 50.0     # /V, 1/UT at -40 C, which no MOS passes
TIE = 1e-12                 # LSB; figures this close are one value and the lowest code is taken

# AGREEMENT WITH NGSPICE
BIT_SPREAD = 0.15           # of the placer's largest bit error
WORST_RATIO = (0.8, 1.25)   # placer's worst DNL and INL over ngspice's
ODD_SPREAD = 0.02           # ngspice's odd part against the placer, of the largest bit or code


def pattern(pitch=PITCH):
    """The array's drawn arrangement: 4 by 16 active sites inside a ring of dummies."""
    return place.common_centroid(idac6.WEIGHTS, idac6.ARRAY_ROWS, idac6.ARRAY_COLUMNS,
                                 dummies="ring", pitch=pitch)


def gradients(linear=LINEAR, bowl=BOWL):
    """Threshold gradients of the check, V, as functions of x and y in um from the centre."""
    return {"linear x": place.linear(linear, 0.0), "linear y": place.linear(linear, 90.0),
            "linear 45 deg": place.linear(linear, 45.0), "bowl": place.quadratic(bowl)}


# CHECKS
def is_number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def check_weights(weights):
    """The bits of a binary-weighted array, least significant first, and their unit counts."""
    weights = place.check_counts(weights, "weights", "bit", "units")
    bits = {name: count for name, count in weights.items() if name != REFERENCE}
    if not bits:
        raise ParameterError(f"weights hold no bit besides the reference {REFERENCE!r}")
    order = sorted(bits, key=bits.get)
    expected = [2 ** k for k in range(len(order))]
    if [bits[name] for name in order] != expected:
        given = ", ".join(f"{name}:{bits[name]}" for name in order)
        raise ParameterError(f"weights of the bits must be {', '.join(map(str, expected))} "
                             f"units, once each, got {given}")
    return order, bits


def check_errors(errors, bits):
    """Relative current errors of the bits; the reference's error may be given and is dropped."""
    if not isinstance(errors, dict):
        raise ParameterError(f"errors must be a dict of bit to relative current error, "
                             f"got {errors!r}")
    unknown = [name for name in errors if name not in bits and name != REFERENCE]
    if unknown:
        raise ParameterError(f"errors: unknown bit {unknown[0]!r}; the bits are "
                             f"{', '.join(bits)} and {REFERENCE}")
    missing = [name for name in bits if name not in errors]
    if missing:
        raise ParameterError(f"errors: no error given for bit {missing[0]}")
    for name in bits:
        value = errors[name]
        if not is_number(value):
            raise ParameterError(f"errors[{name!r}] must be a finite number, got {value!r}")
        if value < -1:
            raise ParameterError(f"errors[{name!r}] = {value:g} is under -1, a negative current")
    return {name: float(errors[name]) for name in bits}


def check_gm_over_id(value):
    if not is_number(value) or value <= 0:
        raise ParameterError(f"gm_over_id must be a finite number above 0 /V, got {value!r}")
    if value > GM_OVER_ID_LIMIT:
        raise ParameterError(f"gm_over_id = {value:g} /V is over {GM_OVER_ID_LIMIT:g} /V, "
                             f"the ceiling 1/UT at -40 C")
    return float(value)


def check_thresholds(thresholds):
    if not isinstance(thresholds, dict) or not thresholds:
        raise ParameterError(f"thresholds must be a non-empty dict of name to gradient, "
                             f"got {thresholds!r}")
    for name, threshold in thresholds.items():
        if not isinstance(name, str) or not name:
            raise ParameterError(f"thresholds: a name must be a non-empty string, got {name!r}")
        if not callable(threshold):
            raise ParameterError(f"thresholds[{name!r}] must be a function of (x, y) in um, "
                                 f"got {threshold!r}")
    return thresholds


def check_pattern(pattern, weights):
    if not isinstance(pattern, Pattern):
        raise ParameterError(f"pattern must be a Pattern, got {type(pattern).__name__}")
    counts = pattern.counts()
    if counts != dict(weights):
        given = ", ".join(f"{label}:{count}" for label, count in counts.items())
        wanted = ", ".join(f"{label}:{count}" for label, count in weights.items())
        raise ParameterError(f"pattern holds {given or 'dummies only'}, not the weights "
                             f"{wanted}")
    return pattern


# TRANSFER
@dataclass(frozen=True)
class Linearity:
    bits: tuple             # least significant first
    currents: tuple         # I(code) in units, codes 0 to 2^n - 1
    lsb: float              # endpoint LSB, units
    dnl: dict               # code: LSB, for the step from code - 1 to code
    inl: dict               # code: LSB

    @property
    def worst_dnl(self):
        return worst(self.dnl, TIE)

    @property
    def worst_inl(self):
        # I(full - c) = I(full) - I(c), so INL(full - c) = -INL(c) and the worst INL always
        # ties with its complement code; the lower code is the one given
        return worst(self.inl, TIE)


def linearity(errors, weights=idac6.WEIGHTS):
    """Endpoint DNL and INL of a binary-weighted DAC whose bit b carries n_b (1 + eps_b) units.

    The reference unit sets the bias of every unit, so its error scales every code alike. That
    is a gain error, which the endpoint line takes out, and the reference is left out here."""
    order, bits = check_weights(weights)
    errors = check_errors(errors, bits)
    loads = [bits[name] * (1 + errors[name]) for name in order]
    codes = range(2 ** len(order))
    currents = tuple(math.fsum(load for k, load in enumerate(loads) if code >> k & 1)
                     for code in codes)
    full = codes[-1]
    span = currents[full] - currents[0]
    if not span > 0:
        raise ParameterError(f"errors leave a full-scale current of {span:g} units; the "
                             f"endpoint LSB needs one above 0")
    lsb, dnl, inl = endpoint(currents)
    return Linearity(tuple(order), currents, lsb, dnl, inl)


# PLACER
def threshold_errors(pattern, threshold, gm_over_id):
    """Relative current error of each device under a threshold gradient (V, |Vth| raised where
    positive): to first order a unit's current falls by gm/ID times its threshold rise."""
    if not isinstance(pattern, Pattern):
        raise ParameterError(f"pattern must be a Pattern, got {type(pattern).__name__}")
    gm_over_id = check_gm_over_id(gm_over_id)
    shifts = place.device_errors(pattern, threshold)
    return {label: -gm_over_id * shift for label, shift in shifts.items()}


@dataclass(frozen=True)
class Bit:
    name: str
    units: int
    offset: tuple           # centroid (x, y) from the array centre, um
    threshold: float        # mean threshold rise over the bit's sites, V
    error: float            # relative current error


@dataclass(frozen=True)
class Report:
    bits: tuple             # Bit rows, the reference last
    linearity: Linearity

    def errors(self):
        return {bit.name: bit.error for bit in self.bits}

    def text(self):
        header = ["bit", "units", "dx (um)", "dy (um)", "dVth (mV)", "error (ppm)"]
        lines = [[bit.name, str(bit.units), f"{bit.offset[0]:+.3f}", f"{bit.offset[1]:+.3f}",
                  f"{bit.threshold * 1e3:+.4f}", f"{bit.error * 1e6:+.1f}"] for bit in self.bits]
        widths = [max(len(cell) for cell in column) for column in zip(header, *lines)]
        text = ["  ".join(cell.rjust(width) for cell, width in zip(row, widths))
                for row in [header, *lines]]
        dnl_code, dnl = self.linearity.worst_dnl
        inl_code, inl = self.linearity.worst_inl
        text.append(f"worst DNL {dnl:+.3e} LSB at code {dnl_code}, worst INL {inl:+.3e} LSB "
                    f"at code {inl_code}")
        return "\n".join(text)


def report(pattern, threshold, gm_over_id, weights=idac6.WEIGHTS):
    """Each device's centroid offset, threshold rise and current error, and the worst DNL and
    INL of the bits' errors."""
    order, _ = check_weights(weights)
    check_pattern(pattern, weights)
    shifts = place.device_errors(pattern, threshold)
    errors = threshold_errors(pattern, threshold, gm_over_id)
    names = [*order, *(name for name in weights if name not in order)]
    bits = tuple(Bit(name, weights[name], pattern.centroid_offset(name), shifts[name],
                     errors[name]) for name in names)
    return Report(bits, linearity(errors, weights))


# NETLIST
@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    parameters: dict        # name: text as written


def read_array(path=NETLIST, cell=CELL):
    """Pins and MOS devices of the array's subcircuit in a schematic netlist."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"cannot read the array netlist {path}: {error.strerror}; "
                             f"make netlist writes it") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    pins, devices, inside = None, [], False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            pins, inside = [word.upper() for word in words[2:]], True
        elif keyword == ".ends" and inside:
            break
        elif inside and keyword[0] in "mx":
            devices.append(parse_device(words, path))
        elif inside and not keyword.startswith("."):
            raise ParameterError(f"{path}: {cell} holds {words[0]}, which is not a MOS device")
    if pins is None:
        raise ParameterError(f"{path} holds no .subckt {cell}")
    if not devices:
        raise ParameterError(f"{path}: .subckt {cell} holds no device")
    return pins, devices


def parse_device(words, path):
    nodes = [word for word in words[1:] if "=" not in word]
    if len(nodes) != 5:
        raise ParameterError(f"{path}: {words[0]} has {len(nodes)} nodes and model; a MOS needs "
                             f"drain, gate, source, bulk and model")
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            parameters[key.lower()] = value
    drain, gate, source, bulk, model = nodes
    return Device(words[0], drain.upper(), gate.upper(), source.upper(), bulk.upper(),
                  model.lower(), parameters)


def length(text, what):
    match = re.fullmatch(r"([0-9.eE+-]+)u", text or "")
    if not match:
        raise ParameterError(f"{what} = {text!r} is not a length in um (such as 0.7u)")
    return float(match.group(1))


def check_size(device, size, role):
    w = length(device.parameters.get("w"), f"{device.name} w")
    l = length(device.parameters.get("l"), f"{device.name} l")
    copies = device.parameters.get("m", "1")
    if device.model != size.model or not math.isclose(w, size.w) or not math.isclose(l, size.l):
        raise ParameterError(f"{device.name} is {device.model} {w:g}/{l:g} um; {role} of the "
                             f"reference is {size.model} {size.w:g}/{size.l:g} um")
    if copies != "1" or device.parameters.get("ng", "1") != "1":
        raise ParameterError(f"{device.name} has m={copies} ng={device.parameters.get('ng')}; "
                             f"every unit must be one device of one finger")


def units_by_bit(devices, weights=idac6.WEIGHTS):
    """Each bit's (M1, M2) pairs: M1 on VBP, its drain the source of an M2 on VBC whose drain is
    the bit's pin. The pairs of a bit are in the order of M1's name."""
    cascodes = {device.source: device for device in devices if device.gate == "VBC"}
    found = {name: [] for name in weights}
    for device in sorted(devices, key=lambda device: natural(device.name)):
        if device.gate != "VBP":
            continue
        cascode = cascodes.get(device.drain)
        if cascode is None:
            raise ParameterError(f"{device.name}: no cascode on VBC has its source on "
                                 f"{device.drain}")
        bit = next((name for name in weights if name.upper() == cascode.drain), None)
        if bit is None:
            raise ParameterError(f"{cascode.name} drains into {cascode.drain}, which is no bit "
                                 f"of {', '.join(weights)}")
        check_size(device, idac6.SOURCE, "M1")
        check_size(cascode, idac6.CASCODE, "M2")
        found[bit].append((device, cascode))
    for name, count in weights.items():
        if len(found[name]) != count:
            raise ParameterError(f"the netlist holds {len(found[name])} units of {name}, not "
                                 f"{count}")
    return found


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name.upper())]


def gate_offsets(pattern, units, threshold):
    """Threshold rise of each M1, V: a bit's units on that bit's sites in the pattern, in any
    order, since only the sum of a bit counts."""
    offsets = {}
    for bit, pairs in units.items():
        sites = pattern.sites(bit)
        if len(sites) != len(pairs):
            raise ParameterError(f"pattern holds {len(sites)} sites of {bit} and the netlist "
                                 f"{len(pairs)} units")
        for (source, _), site in zip(pairs, sites):
            offsets[source.name] = threshold(*pattern.position(*site)) + 0.0
    return offsets


def node(net, pins, tag):
    if net in pins:
        return pins[net]
    return f"{net.lower()}_{tag}"


def array_lines(devices, offsets, weights, tag):
    """One copy of the array: every bit and the reference pin held at VBP by its own source
    through its own sense source, and each M1 gate on its own source of its threshold rise
    above VBP. A raised PMOS gate lowers VSG, which is what a rise of |Vth| does."""
    pins = {"VDD": "vdd", "VSS": "0", "VBP": "bias", "VBC": "vbc",
            **{name.upper(): f"{name.lower()}_{tag}" for name in weights}}
    lines = []
    for name in weights:
        pin = f"{name.lower()}_{tag}"
        lines += [f"Ed_{pin} h_{pin} 0 bias 0 1", f"Vd_{pin} {pin} h_{pin} 0"]
    for device in devices:
        gate = node(device.gate, pins, tag)
        name = f"x{device.name.lower()}_{tag}"
        if device.name in offsets:
            gate = f"g_{device.name.lower()}_{tag}"
            lines.append(f"Vg_{device.name.lower()}_{tag} {gate} bias dc "
                         f"{offsets[device.name]:.9g}")
        settings = " ".join(f"{key}={value}" for key, value in device.parameters.items())
        lines.append(f"{name} {node(device.drain, pins, tag)} {gate} "
                     f"{node(device.source, pins, tag)} {node(device.bulk, pins, tag)} "
                     f"{device.model} {settings}")
    return lines


def reference_lines():
    """M1 and M2 as kit devices free of mismatch, the cascode's drain on the gate of M1, so
    that array drains held at VBP copy its operating point.

    Every copy takes VBP through a buffer. With the copies on the reference's own node, their
    gate leakage lowered the unit current by 0.2 %, and one gate of the last copy sat 0.4 uV
    off its offset source, an error of up to 50 ppm in that unit that moved with the solver's
    tolerances."""
    return ["Vdd vdd 0 {vdd}",
            f"Iref vbp 0 {UNIT_CURRENT:g}",
            mos("XR1", "r", "vbp", "vdd", "vdd", idac6.SOURCE) + " mm_ok=0",
            mos("XR2", "vbp", "vbc", "r", "vdd", idac6.CASCODE) + " mm_ok=0",
            "Ebias bias 0 vbp 0 1",
            f"Vbc vbc bias {-idac6.VBC_OFFSET:g}"]


# NGSPICE
@dataclass(frozen=True)
class Simulated:
    source: spice.OperatingPoint     # M1 of a unit without a gradient
    cascode: spice.OperatingPoint    # its M2
    baseline: dict                   # bit: current without a gradient, A
    currents: dict                   # gradient: {bit: current, A}

    @property
    def gm_over_id(self):
        """gm/ID of M1, /V"""
        return self.source.gm / self.source.ids

    @property
    def cascode_loss(self):
        """The share of M1's gm that the cascode gives away: a rise of the unit current lifts
        M1's drain by I / (gm + gmb + gds) of M2, so the unit's transconductance is
        gm1 / (1 + gds1 / (gm2 + gmb2 + gds2))."""
        return self.source.gds / (self.cascode.gm + self.cascode.gmb + self.cascode.gds)

    def errors(self, name):
        """Each bit's relative current change under one gradient."""
        return {bit: self.currents[name][bit] / self.baseline[bit] - 1 for bit in self.baseline}


def simulate(pattern, thresholds, folder, netlist=NETLIST, weights=idac6.WEIGHTS):
    """Bit currents of one copy of the array without a gradient and one copy under each
    threshold gradient, all in one op, and the operating point of a unit in the copy without."""
    check_weights(weights)
    check_pattern(pattern, weights)
    thresholds = check_thresholds(thresholds)
    _, devices = read_array(netlist)
    units = units_by_bit(devices, weights)

    lines = reference_lines()
    names = [None, *thresholds]
    for tag, name in enumerate(names):
        offsets = gate_offsets(pattern, units, thresholds[name] if name else lambda x, y: 0.0)
        lines += array_lines(devices, offsets, weights, tag)
    source, cascode = units[next(iter(weights))][0]
    probed = {f"x{source.name.lower()}_0": "pmos", f"x{cascode.name.lower()}_0": "pmos"}
    probes = spice.op_probes(probed)
    control = ["op"]
    expect = []
    for tag in range(len(names)):
        for bit in weights:
            vector = f"i_{bit.lower()}_{tag}"
            control += [f"let {vector} = i(vd_{bit.lower()}_{tag})", f"print {vector}"]
            expect.append(vector)
    control += [f"print {probe}" for probe in probes]
    values = spice.run(lines, control, TT, folder, [*expect, *probes],
                       title="idac6 array under threshold gradients")

    figures = spice.op_figures(values, probed)
    currents = [{bit: values[f"i_{bit.lower()}_{tag}"] for bit in weights}
                for tag in range(len(names))]
    for tag, bits in enumerate(currents):
        for bit, current in bits.items():
            if not current > 0:
                raise spice.SimulationError(f"{folder}: {bit} of copy {tag} carries "
                                            f"{current:.3g} A out of the array")
    return Simulated(*(figures[device] for device in probed), currents[0],
                     {name: currents[tag] for tag, name in enumerate(names) if name})


# COMPARISON
@dataclass(frozen=True)
class Comparison:
    """The placer's report of one gradient beside ngspice's bit errors under that gradient and
    under its reverse. The half difference of the two is ngspice's part of odd order in the
    gradient, the first-order figure the placer makes; the half sum is the even part, which
    the placer leaves out."""
    name: str
    placer: Report
    ngspice: dict           # bit: relative current error under the gradient
    reversed: dict          # the same under the gradient reversed

    @property
    def linearity(self):
        return linearity(self.ngspice, self.weights)

    @property
    def weights(self):
        return {bit.name: bit.units for bit in self.placer.bits}

    def odd(self):
        return {bit: (self.ngspice[bit] - self.reversed[bit]) / 2 for bit in self.ngspice}

    def even(self):
        return {bit: (self.ngspice[bit] + self.reversed[bit]) / 2 for bit in self.ngspice}

    def bit_spread(self, errors):
        """Largest difference of a bit's error from the placer's, over the placer's largest."""
        placer = self.placer.errors()
        largest = max(abs(value) for value in placer.values())
        return max(abs(placer[bit] - errors[bit]) for bit in placer) / largest

    def code_spread(self, errors):
        """Largest difference of DNL and of INL at any code from the placer's, each over the
        placer's worst."""
        placer = self.placer.linearity
        other = linearity(errors, self.weights)
        return max(max(abs(getattr(placer, kind)[code] - getattr(other, kind)[code])
                       for code in getattr(placer, kind))
                   / abs(worst(getattr(placer, kind), TIE)[1])
                   for kind in ("dnl", "inl"))

    def ratios(self):
        """Placer's worst DNL and worst INL over ngspice's, signs kept."""
        placer, other = self.placer.linearity, self.linearity
        return (placer.worst_dnl[1] / other.worst_dnl[1],
                placer.worst_inl[1] / other.worst_inl[1])

    def misses(self):
        """Every limit of the agreement that is not met, in words."""
        found = []
        spread = self.bit_spread(self.ngspice)
        if not spread <= BIT_SPREAD:
            found.append(f"{self.name}: a bit differs from the placer by {spread:.1%} of the "
                         f"largest error, over {BIT_SPREAD:.0%}")
        for kind, ratio in zip(("DNL", "INL"), self.ratios()):
            if not WORST_RATIO[0] <= ratio <= WORST_RATIO[1]:
                found.append(f"{self.name}: placer over ngspice worst {kind} is {ratio:.3f}, "
                             f"outside {WORST_RATIO[0]:g} to {WORST_RATIO[1]:g}")
        odd = self.odd()
        for what, spread in (("bit", self.bit_spread(odd)), ("code", self.code_spread(odd))):
            if not spread <= ODD_SPREAD:
                found.append(f"{self.name}: the odd part differs from the placer by "
                             f"{spread:.2%} of the largest at a {what}, over {ODD_SPREAD:.0%}")
        return found


def compare(pattern, thresholds, folder, netlist=NETLIST, weights=idac6.WEIGHTS):
    """The ngspice run and, for each gradient, the placer's report at the simulated gm/ID
    beside ngspice's errors under the gradient and under its reverse."""
    thresholds = check_thresholds(thresholds)
    both = {**thresholds, **{f"{name} reversed": reverse(threshold)
                             for name, threshold in thresholds.items()}}
    simulated = simulate(pattern, both, folder, netlist, weights)
    return simulated, [Comparison(name, report(pattern, threshold, simulated.gm_over_id, weights),
                                  simulated.errors(name), simulated.errors(f"{name} reversed"))
                       for name, threshold in thresholds.items()]


def reverse(threshold):
    return lambda x, y: -threshold(x, y)
