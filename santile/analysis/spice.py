import math
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from santile import kit as kits
from santile.errors import ParameterError, SimulationError

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "idac6.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RC_CORNERS = ("typ", "bcs", "wcs")     # the kit's resistor corners; a corner without res is typ
MODELS = {"pmos": "sg13_lv_pmos", "nmos": "sg13_lv_nmos"}
FIELDS = ("ids", "vds", "gm", "gmb", "gds", "vth", "vdss", "gjd", "gjs")

VALUE = re.compile(r"^(\S+) = (\S+)$")
# ngspice -b exits 0 after these, so the log is the verdict. Warnings inside gmin or source
# stepping (a singular matrix, a pivot not found, one stepping method failing) are not:
# a failed op ends in an error and "aborted".
FAILURES = re.compile(r"\berror\b|aborted|timestep too small|not available|could not|"
                      r"no simulations", re.IGNORECASE)


# CORNERS
@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"


@dataclass(frozen=True)
class Point:
    """One device operating condition; corners that differ only in R and C share it."""
    names: tuple
    process: str
    vdd: float
    temp: float

    @property
    def name(self):
        return self.names[0]

    @property
    def label(self):
        return ", ".join(self.names)


def read_corners(config=CONFIG, root=None):
    """The [[corner]] tables of a signoff configuration and the files it includes, in order."""
    config = Path(config)
    root = Path(root) if root else config.resolve().parent.parent
    corners = []
    for path in config_files(config, root):
        corners += parse_corners(path)
    if not corners:
        raise ParameterError(f"{config} and its includes define no [[corner]]")
    names = [corner.name for corner in corners]
    for name in names:
        if names.count(name) > 1:
            raise ParameterError(f"corner '{name}' is defined {names.count(name)} times")
    return corners


def config_files(config, root):
    data = read_toml(config)
    included = data.get("include", [])
    if isinstance(included, str):
        included = [included]
    if not isinstance(included, list) or not all(isinstance(item, str) for item in included):
        raise ParameterError(f"{config}: include must be a path or a list of paths")
    return [*(root / item for item in included), config]


def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise ParameterError(f"{path} is not valid TOML: {error}") from None


def parse_corners(path):
    corners = []
    entries = read_toml(path).get("corner", [])
    if not isinstance(entries, list):
        raise ParameterError(f"{path}: corner must be an array of tables ([[corner]])")
    for number, entry in enumerate(entries, 1):
        where = f"{path}: corner {number}"
        if not isinstance(entry, dict):
            raise ParameterError(f"{where} is not a table")
        for key in ("name", "process", "vdd", "temp"):
            if key not in entry:
                raise ParameterError(f"{where} has no '{key}'")
        name, process = entry["name"], entry["process"]
        if not isinstance(name, str) or not name:
            raise ParameterError(f"{where}: name must be a non-empty string")
        if process not in PROCESSES:
            raise ParameterError(f"{where} ({name}): process must be one of "
                                 f"{', '.join(PROCESSES)}, got {process!r}")
        vdd, temp = entry["vdd"], entry["temp"]
        if not is_number(vdd) or not 0 < vdd < 2:
            raise ParameterError(f"{where} ({name}): vdd must be a number between 0 and 2 V, "
                                 f"got {vdd!r}")
        if not is_number(temp) or not -273.15 < temp < 200:
            raise ParameterError(f"{where} ({name}): temp must be a number of degrees C between "
                                 f"-273.15 and 200, got {temp!r}")
        res = entry.get("res", "typ")
        if res not in RC_CORNERS:
            raise ParameterError(f"{where} ({name}): res must be one of {', '.join(RC_CORNERS)}, "
                                 f"got {res!r}")
        corners.append(Corner(name, process, float(vdd), float(temp), res))
    return corners


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def device_points(corners):
    """Corners grouped by process, supply and temperature, in their first order."""
    groups = {}
    for corner in corners:
        key = (corner.process, corner.vdd, corner.temp)
        groups.setdefault(key, []).append(corner.name)
    return [Point(tuple(names), *key) for key, names in groups.items()]


def points(config=CONFIG, root=None):
    return device_points(read_corners(config, root))


# RUNS
def header(point, title, library=None):
    library = library or f"mos_{point.process}"
    return [f"* {title}", f".lib cornerMOSlv.lib {library}", f".temp {point.temp:g}",
            f".param vdd={point.vdd:g}"]


def run(netlist, control, point, folder, expect, title="santile run", kit=None, library=None):
    """One ngspice run in its own folder; every name in expect must come back as a number.
    library names a section of the kit's MOS corner file in place of the point's own."""
    lines = [*header(point, title, library), *netlist, ".control", "set num_threads=1", "set numdgt=10",
             *control, ".endc", ".end"]
    return run_deck(lines, folder, expect, kit)


def run_deck(lines, folder, expect=(), kit=None, name="deck.sp"):
    """A whole deck run by ngspice in its own, emptied folder on one thread, with the kit's
    .spiceinit; every name in expect must come back as a number."""
    kit = kit or kits.load()
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / name).write_text("\n".join(lines) + "\n")
    shutil.copy(kit.path("ngspice") / ".spiceinit", folder / ".spiceinit")

    executable = shutil.which("ngspice")
    if not executable:
        raise SimulationError("ngspice is not on PATH")
    env = {**os.environ, "PDK_ROOT": str(kit.root.parent), "PDK": kit.name, "OMP_NUM_THREADS": "1"}
    result = subprocess.run([executable, "-b", name], cwd=folder, env=env,
                            capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    return parse(result.returncode, result.stdout, result.stderr, expect, folder)


def parse(returncode, stdout, stderr, expect, where="ngspice"):
    if returncode != 0:
        raise SimulationError(f"{where}: ngspice exited {returncode}: {last_lines(stdout + stderr)}")
    for line in (stdout + "\n" + stderr).splitlines():
        # ngspice echoes the deck's title line, whose words are the deck's own
        if line.startswith("Circuit: "):
            continue
        if FAILURES.search(line) and not VALUE.match(line.strip()):
            raise SimulationError(f"{where}: ngspice reported: {line.strip()}")

    values = {}
    for line in stdout.splitlines():
        match = VALUE.match(line.strip())
        if not match:
            continue
        name, text = match.group(1).lower(), match.group(2)
        try:
            value = float(text)
        except ValueError:
            raise SimulationError(f"{where}: '{line.strip()}' holds no number") from None
        if not math.isfinite(value):
            raise SimulationError(f"{where}: {name} is {text}")
        if name in values and values[name] != value:
            raise SimulationError(f"{where}: {name} is printed twice, as {values[name]} and {value}")
        values[name] = value

    missing = [name for name in expect if name.lower() not in values]
    if missing:
        raise SimulationError(f"{where}: ngspice printed no {', '.join(missing[:5])}"
                              f"{' and more' if len(missing) > 5 else ''}")
    return {name: values[name.lower()] for name in expect}


def last_lines(text, count=3):
    return " | ".join(line.strip() for line in text.strip().splitlines()[-count:])


# OPERATING POINTS
@dataclass(frozen=True)
class OperatingPoint:
    """Small-signal figures of one device; conductances in S, voltages in V, in the device's
    own polarity (PMOS magnitudes)."""
    ids: float
    vds: float
    gm: float
    gmb: float
    gds: float
    vth: float
    vdsat: float
    gjd: float      # drain junction to bulk
    gjs: float      # source junction to bulk

    @property
    def ro(self):
        return 1 / self.gds

    @property
    def margin(self):
        return self.vds - self.vdsat


def probe(device, kind, field):
    if kind not in MODELS:
        raise ParameterError(f"device {device}: kind must be one of {', '.join(MODELS)}, "
                             f"got {kind!r}")
    return f"@n.{device.lower()}.n{MODELS[kind]}[{field}]"


def op_probes(devices):
    """print lines for every figure of every device, devices given as {name: kind}"""
    return [probe(device, kind, field) for device, kind in devices.items() for field in FIELDS]


def op_figures(values, devices):
    figures = {}
    for device, kind in devices.items():
        raw = {field: values[probe(device, kind, field)] for field in FIELDS}
        ids, gds, gm = abs(raw["ids"]), raw["gds"], raw["gm"]
        if ids <= 0 or gds <= 0 or gm <= 0:
            raise SimulationError(f"device {device} is not conducting in the operating point "
                                  f"(ids {raw['ids']:.3g} A, gm {gm:.3g} S, gds {gds:.3g} S)")
        figures[device] = OperatingPoint(
            ids=ids, vds=abs(raw["vds"]), gm=gm, gmb=raw["gmb"], gds=gds, vth=raw["vth"],
            vdsat=abs(raw["vdss"]), gjd=abs(raw["gjd"]), gjs=abs(raw["gjs"]))
    return figures


def operating_points(netlist, devices, point, folder, setup=(), title="operating point"):
    """Figures of each device in the circuit as given; setup runs between a first op and the
    one that is read (to hold a node at a simulated voltage, for example)."""
    probes = op_probes(devices)
    control = ["op", *setup]
    if setup:
        control.append("op")
    control += [f"print {name}" for name in probes]
    values = run(netlist, control, point, folder, probes, title)
    return op_figures(values, devices)
