"""Tables that ngspice writes with wrdata under wr_singlescale and wr_vecnames."""

import math
import re
from pathlib import Path

import numpy as np

from santile.spice import SimulationError

WRAPPED = re.compile(r"^v\((.+)\)$")


def column_name(header):
    name = header.lower()
    match = WRAPPED.match(name)
    return match.group(1) if match else name


def read_table(path, what):
    """The columns by bare name (v(code) becomes code); what names the table in messages."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SimulationError(f"cannot read the {what} {path}: {error.strerror}") from None
    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if len(rows) < 3:
        raise SimulationError(f"{path} holds no header and rows of the {what}")
    names = [column_name(header) for header in rows[0][1]]
    for name in names:
        if names.count(name) > 1:
            raise SimulationError(f"{path}: column {name} stands {names.count(name)} times")

    values = np.empty((len(rows) - 1, len(names)))
    for row, (number, fields) in enumerate(rows[1:]):
        if len(fields) != len(names):
            raise SimulationError(f"{path} line {number}: {len(fields)} fields where the header "
                                  f"names {len(names)}")
        for column, field in enumerate(fields):
            try:
                value = float(field)
            except ValueError:
                raise SimulationError(f"{path} line {number}: {names[column]} is '{field}', "
                                      f"not a number") from None
            if not math.isfinite(value):
                raise SimulationError(f"{path} line {number}: {names[column]} is {field}")
            values[row, column] = value
    return dict(zip(names, values.T))


def require(table, path, names):
    for name in names:
        if name not in table:
            raise SimulationError(f"{path} has no column {name}")


def read_waveforms(path, what, names):
    """A transient's table with the named columns, its time rising at every row."""
    table = read_table(path, what)
    require(table, path, ("time", *names))
    if np.any(np.diff(table["time"]) <= 0):
        raise SimulationError(f"{path}: time does not rise at every row")
    return table
