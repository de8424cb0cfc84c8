import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from santile.analysis import sizing, spice
from santile.analysis.sizing import steps
from santile.errors import ParameterError
from santile.geometry import require_positive
from santile.layout.devices import KINDS, MosSize
from santile.layout.primitives import MIRROR_CASCODE, MIRROR_UNIT, PAIR_UNIT  # noqa: F401

CASCODE = MIRROR_CASCODE
OUT = 0.4                                   # cascoded mirror output in its bench, V
MIRROR_OUT = 0.6                            # plain mirror output in its bench, V
OFFSETS = steps(-0.1, 0.5, 0.02)            # VBC under IN, V
VBC_OFFSET = 0.12                           # chosen by the study, in the Rout bench
CHUNK = 100                                 # candidates a deck
SERVO = 1e3                                 # servo slope, 1/V
DRAIN_ERROR = 0.005                         # servoed drain, V
SAMPLES = 200
SEED = 11
ROW_SAMPLES = 40                            # samples of a sigma row in signoff
GUARD = 2.0                                 # standard errors of a 40-sample sigma under the row
FARTHEST = 6                                # sigma
MC_FIGURES = ["mc_mean", "mc_sigma", "mc_far"]


# HAND FIGURES
def check_size(size):
    require_positive("unit w", size.w)
    require_positive("unit l", size.l)


def check_count(name, value):
    if not isinstance(value, int) or isinstance(value, bool) or value < 1:
        raise ParameterError(f"{name} must be a whole number of at least 1, got {value!r}")


def device_sigma(size, units, gm_over_id, mismatch):
    """sigma(I)/I of a saturated device of this many parallel units."""
    check_size(size)
    check_count("units", units)
    return sizing.unit_sigma(size, gm_over_id, mismatch) / math.sqrt(units)


def ratio_sigma(size, ratio, gm_over_id, mismatch):
    """sigma of the output over ratio times the input of a 1:ratio mirror of equal units."""
    check_count("ratio", ratio)
    return math.hypot(device_sigma(size, 1, gm_over_id, mismatch),
                      device_sigma(size, ratio, gm_over_id, mismatch))


def offset_sigma(size, units, gm_over_id, mismatch):
    """Input-referred offset sigma of two devices of this many units each, V."""
    return math.sqrt(2) * device_sigma(size, units, gm_over_id, mismatch) / gm_over_id


def design_sigma(limit, samples=ROW_SAMPLES, guard=GUARD):
    """Hand sigma that keeps a sigma taken from this many samples under the limit.

    A sample sigma of n samples has a relative standard error of about 1 / sqrt(2 (n - 1)), so
    a design at the limit itself would miss its row about half the time."""
    require_positive("limit", limit)
    check_count("samples", samples)
    if samples < 2:
        raise ParameterError(f"samples must be at least 2 for a sample sigma, got {samples}")
    if not isinstance(guard, (int, float)) or isinstance(guard, bool) or not 0 <= guard < 10:
        raise ParameterError(f"guard must be from 0 to 10 standard errors, got {guard!r}")
    return limit / (1 + guard / math.sqrt(2 * (samples - 1)))


# PROBLEMS
@dataclass(frozen=True)
class Bias:
    kind: str
    units: int              # units of one device, in parallel
    current: float          # one device, A
    drain: float = None     # drain held here with the gate servoed, V; None: diode-connected


@dataclass(frozen=True)
class Problem:
    name: str
    figure: str             # "ratio" or "offset"
    bias: Bias
    devices: tuple          # units of each device
    target: float           # sigma row's limit, relative for a ratio, V for an offset
    widths: tuple
    lengths: tuple

    @property
    def units(self):
        return sum(self.devices)

    @property
    def design(self):
        """The hand sigma the chosen size must meet."""
        return design_sigma(self.target)

    def sigma(self, size, gm_over_id, mismatch):
        if self.figure == "ratio":
            return ratio_sigma(size, self.devices[1] // self.devices[0], gm_over_id, mismatch)
        return offset_sigma(size, self.devices[0], gm_over_id, mismatch)


MIRROR = Problem("mirror", "ratio", Bias("pmos", 1, 1e-6), devices=(1, 4), target=0.010,
                 widths=steps(0.3, 8.0, 0.1),
                 lengths=(0.3, 0.5, 0.75, 1.0, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0, 6.0))
PAIR = Problem("pair", "offset", Bias("nmos", 2, 5e-6, drain=0.6), devices=(2, 2),
               target=3.0e-3, widths=steps(0.3, 10.0, 0.1),
               lengths=(0.13, 0.5, 0.75, 1.0, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0, 6.0))



# OPERATING POINTS
def mos(name, drain, gate, source, bulk, size, units=1):
    return (f"{name} {drain} {gate} {source} {bulk} {size.model} w={size.w:g}u l={size.l:g}u "
            f"ng=1 m={units}")


def bias_lines(size, bias, tag):
    """One device on its bias, diode-connected or with its drain held by a servo."""
    rail = "vdd" if bias.kind == "pmos" else "0"
    gate, drain = f"g_{tag}", f"d_{tag}"
    if bias.drain is None:
        source = (f"I_{tag} {gate} 0 {bias.current:g}" if bias.kind == "pmos"
                  else f"I_{tag} vdd {gate} {bias.current:g}")
        return [source, mos(f"XM_{tag}", gate, gate, rail, rail, size, bias.units)]
    return [*servo(tag, bias.kind, bias.current), mos(f"XM_{tag}", drain, gate, rail, rail,
                                                      size, bias.units)]


def servo(tag, kind, current):
    """Current source into the drain and a gate drive from the drain's error against node ref.

    The drive is bounded to the supply, because an unbounded one (a plain VCVS) lets the
    operating point settle with the gate hundreds of volts below ground and the drain at 0 V."""
    gate, drain = f"g_{tag}", f"d_{tag}"
    feed = (f"I_{tag} {drain} 0 {current:g}" if kind == "pmos"
            else f"I_{tag} vdd {drain} {current:g}")
    return [feed, f"B_{tag} {gate} 0 V = v(vdd)*(1 + tanh({SERVO:g}*(v({drain}) - v(ref))))/2"]


def simulate(sizes, bias, point, folder):
    """Operating point and |Vgs| of each size on the bias, from one ngspice run."""
    if bias.kind not in KINDS:
        raise ParameterError(f"bias kind must be one of {', '.join(KINDS)}, got {bias.kind!r}")
    netlist = ["Vdd vdd 0 {vdd}"]
    if bias.drain is not None:
        netlist.append(f"Vref ref 0 {bias.drain:g}")
    devices = {}
    for index, size in enumerate(sizes):
        netlist += bias_lines(size, bias, index)
        devices[f"xm_{index}"] = bias.kind
    nodes = ["v(vdd)"] + [f"v(g_{index})" for index in range(len(sizes))]
    if bias.drain is not None:
        nodes += [f"v(d_{index})" for index in range(len(sizes))]
    probes = spice.op_probes(devices)
    control = ["op", *(f"print {name}" for name in probes + nodes)]
    values = spice.run(netlist, control, point, folder, probes + nodes,
                       title=f"unit operating points at {point.name}")
    figures = spice.op_figures(values, devices)

    rows = []
    rail = values["v(vdd)"] if bias.kind == "pmos" else 0.0
    for index, size in enumerate(sizes):
        figure = figures[f"xm_{index}"]
        where = f"{folder}: {size.w:g}/{size.l:g} um"
        if abs(figure.ids / bias.current - 1) > 1e-3:
            raise spice.SimulationError(f"{where} carries {figure.ids:.4g} A, not "
                                        f"{bias.current:g} A")
        if bias.drain is not None and abs(values[f"v(d_{index})"] - bias.drain) > DRAIN_ERROR:
            raise spice.SimulationError(f"{where} has its drain at {values[f'v(d_{index})']:.4g} "
                                        f"V, not {bias.drain:g} V")
        rows.append((figure, abs(rail - values[f"v(g_{index})"])))
    return rows


def operating(sizes, bias, point, folder, workers=2):
    folder = Path(folder)
    chunks = [sizes[start:start + CHUNK] for start in range(0, len(sizes), CHUNK)]

    def job(item):
        number, chunk = item
        return simulate(chunk, bias, point, folder / f"{number:03d}")

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        done = list(pool.map(job, enumerate(chunks)))
    return [row for rows in done for row in rows]


def size_sensitivity(size, bias, point, folder, step=0.01):
    """(W/I dI/dW, L/I dI/dL) of a device at the gate and drain voltages its bias sets."""
    folder = Path(folder)
    figure, vgs = simulate([size], bias, point, folder / "bias")[0]
    rail, sign = ("vdd", -1) if bias.kind == "pmos" else ("0", 1)
    netlist = ["Vdd vdd 0 {vdd}", f"Vg g {rail} {sign * vgs:.9g}",
               f"Vd d {rail} {sign * figure.vds:.9g}"]
    sizes = [size, replace(size, w=size.w * (1 + step)), replace(size, l=size.l * (1 + step))]
    devices = {}
    for index, item in enumerate(sizes):
        netlist.append(mos(f"XM_{index}", "d", "g", rail, rail, item, bias.units))
        devices[f"xm_{index}"] = bias.kind
    probes = spice.op_probes(devices)
    values = spice.run(netlist, ["op", *(f"print {name}" for name in probes)], point,
                       folder / "steps", probes, title=f"size sensitivity at {point.name}")
    figures = spice.op_figures(values, devices)
    current = figures["xm_0"].ids
    return tuple((figures[f"xm_{index}"].ids / current - 1) / step for index in (1, 2))


# SEARCH
@dataclass(frozen=True)
class Candidate:
    size: MosSize
    gm_over_id: float
    vgs: float              # |Vgs|, V
    vdsat: float            # V
    sigma: float            # ratio (relative) or offset (V)
    area: float             # gate area of every unit of both devices, um2


def candidate(problem, size, figure, vgs, mismatch):
    gm_over_id = figure.gm / figure.ids
    return Candidate(size, gm_over_id, vgs, figure.vdsat,
                     problem.sigma(size, gm_over_id, mismatch),
                     problem.units * size.w * size.l)


def screen(problem, point, folder, mismatch, workers=2):
    sizes = [MosSize(problem.bias.kind, w=w, l=l) for l in problem.lengths for w in problem.widths]
    rows = operating(sizes, problem.bias, point, folder, workers)
    return [candidate(problem, size, figure, vgs, mismatch)
            for size, (figure, vgs) in zip(sizes, rows)]


def order(item):
    return (round(item.area, 9), item.sigma, item.size.l)


def least(candidates, target):
    """Least area that meets the target; equal areas go to the smaller sigma."""
    meeting = [item for item in candidates if item.sigma <= target]
    if not meeting:
        raise ParameterError(f"no candidate meets a sigma of {target:g}")
    return min(meeting, key=order)


def least_per_length(candidates, target):
    """{length: least-area candidate meeting the target, or None}"""
    lengths = sorted({item.size.l for item in candidates})
    result = {}
    for length in lengths:
        meeting = [item for item in candidates if item.size.l == length and item.sigma <= target]
        result[length] = min(meeting, key=order) if meeting else None
    return result


@dataclass
class Study:
    problem: Problem
    candidates: list
    chosen: Candidate


def search(problem, point, folder, mismatch=None, workers=2, mismatch_file=None):
    mismatch = mismatch or sizing.read_mismatch(problem.bias.kind, mismatch_file)
    candidates = screen(problem, point, folder, mismatch, workers)
    return Study(problem, candidates, least(candidates, problem.design))


# CASCODED MIRROR
DEVICES = ("input source", "input cascode", "output source", "output cascode")


def cascode_lines(source, cascode, offset, ratio, tag):
    return [f"Iin_{tag} in_{tag} 0 {MIRROR.bias.current:g}",
            mos(f"XM1A_{tag}", f"xa_{tag}", f"in_{tag}", "vdd", "vdd", source),
            mos(f"XM2A_{tag}", f"in_{tag}", f"vbc_{tag}", f"xa_{tag}", "vdd", cascode),
            f"Vbc_{tag} vbc_{tag} in_{tag} {-offset:g}",
            mos(f"XM1B_{tag}", f"xb_{tag}", f"in_{tag}", "vdd", "vdd", source, ratio),
            mos(f"XM2B_{tag}", "out", f"vbc_{tag}", f"xb_{tag}", "vdd", cascode, ratio)]


def cascode_point(source, cascode, offsets, point, folder, ratio=4):
    """{offset: {device: OperatingPoint}} at one point, OUT held at its bench voltage."""
    netlist = ["Vdd vdd 0 {vdd}", f"Vout out 0 {OUT:g}"]
    devices = {}
    for index, offset in enumerate(offsets):
        netlist += cascode_lines(source, cascode, offset, ratio, index)
        for name in ("xm1a", "xm2a", "xm1b", "xm2b"):
            devices[f"{name}_{index}"] = "pmos"
    probes = spice.op_probes(devices)
    control = ["op", *(f"print {name}" for name in probes)]
    values = spice.run(netlist, control, point, folder, probes,
                       title=f"cascoded mirror at {point.name}")
    figures = spice.op_figures(values, devices)
    return {offset: {device: figures[f"{name}_{index}"]
                     for device, name in zip(DEVICES, ("xm1a", "xm2a", "xm1b", "xm2b"))}
            for index, offset in enumerate(offsets)}


def cascode_sweep(source, points, folder, cascode=CASCODE, offsets=OFFSETS, workers=2):
    """{offset: {point name: {device: OperatingPoint}}}"""
    if cascode.w < source.w:
        raise ParameterError(f"cascode w = {cascode.w:g} um is under the source's "
                             f"{source.w:g} um")
    folder = Path(folder)

    def job(point):
        return cascode_point(source, cascode, offsets, point, folder / point.name)

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        done = dict(zip((point.name for point in points), pool.map(job, points)))
    return {offset: {name: done[name][offset] for name in done} for offset in offsets}


def least_margin(figures):
    """(margin, point name, device) of the device nearest triode at any point"""
    if not any(figures.values()):
        raise ParameterError("no point with devices to judge")
    return min((item.margin, name, device) for name, devices in figures.items()
               for device, item in devices.items())


def best_offset(sweep, names=None):
    """The offset with the widest least margin over the named points (every point if none
    are named); equal margins go to the smaller offset."""
    if not sweep:
        raise ParameterError("no VBC offset was simulated")
    if names is not None:
        sweep = {offset: {name: figures[name] for name in names}
                 for offset, figures in sweep.items()}
    return max(sweep, key=lambda offset: (least_margin(sweep[offset])[0], -offset))


def output_stack(devices):
    return devices["output source"].vdsat + devices["output cascode"].vdsat


def short_of_room(sweep, points):
    """Names of the points at which the output source and cascode need more than VDD - OUT
    for their Vdsat at every offset."""
    return [point.name for point in points
            if all(output_stack(figures[point.name]) > point.vdd - OUT
                   for figures in sweep.values())]


# MONTE CARLO
def check_samples(samples):
    if not isinstance(samples, int) or isinstance(samples, bool) or samples < 2:
        raise ParameterError(f"samples must be a whole number of at least 2, got {samples!r}")


def loop(samples, seed, figure):
    """control lines: figure of every sample into a vector, then its mean, sigma and the
    farthest sample from the mean"""
    return [f"setseed {seed}", f"let samples = {samples}", "let figure = vector(samples)",
            "let index = 0", "while index < samples", "reset", "op",
            f"let figure[index] = {figure}", "let index = index + 1", "end",
            "let mc_mean = mean(figure)", "let mc_sigma = sqrt(mean((figure - mc_mean)^2))",
            "let mc_far = vecmax(abs(figure - mc_mean))",
            "print mc_mean", "print mc_sigma", "print mc_far"]


def spread(values, where):
    """(mean, sigma) of a Monte Carlo run. A sample farther than FARTHEST sigma from the mean
    is taken for an operating point that settled on a wrong solution, and fails the run."""
    mean, sigma, far = values["mc_mean"], values["mc_sigma"], values["mc_far"]
    if not sigma > 0:
        raise spice.SimulationError(f"{where}: the samples do not spread (sigma {sigma:g})")
    if far > FARTHEST * sigma:
        raise spice.SimulationError(f"{where}: a sample lies {far / sigma:.1f} sigma from the "
                                    f"mean")
    return mean, sigma


def monte_carlo_ratio(size, point, folder, ratio=4, current=1e-6, samples=SAMPLES, seed=SEED):
    """(mean, sigma) of the output current over ratio times the input of a 1:ratio mirror,
    each unit its own instance, input on the current and output held at 0.6 V."""
    check_size(size)
    check_count("ratio", ratio)
    check_samples(samples)
    netlist = ["Vdd vdd 0 {vdd}", f"Iin in 0 {current:g}", f"Vout out 0 {MIRROR_OUT:g}",
               mos("XA", "in", "in", "vdd", "vdd", size)]
    netlist += [mos(f"XB{index}", "out", "in", "vdd", "vdd", size)
                for index in range(1, ratio + 1)]
    figure = f"i(vout)/{ratio * current:g}"
    values = spice.run(netlist, loop(samples, seed, figure), point, folder, MC_FIGURES,
                       title="mirror ratio mismatch", library=f"mos_{point.process}_mismatch")
    mean, sigma = spread(values, folder)
    return mean, sigma / mean


def monte_carlo_offset(size, point, folder, units=2, current=5e-6, drain=0.6, samples=SAMPLES,
                       seed=SEED):
    """(mean, sigma) of VGS(A) - VGS(B) in V, each device of this many unit instances
    carrying the current with its drain servoed to the given voltage."""
    check_size(size)
    check_count("units", units)
    check_samples(samples)
    netlist = ["Vdd vdd 0 {vdd}", f"Vref ref 0 {drain:g}"]
    for device in ("a", "b"):
        netlist += servo(device, "nmos", current)
        netlist += [mos(f"X{device}{index}", f"d_{device}", f"g_{device}", "0", "0", size)
                    for index in range(1, units + 1)]
    values = spice.run(netlist, loop(samples, seed, "v(g_a) - v(g_b)"), point, folder,
                       MC_FIGURES, title="pair offset mismatch",
                       library=f"mos_{point.process}_mismatch")
    return spread(values, folder)
