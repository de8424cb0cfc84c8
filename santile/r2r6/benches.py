"""What the R2R6 benches' posts need to know of their decks."""

from pathlib import Path

import numpy as np

from santile.errors import SimulationError
from santile.measure import amplifier, waveforms

LSB = 5e-3                              # V
BAND = 0.5 * LSB                        # settling band of the buffer's small step, V

# BUFFER BENCH
# Edges of benches/buffer.sp's input, s: the small step at mid-scale, back to code 0, then the
# large step up and down. Each edge takes 1 ns.
SMALL_STEP = (100e-9, 600e-9)
LARGE_UP = (1100e-9, 1600e-9)
LARGE_DOWN = (1600e-9, 2100e-9)
SMALL = (0.18, 0.185)                   # V before and after the small step
LARGE = (0.02, 0.34)                    # V of the large step
LOADS = ("low", "high")                 # code 0 and code 63


def worst(values, pick):
    """The least (pick = min) or greatest (max) of values by name, with the name."""
    if not values:
        raise SimulationError("no values to choose from")
    name = pick(values, key=lambda key: values[key])
    return name, values[name]


def operating_point(path):
    table = waveforms.read_table(path, "operating point", least=1)
    waveforms.require(table, path, ("input", "output", "supply", "load"))
    if len(table["input"]) != 1:
        raise SimulationError(f"{path} holds {len(table['input'])} rows, not one")
    return {name: float(table[name][0]) for name in ("input", "output", "supply", "load")}


def buffer_figures(folder):
    """Every figure of the buffer bench from the tables that its deck writes in folder."""
    folder = Path(folder)
    figures = {}
    margins, bandwidths, supplies = {}, {}, {}
    for load in LOADS:
        point = operating_point(folder / f"op_{load}.txt")
        response = amplifier.read_response(folder / f"ac_{load}.txt", "ac response",
                                           ("loop_db", "loop_deg", "closed_db"))
        loop = amplifier.loop_figures(response["frequency"], response["loop_db"],
                                      response["loop_deg"])
        figures[f"gain_{load}_db"] = loop["gain_db"]
        figures[f"unity_{load}_mhz"] = loop["unity_hz"] / 1e6
        figures[f"pm_{load}_deg"] = margins[load] = loop["margin_deg"]
        bandwidths[load] = amplifier.bandwidth(response["frequency"], response["closed_db"]) / 1e6
        figures[f"bandwidth_{load}_mhz"] = bandwidths[load]
        figures[f"error_{load}_mv"] = 1000 * (point["output"] - point["input"])
        supplies[load] = 1e6 * (point["supply"] - point["load"])
        figures[f"supply_{load}_ua"] = supplies[load]
    figures["pm_deg"] = worst(margins, min)[1]
    figures["bandwidth_mhz"] = worst(bandwidths, min)[1]
    figures["supply_ua"] = worst(supplies, max)[1]
    figures["zero_mv"] = figures["error_low_mv"]

    steps = waveforms.read_waveforms(folder / "steps.txt", "buffer steps", ("inp2", "out2"))
    time, out = steps["time"], steps["out2"]
    settle, final = amplifier.settling(time, out, SMALL_STEP[0], SMALL_STEP[1], BAND)
    figures["settle_ns"] = settle * 1e9
    figures["overshoot_pct"] = 100 * amplifier.overshoot(time, out, SMALL_STEP[0], SMALL_STEP[1],
                                                         SMALL[0] + _offset(time, out, steps),
                                                         final)
    rates = {"rise": amplifier.slew_rate(time, out, *LARGE_UP, *LARGE),
             "fall": amplifier.slew_rate(time, out, *LARGE_DOWN, *reversed(LARGE))}
    figures["slew_rise_v_per_us"] = rates["rise"] / 1e6
    figures["slew_fall_v_per_us"] = rates["fall"] / 1e6
    figures["slew_v_per_us"] = worst(rates, min)[1] / 1e6
    return figures


def _offset(time, out, steps):
    """OUT less the input just before the small step, so the overshoot is taken from where OUT
    stood."""
    before = (time > SMALL_STEP[0] - 20e-9) & (time < SMALL_STEP[0])
    if not np.any(before):
        raise SimulationError("the record holds no sample before the small step")
    return float(np.mean(out[before] - steps["inp2"][before]))
