import csv
import tomllib
from pathlib import Path

from santile.errors import SantileError


def entries(config, key):
    """The entries under key of a configuration and of the limits file it includes, in file
    order."""
    config = Path(config)
    try:
        top = tomllib.loads(config.read_text())
        parts = [config.parent.parent / top["include"], config] if "include" in top else [config]
        return [entry for part in parts for entry in tomllib.loads(part.read_text()).get(key, [])]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise SantileError(f"{config}: {error}") from error


def limits(config):
    """Every row of a configuration and of the limits file it includes, by name, in file order."""
    try:
        return {spec["name"]: spec for spec in entries(config, "spec")}
    except KeyError as error:
        raise SantileError(f"{config}: a row without {error}") from error


def corners(config):
    """The corner names of a configuration and of the limits file it includes, in file order."""
    try:
        names = tuple(corner["name"] for corner in entries(config, "corner"))
    except KeyError as error:
        raise SantileError(f"{config}: a corner without {error}") from error
    if not names:
        raise SantileError(f"{config} names no corner")
    return names


def bound(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is None and high is None:
        raise SantileError(f"row {spec.get('name')} has neither a min nor a max")
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def worst(spec, values):
    """The worst of several values of a row: the least against a lone min, the greatest against a
    lone max, and the farthest from the middle of a range."""
    if not values:
        raise SantileError(f"row {spec.get('name')} has no value")
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        middle = (low + high) / 2
        return max(values, key=lambda value: abs(value - middle))
    bound(spec)
    return min(values) if low is not None else max(values)


def gather(specs, sources, corners):
    """Values of every row by corner from values.csv files; a row comes from the first file that
    holds it. A figure of the layout, with no corner, stands under the first corner."""
    found, named = {}, {}
    for path, run in sources:
        try:
            with open(path, newline="") as handle:
                records = list(csv.DictReader(handle))
        except OSError as error:
            raise SantileError(f"{path}: {error}") from error
        for record in records:
            try:
                name, where, value = record["row"], record["where"], float(record["value"])
            except (KeyError, TypeError, ValueError) as error:
                raise SantileError(f"{path}: unreadable record {record}") from error
            if name not in specs or named.setdefault(name, run) != run:
                continue
            corner = where.partition(" sample ")[0]
            if corner not in corners:
                corner = corners[0]
            found.setdefault(name, {}).setdefault(corner, []).append(value)
    return found, named


def rows_table(specs, sources, corners, script):
    """A reStructuredText table of every row at every corner, typed out by script; sources are
    (values.csv, words naming its run). A value over several samples is the worst of them, with
    their count."""
    found, named = gather(specs, sources, corners)
    lines = ["..", f"   Typed out by {script}; do not edit.", "",
             ".. list-table:: Every row (a value over samples is the worst of them, with their "
             "count)", "   :header-rows: 1", "", "   * - Row", "     - Limit", "     - Unit",
             "     - Run"]
    lines += [f"     - {corner}" for corner in corners]
    for name, spec in specs.items():
        if name not in found:
            continue
        kind = " (stretch)" if spec.get("stretch") else ""
        lines += [f"   * - {name}{kind}", f"     - {bound(spec)}",
                  f"     - {spec.get('unit', '')}".rstrip(), f"     - {named[name]}"]
        for corner in corners:
            values = found[name].get(corner)
            cell = "" if not values else f"{worst(spec, values):.5g}"
            if values and len(values) > 1:
                cell += f" ({len(values)})"
            lines.append(f"     - {cell}".rstrip())
    missing = [name for name in specs if name not in found]
    if missing:
        lines += ["", "No run gave a value for " + ", ".join(missing) + "."]
    return "\n".join(lines) + "\n"
