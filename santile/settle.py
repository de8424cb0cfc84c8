"""Settling figures of the IDAC6 from the wrdata table of the settle bench's transient."""

import numpy as np

from santile import wrdata
from santile.driver_edges import band_exit, crossings, window
from santile.spice import SimulationError

EDGES = ("up", "down")                  # 31 to 32, then 32 to 31
CODES = {"up": 32, "down": 31}          # the code after each edge
START = 31                              # the code before the up edge
BITS = range(6)
COLUMNS = ("time", "vdd", *(f"d{bit}" for bit in BITS), "outp", "outn", "xdac.gp5", "xdac.gn5")
LOAD = (5e3, 1e-12)                     # ohm and farad on OUTP
LSB = 1e-6 * LOAD[0]                    # V on the load
BAND = 0.5 * LSB
DRIFT = 0.1 * LSB                       # most that OUTP may move over a hold
HOLD = 10e-9                            # s at the end of each edge's record
GUARD = 1e-9                            # s; a record ends this far ahead of the next D edge
CROSSING = 1.5e-9                       # s after the D edge in which GP5 and GN5 cross
SKEW = 10e-12                           # most that a D pin may lag or lead D5, s
FULL_SCALE = (60.8e-6, 67.2e-6)         # full-scale row, A at 64 LSB
STEP = (0.5, 1.5)                       # LSB; the dnl row's range of one code step


# READING
def read_table(path):
    return wrdata.read_waveforms(path, "settle waveforms", COLUMNS)


# D EDGES
def d_edges(table):
    """Times of the two D edges, read from D5, after checking that every D pin switches once
    each way, in the carry's direction, with D5."""
    time, half = table["time"], table["vdd"] / 2
    at, rises = crossings(time, table["d5"] - half)
    if at.size != 2 or not rises[0] or rises[1]:
        raise SimulationError(f"D5 crosses VDD/2 {at.size} times, where the bench raises it once "
                              f"and then lowers it")
    for bit in BITS[:-1]:
        other, other_rises = crossings(time, table[f"d{bit}"] - half)
        if other.size != 2 or other_rises[0] or not other_rises[1]:
            raise SimulationError(f"D{bit} crosses VDD/2 {other.size} times, where the bench "
                                  f"lowers it once and then raises it")
        lag = np.abs(other - at).max()
        if lag > SKEW:
            raise SimulationError(f"D{bit} switches {lag * 1e12:.0f} ps away from D5, more than "
                                  f"the {SKEW * 1e12:g} ps the bench allows")
    return dict(zip(EDGES, at))


# WAVEFORM HELPERS
def steady(time, wave, start, stop, where):
    """OUTP's value at stop and the most it moves from it over start to stop, after checking
    that this is at most DRIFT."""
    span, waves = window(time, {"outp": wave}, start, stop)
    final = waves["outp"][-1]
    drift = np.abs(waves["outp"] - final).max()
    if drift > DRIFT:
        raise SimulationError(f"{where}: OUTP does not settle, it moves {drift * 1e3:.3f} mV over "
                              f"the {(stop - start) * 1e9:.3g} ns before {stop * 1e9:.3f} ns")
    return final, drift


def integral(time, wave):
    return float(np.sum((wave[1:] + wave[:-1]) * np.diff(time)) / 2)


def code_range(code):
    """OUTP at a code must lie in the full-scale row's range scaled to the code, V."""
    return tuple(limit * LOAD[0] * code / 64 for limit in FULL_SCALE)


# ONE EDGE
def edge_figures(table, name, start, stop, before):
    """Figures of one edge from its D edge at start to stop, OUTP having been at before: the
    settling in ns, the MSB's gate crossing and OUTP's largest departure in mV, the glitch in fC
    and OUTP's final value in mV; and that final value in V."""
    where = f"the {name} edge"
    time, outp = table["time"], table["outp"]
    if stop - start <= HOLD:
        raise SimulationError(f"{where}: the record ends {(stop - start) * 1e9:.3g} ns after the "
                              f"D edge, short of the {HOLD * 1e9:g} ns hold")
    final, drift = steady(time, outp, stop - HOLD, stop, where)
    low, high = code_range(CODES[name])
    if not low <= final <= high:
        raise SimulationError(f"{where}: OUTP ends at {final * 1e3:.3f} mV, outside "
                              f"{low * 1e3:.2f} to {high * 1e3:.2f} mV, the full-scale range at "
                              f"code {CODES[name]}")
    step = (final - before) / LSB * (1 if name == "up" else -1)
    if not STEP[0] <= step <= STEP[1]:
        raise SimulationError(f"{where}: OUTP steps {step:.3f} LSB, outside {STEP[0]:g} to "
                              f"{STEP[1]:g} LSB")

    # An output still moving over the hold ends short of its true final value, which would move
    # the band towards it and read early, so the band is narrowed by that movement.
    span, wave = window(time, {"outp": outp}, start, stop)
    settled = band_exit(span, wave["outp"], final, BAND - drift) - start
    departure = wave["outp"] - final
    peak = departure[np.abs(departure).argmax()]
    # the charge into the load beyond an ideal current step at the D edge, from OUTP's voltage
    # because the branch currents of the meter sources ring from step to step under trap
    glitch = integral(span, departure) / LOAD[0] + LOAD[1] * (wave["outp"][-1] - wave["outp"][0])

    gates = {"gp": table["xdac.gp5"], "gn": table["xdac.gn5"]}
    gate_span, gate = window(time, gates, start, min(start + CROSSING, stop))
    at, _ = crossings(gate_span, gate["gp"] - gate["gn"])
    if at.size == 0:
        raise SimulationError(f"{where}: GP5 and GN5 do not cross within "
                              f"{CROSSING * 1e9:g} ns of the D edge")
    cross = np.interp(at, gate_span, gate["gp"]).max()
    return {"settle_ns": settled * 1e9,
            "cross_mv": float(cross) * 1e3,
            "peak_mv": float(peak) * 1e3,
            "glitch_fc": glitch * 1e15,
            "outp_mv": float(final) * 1e3}, final


# FIGURES
def figures(path):
    """Every figure by its printed name: each edge's, with the edge's name appended, then the
    worse edge's settling, whose settle_edge counts the edges from 1 in the order of EDGES, and
    the step."""
    table = read_table(path)
    time, outp = table["time"], table["outp"]
    edges = d_edges(table)
    up, down = edges["up"], edges["down"]
    if up - GUARD <= time[0]:
        raise SimulationError(f"the record starts {(up - time[0]) * 1e9:.3g} ns before the first "
                              f"D edge, so OUTP is not seen before it")
    start, _ = steady(time, outp, time[0], up - GUARD, "before the up edge")
    low, high = code_range(START)
    if not low <= start <= high:
        raise SimulationError(f"before the up edge: OUTP is at {start * 1e3:.3f} mV, outside "
                              f"{low * 1e3:.2f} to {high * 1e3:.2f} mV, the full-scale range at "
                              f"code {START}")

    found = {}
    found["up"], top = edge_figures(table, "up", up, down - GUARD, start)
    found["down"], end = edge_figures(table, "down", down, time[-1], top)
    back = end - start
    if abs(back) > DRIFT:
        raise SimulationError(f"OUTP ends {back * 1e3:.3f} mV away from where it started, at the "
                              f"same code {START}")

    values = {}
    for name, figure in found.items():
        for field, value in figure.items():
            values[f"{field}_{name}"] = float(value)
    worse = 1 if found["down"]["settle_ns"] > found["up"]["settle_ns"] else 0
    values["settle_ns"] = float(found[EDGES[worse]]["settle_ns"])
    values["settle_edge"] = worse + 1
    values["cross_mv"] = float(max(figure["cross_mv"] for figure in found.values()))
    values["step_lsb"] = float((top - start) / LSB)
    return values
