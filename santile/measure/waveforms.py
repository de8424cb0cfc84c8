import math
import re
from pathlib import Path

import numpy as np

from santile.errors import SimulationError

WRAPPED = re.compile(r"^v\((.+)\)$")


# READING
def column_name(header):
    name = header.lower()
    match = WRAPPED.match(name)
    return match.group(1) if match else name


def read_table(path, what, least=2):
    """The columns by bare name (v(code) becomes code), at least 'least' rows of them; what
    names the table in messages."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SimulationError(f"cannot read the {what} {path}: {error.strerror}") from None
    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if len(rows) < least + 1:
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


# WAVEFORM HELPERS
def band_exit(time, wave, final, band):
    """Last time at which the wave leaves the band around final, linear between samples; the
    first sample's time if it never leaves."""
    outside = np.flatnonzero(np.abs(wave - final) > band)
    if outside.size == 0:
        return time[0]
    k = outside[-1]
    if k == len(wave) - 1:
        raise SimulationError(f"the wave is still outside the band of {band:g} around {final:g} "
                              f"at its last sample, time {time[k]:g}")
    edge = final + np.sign(wave[k] - final) * band
    fraction = (edge - wave[k]) / (wave[k + 1] - wave[k])
    return time[k] + fraction * (time[k + 1] - time[k])


def crossings(time, level):
    """Times where level changes sign, linear between samples, and whether it rises there.
    Across a run of samples exactly at zero the crossing is the run's first sample."""
    nonzero = np.flatnonzero(level)
    before, after = nonzero[:-1], nonzero[1:]
    change = (level[before] > 0) != (level[after] > 0)
    before, after = before[change], after[change]
    fraction = level[before] / (level[before] - level[after])
    at = np.where(after == before + 1,
                  time[before] + fraction * (time[after] - time[before]),
                  time[before + 1])
    return at, level[after] > 0


def window(time, waves, start, stop):
    """The waveforms from start to stop, with both ends interpolated."""
    inside = (time > start) & (time < stop)
    span = np.concatenate(([start], time[inside], [stop]))
    return span, {name: np.concatenate(([np.interp(start, time, wave)], wave[inside],
                                        [np.interp(stop, time, wave)]))
                  for name, wave in waves.items()}
