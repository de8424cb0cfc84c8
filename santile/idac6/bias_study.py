from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from santile import idac6
from santile.analysis import spice
from santile.analysis.sizing import FULL_SCALE, SINK, UNIT_CURRENT, mos
from santile.errors import ParameterError
from santile.layout.devices import MosSize, ResistorSize

CHUNK = 40                  # candidates a deck
SAMPLES = 40
SEED = 13
KAPPA = 1.85                # the kit's bend factor of its poly resistor models
POLY_SPACE = 0.18           # leg space of the kit's serpentine PCells, um


# CANDIDATES
@dataclass(frozen=True)
class Resistor:
    """A kit poly resistor from VBP to the IREF pin, which is VBC."""
    size: ResistorSize

    def describe(self):
        legs = f", {self.size.b + 1} legs of {self.size.l:g} um" if self.size.b else ""
        return f"{self.size.kind} {self.size.w:g} by {effective_length(self.size):.1f} um{legs}"

    @property
    def area(self):
        return self.size.w * effective_length(self.size)

    def lines(self, tag):
        size = self.size
        return [f"Iref_{tag} vbc_{tag} 0 {UNIT_CURRENT:g}",
                f"XR_{tag} vbp_{tag} vbc_{tag} 0 {size.kind} w={size.w:g}e-6 l={size.l:g}e-6 "
                f"b={size.b} m=1",
                *reference(tag)]


@dataclass(frozen=True)
class Replica:
    """A copy of M1 on VBP into an NMOS mirror, which sinks ratio copies from a diode-connected
    PMOS whose gate is VBC. The copy has no cascode, so a VBC stuck high cannot hold it off."""
    diode: MosSize
    ratio: int = 1

    def describe(self):
        return f"replica, diode {self.diode.w:g}/{self.diode.l:g} um at {self.ratio} uA"

    @property
    def area(self):
        return (idac6.SOURCE.w * idac6.SOURCE.l + (1 + self.ratio) * SINK.w * SINK.l
                + self.diode.w * self.diode.l)

    def lines(self, tag):
        t = tag
        return [f"Iref_{t} vbp_{t} 0 {UNIT_CURRENT:g}",
                *reference(t),
                f"Vbias_{t} vb_{t} 0 {{vdd}}",
                mos(f"XC_{t}", f"n_{t}", f"vbp_{t}", f"vb_{t}", f"vb_{t}", idac6.SOURCE),
                mos(f"XN0_{t}", f"n_{t}", f"n_{t}", "0", "0", SINK),
                *[mos(f"XN{k + 1}_{t}", f"vbc_{t}", f"n_{t}", "0", "0", SINK)
                  for k in range(self.ratio)],
                mos(f"XD_{t}", f"vbc_{t}", f"vbc_{t}", f"vb_{t}", f"vb_{t}", self.diode)]


def effective_length(size):
    """Length the kit's model takes for a serpentine of b bends, um."""
    return (size.b + 1) * size.l + (2 / KAPPA * (size.w + 0.006) + POLY_SPACE) * size.b


def reference(tag):
    """The reference unit on VBP and the unit with its switch on, drain at full scale."""
    t = tag
    return [mos(f"XR1_{t}", f"nr_{t}", f"vbp_{t}", "vdd", "vdd", idac6.SOURCE),
            mos(f"XR2_{t}", f"vbp_{t}", f"vbc_{t}", f"nr_{t}", "vdd", idac6.CASCODE),
            mos(f"XM1_{t}", f"s_{t}", f"vbp_{t}", "vdd", "vdd", idac6.SOURCE),
            mos(f"XM2_{t}", f"x_{t}", f"vbc_{t}", f"s_{t}", "vdd", idac6.CASCODE),
            mos(f"XSW_{t}", f"o_{t}", "0", f"x_{t}", "vdd", idac6.SWITCH),
            f"Vo_{t} o_{t} 0 {FULL_SCALE:g}"]


def check_candidates(candidates):
    if not candidates:
        raise ParameterError("no bias candidate to judge")
    for candidate in candidates:
        if not isinstance(candidate, (Resistor, Replica)):
            raise ParameterError(f"a bias candidate is a Resistor or a Replica, got {candidate!r}")
        if isinstance(candidate, Replica) and (not isinstance(candidate.ratio, int)
                                               or candidate.ratio < 1):
            raise ParameterError(f"replica ratio must be a whole number of at least 1, got "
                                 f"{candidate.ratio!r}")


# CONDITIONS
@dataclass(frozen=True)
class Condition:
    """Device and resistor conditions of one or more corners."""
    names: tuple
    process: str
    vdd: float
    temp: float
    res: str

    @property
    def name(self):
        return self.names[0]

    @property
    def point(self):
        return spice.Point(self.names, self.process, self.vdd, self.temp)


def conditions(corners):
    """Corners grouped by process, supply, temperature and resistor corner, in their first order."""
    groups = {}
    for corner in corners:
        groups.setdefault((corner.process, corner.vdd, corner.temp, corner.res), []).append(corner.name)
    return [Condition(tuple(names), *key) for key, names in groups.items()]


# FIGURES
@dataclass(frozen=True)
class Margins:
    m1: float           # V
    m2: float
    offset: float       # VBP - VBC, V
    current: float      # bias current beyond IREF, A

    @property
    def least(self):
        return min(self.m1, self.m2)


def devices(index):
    return {f"xm1_{index}": "pmos", f"xm2_{index}": "pmos"}


def simulate(candidates, condition, folder, chunk=CHUNK):
    """Margins of every candidate at one condition, a deck for each chunk of candidates."""
    check_candidates(candidates)
    results = []
    for start in range(0, len(candidates), chunk):
        part = candidates[start:start + chunk]
        netlist = [f".lib cornerRES.lib res_{condition.res}", "Vdd vdd 0 {vdd}"]
        probes, names = [], []
        for index, candidate in enumerate(part):
            netlist += candidate.lines(index)
            probes += spice.op_probes(devices(index))
            names += [f"v(vbp_{index})", f"v(vbc_{index})"]
            if isinstance(candidate, Replica):
                names.append(f"i(vbias_{index})")
        control = ["op", *(f"print {name}" for name in probes + names)]
        values = spice.run(netlist, control, condition.point, Path(folder) / f"part{start}",
                           probes + names, title=f"idac6 bias candidates at {condition.name}")
        for index, candidate in enumerate(part):
            figures = spice.op_figures(values, devices(index))
            current = -values[f"i(vbias_{index})"] if isinstance(candidate, Replica) else 0.0
            results.append(Margins(figures[f"xm1_{index}"].margin, figures[f"xm2_{index}"].margin,
                                   values[f"v(vbp_{index})"] - values[f"v(vbc_{index})"], current))
    return results


def sweep(candidates, corners, folder, workers=2):
    """{condition: [Margins of each candidate]} at every condition of the corners."""
    check_candidates(candidates)
    groups = conditions(corners)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        found = list(pool.map(lambda group: simulate(candidates, group,
                                                     Path(folder) / group.name), groups))
    return dict(zip(groups, found))


def worst(sweep_result, index, figure):
    """Least value of a figure of one candidate over the conditions, with the condition."""
    if not sweep_result:
        raise ParameterError("a sweep with no condition has no worst figure")
    return min(((figure(results[index]), condition) for condition, results in sweep_result.items()),
               key=lambda item: item[0])


def monte_carlo(candidates, folder, samples=SAMPLES, seed=SEED):
    """Least M1 and M2 margin of each candidate over mismatch samples at tt, as (m1, m2) in V.
    Every kit device and resistor carries the kit's mismatch."""
    check_candidates(candidates)
    if not isinstance(samples, int) or isinstance(samples, bool) or samples < 1:
        raise ParameterError(f"samples must be a whole number of at least 1, got {samples!r}")
    netlist = [".lib cornerRES.lib res_typ_mismatch", "Vdd vdd 0 {vdd}"]
    control = [f"setseed {seed}", f"let samples = {samples}"]
    for index, candidate in enumerate(candidates):
        netlist += candidate.lines(index)
        control += [f"let m1_{index} = vector(samples)", f"let m2_{index} = vector(samples)"]
    control += ["let index = 0", "while index < samples", "reset", "op"]
    for index in range(len(candidates)):
        for device in (1, 2):
            probe = f"@n.xm{device}_{index}.nsg13_lv_pmos"
            control.append(f"let m{device}_{index}[index] = abs({probe}[vds]) - abs({probe}[vdss])")
    control += ["let index = index + 1", "end"]
    expect = []
    for index in range(len(candidates)):
        for device in (1, 2):
            control += [f"let least_m{device}_{index} = vecmin(m{device}_{index})",
                        f"print least_m{device}_{index}"]
            expect.append(f"least_m{device}_{index}")
    tt = spice.Point(("tt",), "tt", 1.2, 27.0)
    values = spice.run(netlist, control, tt, folder, expect, title="idac6 bias candidates, mismatch",
                       library="mos_tt_mismatch")
    return [(values[f"least_m1_{index}"], values[f"least_m2_{index}"])
            for index in range(len(candidates))]


# KNEE OF THE OUTPUT CURRENT
COMPRESSION = 0.02          # the knee: output current 2 % under its value at the bias point
SWEEP_STEP = 0.0005         # V


def knee(vbc, current, source_drain, bias, compression=COMPRESSION):
    """M1's source-drain voltage where the output current, swept against VBC upward from its
    bias, first falls the given fraction under its value at the bias. Sequences in V and A."""
    arrays = [np.asarray(values, dtype=float) for values in (vbc, current, source_drain)]
    if any(array.ndim != 1 for array in arrays) or len({array.size for array in arrays}) != 1:
        raise ParameterError("a knee needs three sequences of equal length")
    vbc, current, source_drain = arrays
    if vbc.size < 3 or not all(np.isfinite(array).all() for array in arrays):
        raise ParameterError("a knee needs at least three finite points of the sweep")
    if not (np.diff(vbc) > 0).all():
        raise ParameterError("the sweep's VBC must rise at every point")
    if not vbc[0] <= bias <= vbc[-1]:
        raise ParameterError(f"the bias VBC of {bias:g} V lies outside the sweep")
    current = np.abs(current)
    start = float(np.interp(bias, vbc, current))
    below = np.nonzero((vbc > bias) & (current < start * (1 - compression)))[0]
    if below.size == 0:
        raise ParameterError(f"the current never falls {compression * 100:g} % under its value "
                             f"at the bias within the sweep")
    index = below[0]
    # straight line between the last point above the level and the first under it
    level = start * (1 - compression)
    fraction = (current[index - 1] - level) / (current[index - 1] - current[index])
    return float(source_drain[index - 1] + fraction * (source_drain[index] - source_drain[index - 1]))


def knee_check(candidate, condition, folder):
    """(margin of M1, its room to the knee) in V for one candidate: the margin from the operating
    point, the room from a .dc sweep of a second unit's output current against its own VBC."""
    check_candidates([candidate])
    netlist = [f".lib cornerRES.lib res_{condition.res}", "Vdd vdd 0 {vdd}", *candidate.lines(0),
               "Vk vk 0 0",
               mos("XK1", "ks", "vbp_0", "vdd", "vdd", idac6.SOURCE),
               mos("XK2", "kx", "vk", "ks", "vdd", idac6.CASCODE),
               mos("XKSW", "ko", "0", "kx", "vdd", idac6.SWITCH),
               f"Vko ko 0 {FULL_SCALE:g}"]
    probes = spice.op_probes(devices(0))
    control = ["op", *(f"print {name}" for name in probes), "print v(vbc_0)",
               f"dc vk 0 {condition.vdd:g} {SWEEP_STEP:g}", "wrdata sweep.txt i(vko) v(ks)"]
    values = spice.run(netlist, control, condition.point, folder, [*probes, "v(vbc_0)"],
                       title=f"idac6 bias knee at {condition.name}")
    figures = spice.op_figures(values, devices(0))
    vbc, current, source = read_sweep(Path(folder) / "sweep.txt")
    source_drain = condition.vdd - source
    bias = values["v(vbc_0)"]
    at_bias = float(np.interp(bias, vbc, source_drain))
    return figures["xm1_0"].margin, at_bias - knee(vbc, current, source_drain, bias)


def read_sweep(path):
    """Columns of an ngspice wrdata file of two vectors: x, first, x, second."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise spice.SimulationError(f"cannot read the sweep {path}: {error}") from None
    if data.shape[1] != 4 or data.shape[0] < 3:
        raise spice.SimulationError(f"{path} does not hold a sweep of two vectors")
    return data[:, 0], data[:, 1], data[:, 3]
