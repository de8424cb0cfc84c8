from dataclasses import dataclass

import numpy as np

from santile.errors import SimulationError
from santile.measure import waveforms
from santile.measure.waveforms import band_exit, crossings, window

EDGES = ("up", "down")                  # the mid-scale carry, then back
HOLD = 10e-9                            # s at the end of each edge's record
GUARD = 1e-9                            # s; a record ends this far ahead of the next D edge
CROSSING = 1.5e-9                       # s after the D edge in which the MSB's gates cross
SKEW = 10e-12                           # most that a D pin may lag or lead the MSB, s
STEP = (0.5, 1.5)                       # LSB; the dnl row's range of one code step


@dataclass(frozen=True)
class Carry:
    """A DAC's mid-scale carry: the code steps from 2^(bits-1) - 1 up to 2^(bits-1) at every D
    pin at once, and back."""
    bits: int
    load: tuple             # ohm and farad on OUTP
    lsb: float              # V on the load
    full_scale: tuple       # V at 2^bits LSB, the full-scale row's range
    gates: tuple            # columns of the MSB's two switch gates, OUTP's side first

    @property
    def codes(self):
        """The code after each edge."""
        middle = 2 ** (self.bits - 1)
        return {"up": middle, "down": middle - 1}

    @property
    def start(self):
        return self.codes["down"]

    @property
    def band(self):
        return 0.5 * self.lsb

    @property
    def drift(self):
        """Most that OUTP may move over a hold."""
        return 0.1 * self.lsb

    @property
    def columns(self):
        return ("time", "vdd", *(f"d{bit}" for bit in range(self.bits)), "outp", "outn",
                *self.gates)


# READING
def read_table(path, carry):
    return waveforms.read_waveforms(path, "settle waveforms", carry.columns)


# D EDGES
def d_edges(table, carry):
    """Times of the two D edges, read from the MSB's D pin, after checking that every D pin
    switches once each way, in the carry's direction, with the MSB."""
    time, half = table["time"], table["vdd"] / 2
    msb = carry.bits - 1
    at, rises = crossings(time, table[f"d{msb}"] - half)
    if at.size != 2 or not rises[0] or rises[1]:
        raise SimulationError(f"D{msb} crosses VDD/2 {at.size} times, where the bench raises it "
                              f"once and then lowers it")
    for bit in range(msb):
        other, other_rises = crossings(time, table[f"d{bit}"] - half)
        if other.size != 2 or other_rises[0] or not other_rises[1]:
            raise SimulationError(f"D{bit} crosses VDD/2 {other.size} times, where the bench "
                                  f"lowers it once and then raises it")
        lag = np.abs(other - at).max()
        if lag > SKEW:
            raise SimulationError(f"D{bit} switches {lag * 1e12:.0f} ps away from D{msb}, more "
                                  f"than the {SKEW * 1e12:g} ps the bench allows")
    return dict(zip(EDGES, at))


# WAVEFORM HELPERS
def steady(time, wave, start, stop, where, drift_limit):
    """OUTP's value at stop and the most it moves from it over start to stop, after checking
    that this is at most drift_limit."""
    span, waves = window(time, {"outp": wave}, start, stop)
    final = waves["outp"][-1]
    drift = np.abs(waves["outp"] - final).max()
    if drift > drift_limit:
        raise SimulationError(f"{where}: OUTP does not settle, it moves {drift * 1e3:.3f} mV over "
                              f"the {(stop - start) * 1e9:.3g} ns before {stop * 1e9:.3f} ns")
    return final, drift


def integral(time, wave):
    return float(np.sum((wave[1:] + wave[:-1]) * np.diff(time)) / 2)


def code_range(code, carry):
    """OUTP at a code must lie in the full-scale row's range scaled to the code, V."""
    return tuple(limit * code / 2 ** carry.bits for limit in carry.full_scale)


# ONE EDGE
def edge_figures(table, name, start, stop, before, carry):
    """Figures of one edge from its D edge at start to stop, OUTP having been at before: the
    settling in ns, the MSB's gate crossing and OUTP's largest departure in mV, the glitch in fC
    and OUTP's final value in mV; and that final value in V."""
    where = f"the {name} edge"
    time, outp = table["time"], table["outp"]
    if stop - start <= HOLD:
        raise SimulationError(f"{where}: the record ends {(stop - start) * 1e9:.3g} ns after the "
                              f"D edge, short of the {HOLD * 1e9:g} ns hold")
    final, drift = steady(time, outp, stop - HOLD, stop, where, carry.drift)
    code = carry.codes[name]
    low, high = code_range(code, carry)
    if not low <= final <= high:
        raise SimulationError(f"{where}: OUTP ends at {final * 1e3:.3f} mV, outside "
                              f"{low * 1e3:.2f} to {high * 1e3:.2f} mV, the full-scale range at "
                              f"code {code}")
    step = (final - before) / carry.lsb * (1 if name == "up" else -1)
    if not STEP[0] <= step <= STEP[1]:
        raise SimulationError(f"{where}: OUTP steps {step:.3f} LSB, outside {STEP[0]:g} to "
                              f"{STEP[1]:g} LSB")

    # An output still moving over the hold ends short of its true final value, which would move
    # the band towards it and read early, so the band is narrowed by that movement.
    span, wave = window(time, {"outp": outp}, start, stop)
    settled = band_exit(span, wave["outp"], final, carry.band - drift) - start
    departure = wave["outp"] - final
    peak = departure[np.abs(departure).argmax()]
    # the charge into the load beyond an ideal current step at the D edge, from OUTP's voltage
    # because the branch currents of the meter sources ring from step to step under trap
    resistance, capacitance = carry.load
    glitch = (integral(span, departure) / resistance
              + capacitance * (wave["outp"][-1] - wave["outp"][0]))

    gates = {"gp": table[carry.gates[0]], "gn": table[carry.gates[1]]}
    gate_span, gate = window(time, gates, start, min(start + CROSSING, stop))
    at, _ = crossings(gate_span, gate["gp"] - gate["gn"])
    if at.size == 0:
        raise SimulationError(f"{where}: {' and '.join(carry.gates)} do not cross within "
                              f"{CROSSING * 1e9:g} ns of the D edge")
    cross = np.interp(at, gate_span, gate["gp"]).max()
    return {"settle_ns": settled * 1e9,
            "cross_mv": float(cross) * 1e3,
            "peak_mv": float(peak) * 1e3,
            "glitch_fc": glitch * 1e15,
            "outp_mv": float(final) * 1e3}, final


# FIGURES
def figures(path, carry):
    """Every figure by its printed name: each edge's, with the edge's name appended, then the
    worse edge's settling, whose settle_edge counts the edges from 1 in the order of EDGES, and
    the step."""
    table = read_table(path, carry)
    time, outp = table["time"], table["outp"]
    edges = d_edges(table, carry)
    up, down = edges["up"], edges["down"]
    if up - GUARD <= time[0]:
        raise SimulationError(f"the record starts {(up - time[0]) * 1e9:.3g} ns before the first "
                              f"D edge, so OUTP is not seen before it")
    start, _ = steady(time, outp, time[0], up - GUARD, "before the up edge", carry.drift)
    low, high = code_range(carry.start, carry)
    if not low <= start <= high:
        raise SimulationError(f"before the up edge: OUTP is at {start * 1e3:.3f} mV, outside "
                              f"{low * 1e3:.2f} to {high * 1e3:.2f} mV, the full-scale range at "
                              f"code {carry.start}")

    found = {}
    found["up"], top = edge_figures(table, "up", up, down - GUARD, start, carry)
    found["down"], end = edge_figures(table, "down", down, time[-1], top, carry)
    back = end - start
    if abs(back) > carry.drift:
        raise SimulationError(f"OUTP ends {back * 1e3:.3f} mV away from where it started, at the "
                              f"same code {carry.start}")

    values = {}
    for name, figure in found.items():
        for field, value in figure.items():
            values[f"{field}_{name}"] = float(value)
    worse = 1 if found["down"]["settle_ns"] > found["up"]["settle_ns"] else 0
    values["settle_ns"] = float(found[EDGES[worse]]["settle_ns"])
    values["settle_edge"] = worse + 1
    values["cross_mv"] = float(max(figure["cross_mv"] for figure in found.values()))
    values["step_lsb"] = float((top - start) / carry.lsb)
    return values
