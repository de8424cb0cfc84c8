import math
from dataclasses import dataclass
from pathlib import Path

from santile.analysis import spice
from santile.analysis.sizing import mos
from santile.errors import ParameterError
from santile.layout import place, primitives
from santile.layout.place import Pattern

UNIT = primitives.MIRROR_UNIT
INPUT_CURRENT = 1e-6        # into the diode-connected input, A
OUTPUT_VOLTAGE = 0.6        # output held here, V
TT = spice.Point(("tt",), "tt", 1.2, 27.0)
PITCH = (6.89, 1.0)         # site pitch of the 1:4 mirror, um
SLOPE = 1.4e-4              # threshold gradient of the check, V/um


# NETLIST
def units(pattern, label):
    """Site positions along x (um from the array centre) of one device's units."""
    return [pattern.position(column, row)[0] for column, row in pattern.sites(label)]


def check_mirror(pattern, input, output):
    if not isinstance(pattern, Pattern):
        raise ParameterError(f"pattern must be a Pattern, got {type(pattern).__name__}")
    labels = pattern.labels()
    if sorted(labels) != sorted([input, output]):
        raise ParameterError(f"a mirror pattern must hold exactly the devices {input!r} "
                             f"(input) and {output!r} (output), got {', '.join(labels) or 'none'}")


def check_slope(slope):
    if not isinstance(slope, (int, float)) or isinstance(slope, bool) or not math.isfinite(slope):
        raise ParameterError(f"slope must be a finite number of V/um, got {slope!r}")
    if abs(slope) > 1e-2:
        raise ParameterError(f"slope = {slope:g} V/um is over 10 mV/um, far outside a small "
                             f"gradient")
    return float(slope)


def mirror_lines(pattern, slope, tag, input="A", output="B", unit=UNIT):
    """One copy of the mirror: every unit its own device and its own gate offset source,
    slope * x, so that a positive offset raises |Vth| of that unit."""
    t = tag
    lines = [f"Iin_{t} g_{t} 0 {INPUT_CURRENT:g}",
             f"Vin_{t} din_{t} g_{t} 0",
             f"Vout_{t} dout_{t} 0 {OUTPUT_VOLTAGE:g}"]
    for label, drain in ((input, f"din_{t}"), (output, f"dout_{t}")):
        for number, x in enumerate(units(pattern, label)):
            name = f"{label.lower()}{number}_{t}"
            lines += [f"Vg_{name} g_{name} g_{t} dc {slope * x + 0.0:.9g}",
                      mos(f"X{name}", drain, f"g_{name}", "vdd", "vdd", unit)]
    return lines


# NGSPICE
@dataclass(frozen=True)
class Simulated:
    ratio: float            # Iout / (n Iin) - 1 with the gradient
    baseline: float         # the same without it

    @property
    def error(self):
        """The gradient's own part of the ratio error."""
        return (1 + self.ratio) / (1 + self.baseline) - 1


def simulate(pattern, slopes, folder, input="A", output="B", unit=UNIT):
    """Ratio errors of the mirror at each slope, each copy against one without a gradient,
    all in one op."""
    check_mirror(pattern, input, output)
    slopes = [check_slope(slope) for slope in slopes]
    counts = pattern.counts()
    factor = counts[output] / counts[input]

    netlist = ["Vdd vdd 0 {vdd}"]
    for tag, slope in enumerate([0.0, *slopes]):
        netlist += mirror_lines(pattern, slope, tag, input, output, unit)
    names = []
    control = ["op"]
    for tag in range(len(slopes) + 1):
        control.append(f"let ratio_{tag} = i(vout_{tag}) / ({factor:g} * i(vin_{tag})) - 1")
        names.append(f"ratio_{tag}")
    control += [f"print {name}" for name in names]
    values = spice.run(netlist, control, TT, folder, names, title="mirror under a gradient")
    baseline = values["ratio_0"]
    return [Simulated(values[f"ratio_{tag}"], baseline) for tag in range(1, len(slopes) + 1)]


def unit_gm_over_id(pattern, folder, input="A", output="B", unit=UNIT):
    """gm/ID of the first input unit in the mirror without a gradient."""
    check_mirror(pattern, input, output)
    netlist = ["Vdd vdd 0 {vdd}", *mirror_lines(pattern, 0.0, 0, input, output, unit)]
    device = f"x{input.lower()}0_0"
    figures = spice.operating_points(netlist, {device: "pmos"}, TT, folder,
                                     title="mirror operating point")
    return figures[device].gm / figures[device].ids


# PLACER
def placer_error(pattern, slope, gm_over_id, input="A", output="B"):
    """The placer's ratio error: a unit's current falls by gm/ID times its threshold rise."""
    check_mirror(pattern, input, output)
    errors = place.device_errors(pattern, place.linear(-gm_over_id * check_slope(slope)))
    return errors[output] - errors[input]


@dataclass(frozen=True)
class Comparison:
    slope: float            # V/um
    placer: float           # ratio error
    ngspice: float          # ratio error, the gradient's own part
    baseline: float         # ngspice ratio error without a gradient

    @property
    def difference(self):
        """placer over ngspice less one"""
        return self.placer / self.ngspice - 1


def compare(pattern, slopes, folder, input="A", output="B", unit=UNIT):
    folder = Path(folder)
    gm_over_id = unit_gm_over_id(pattern, folder / "op", input, output, unit)
    simulated = simulate(pattern, slopes, folder / "gradient", input, output, unit)
    return gm_over_id, [Comparison(slope, placer_error(pattern, slope, gm_over_id, input, output),
                                   item.error, item.baseline)
                        for slope, item in zip(slopes, simulated)]


def patterns(pitch=PITCH):
    """The mirror's interdigitated pattern and one with the input at an end."""
    return {"interdigitated": place.interdigitate({"A": 1, "B": 4}, pitch=pitch),
            "input at an end": Pattern(((place.DUMMY, "A", "B", "B", "B", "B", place.DUMMY),),
                                       pitch)}
