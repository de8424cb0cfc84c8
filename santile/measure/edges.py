from dataclasses import dataclass

import numpy as np

from santile.errors import SimulationError
from santile.measure import waveforms
from santile.measure.waveforms import crossings, window

WINDOW = 1.5e-9
EDGES = ("rise", "fall")
SIGNALS = ("d", "gp", "gn", "x", "ip", "in", "vthp", "vthn")


@dataclass(frozen=True)
class Edge:
    """Figures of one bit on one D edge; voltages in mV, times in ps."""
    cross_mv: float
    headroom_mv: float
    x_rise_mv: float
    x_dip_mv: float
    pair_pct: float
    make_ps: float
    break_ps: float

    @property
    def cross_margin_mv(self):
        return self.headroom_mv - self.cross_mv


# READING
def read_table(path):
    return waveforms.read_waveforms(path, "driver waveforms", ("vdd",))


# WAVEFORM HELPERS
def half_supply(time, wave, supply, rising, where):
    """Times where a windowed wave crosses VDD/2 in one direction."""
    at, rises = crossings(time, wave - supply / 2)
    found = at[rises == rising]
    if found.size == 0:
        raise SimulationError(f"{where} does not {'rise' if rising else 'fall'} through VDD/2 "
                              f"within {(time[-1] - time[0]) * 1e12:g} ps of the D edge")
    return found


# EDGES
def d_edges(table, bit):
    """Times of the one rising and the one falling VDD/2 crossing of D[k]."""
    time = table["time"]
    at, rises = crossings(time, table[f"d{bit}"] - table["vdd"] / 2)
    rising, falling = at[rises], at[~rises]
    if rising.size != 1 or falling.size != 1:
        raise SimulationError(f"bit {bit}: D has {rising.size} rising and {falling.size} falling "
                              f"edges where the bench gives one of each")
    if falling[0] < rising[0]:
        raise SimulationError(f"bit {bit}: D falls before it rises, so it does not start low")
    return {"rise": rising[0], "fall": falling[0]}


def edge(table, bit, name, start, length=WINDOW):
    where = f"bit {bit} {name}"
    # the gate that falls makes its switch, the one that rises breaks the other
    making, breaking = ("gp", "gn") if name == "rise" else ("gn", "gp")
    threshold = "vthn" if name == "rise" else "vthp"
    time = table["time"]
    stop = min(start + length, time[-1])
    if stop <= start:
        raise SimulationError(f"{where}: the record ends at the D edge")
    waves = {signal: table[f"{signal}{bit}"] for signal in SIGNALS[1:]}
    waves["vdd"] = table["vdd"]
    span, wave = window(time, waves, start, stop)

    at, _ = crossings(span, wave["gp"] - wave["gn"])
    if at.size == 0:
        raise SimulationError(f"{where}: GP and GN do not cross within {(stop - start) * 1e12:g} "
                              f"ps of the D edge")
    cross = np.interp(at, span, wave["gp"]).max()
    made = half_supply(span, wave[making], wave["vdd"], False, f"{where}: {making.upper()}")
    broken = half_supply(span, wave[breaking], wave["vdd"], True, f"{where}: {breaking.upper()}")

    pair = wave["ip"] + wave["in"]
    if pair[0] <= 0:
        raise SimulationError(f"{where}: the pair carries no current at the D edge")
    return Edge(cross_mv=cross * 1e3,
                headroom_mv=(wave["x"][0] - wave[threshold][0]) * 1e3,
                x_rise_mv=(wave["x"].max() - wave["x"][0]) * 1e3,
                x_dip_mv=(wave["x"][0] - wave["x"].min()) * 1e3,
                pair_pct=pair.min() / pair[0] * 100,
                make_ps=(made[0] - start) * 1e12,
                break_ps=(broken[0] - start) * 1e12)


def check_columns(table, bits):
    for bit in range(bits):
        missing = [f"{signal}{bit}" for signal in SIGNALS if f"{signal}{bit}" not in table]
        if missing:
            raise SimulationError(f"bit {bit}: the driver waveforms have no column "
                                  f"{', '.join(missing)}")


def edges(table, bits, length=WINDOW):
    """Edge figures by (bit, edge name)."""
    check_columns(table, bits)
    result = {}
    for bit in range(bits):
        for name, start in d_edges(table, bit).items():
            result[bit, name] = edge(table, bit, name, start, length)
    return result


# FIGURES
def figures(path, bits, length=WINDOW):
    """Every figure by its printed name: per bit and edge, per bit, per edge, then the summary."""
    found = edges(read_table(path), bits, length)
    values = {}
    for (bit, name), figure in found.items():
        for field in ("cross_mv", "headroom_mv", "cross_margin_mv", "x_rise_mv", "x_dip_mv",
                      "pair_pct", "make_ps", "break_ps"):
            values[f"{field}_b{bit}_{name}"] = getattr(figure, field)
    skews = []
    for bit in range(bits):
        rise, fall = found[bit, "rise"], found[bit, "fall"]
        values[f"skew_make_ps_b{bit}"] = rise.make_ps - fall.make_ps
        values[f"skew_break_ps_b{bit}"] = fall.break_ps - rise.break_ps
        skews += [values[f"skew_make_ps_b{bit}"], values[f"skew_break_ps_b{bit}"]]
    spreads = []
    for name in EDGES:
        for field in ("make_ps", "break_ps"):
            times = [getattr(found[bit, name], field) for bit in range(bits)]
            values[f"spread_{field}_{name}"] = max(times) - min(times)
            spreads.append(values[f"spread_{field}_{name}"])

    every = list(found.values())
    values["cross_margin_mv"] = min(figure.cross_margin_mv for figure in every)
    values["cross_mv"] = max(figure.cross_mv for figure in every)
    values["headroom_mv"] = min(figure.headroom_mv for figure in every)
    values["x_rise_mv"] = max(figure.x_rise_mv for figure in every)
    values["x_dip_mv"] = max(figure.x_dip_mv for figure in every)
    values["pair_pct"] = min(figure.pair_pct for figure in every)
    values["skew_ps"] = max(abs(skew) for skew in skews)
    values["spread_ps"] = max(spreads)
    return {name: float(value) for name, value in values.items()}
