from dataclasses import dataclass
from pathlib import Path

import numpy as np

from santile.errors import SimulationError
from santile.measure import waveforms
from santile.measure.waveforms import band_exit

CASES = ("vdd_first", "sink_first", "vbc_high")
REFERENCE = 1e-6                        # A into the sink's diode
SINK = (0.8e-6, 1.2e-6)                 # A; what a sink that draws its current ends at
REACHED = 0.999                         # of a ramp's final value, where the ramp has ended
HOLD = 1e-6                             # s of record that must follow the settling
WINDOW = 0.3                            # V below VSS and above VDD(t)


@dataclass(frozen=True)
class Supply:
    """A DAC at full-scale code whose supply and reference sink ramp from zero; OUTP's current is
    column ioutp."""
    bits: int
    lsb: float              # A
    full_scale: tuple       # A at 2^bits LSB, the full-scale row's range
    pins: tuple             # columns of the pins that must stay inside the window

    @property
    def code(self):
        return 2 ** self.bits - 1

    @property
    def drift(self):
        """Most that OUTP may move over the last HOLD."""
        return 0.1 * self.lsb

    @property
    def columns(self):
        return ("time", *self.pins, "ioutp", "isink", "iin")


# READING
def table_path(folder, case):
    return Path(folder) / f"startup_{case}.txt"


def read_case(folder, case, supply):
    path = table_path(folder, case)
    return waveforms.read_waveforms(path, f"{case} start-up waveforms", supply.columns)


# WAVEFORM HELPERS
def ramp_end(time, wave, where):
    """Time at which a rising wave last reaches REACHED of its final value, linear between
    samples; the first sample's time if it starts there."""
    final = wave[-1]
    if final <= 0:
        raise SimulationError(f"{where} ends at {final:.4g}, so it never ramps up")
    level = REACHED * final
    below = np.flatnonzero(wave < level)
    if below.size == 0:
        return time[0]
    k = below[-1]
    fraction = (level - wave[k]) / (wave[k + 1] - wave[k])
    return time[k] + fraction * (time[k + 1] - time[k])


def code_range(supply):
    """OUTP's final current must lie in the full-scale row's range scaled to the code, A."""
    return tuple(limit * supply.code / 2 ** supply.bits for limit in supply.full_scale)


# ONE CASE
def case_figures(table, case, supply):
    """Figures of one case: start-up in ns after the later ramp ends, currents in uA (code_ua is
    OUTP's final current for 1 uA sunk), the IREF pin's final voltage and the least pin margin in
    mV."""
    time, current = table["time"], table["ioutp"]
    start = max(ramp_end(time, table["vdd"], f"{case}: VDD"),
                ramp_end(time, table["iin"], f"{case}: the sink's input current"))
    if time[-1] - start < HOLD:
        raise SimulationError(f"{case}: the record ends {(time[-1] - start) * 1e9:.0f} ns after "
                              f"the later ramp, short of the {HOLD * 1e9:.0f} ns hold")

    final, sink = current[-1], table["isink"][-1]
    if not SINK[0] <= sink <= SINK[1]:
        raise SimulationError(f"{case}: the sink ends at {sink * 1e6:.3f} uA, outside "
                              f"{SINK[0] * 1e6:g} to {SINK[1] * 1e6:g} uA, so the IREF pin does "
                              f"not carry the reference")
    held = time >= time[-1] - HOLD
    drift = np.abs(current[held] - final).max()
    if drift > supply.drift:
        raise SimulationError(f"{case}: OUTP does not settle, it moves {drift * 1e6:.3f} uA over "
                              f"the last {HOLD * 1e9:.0f} ns of the record")

    # the kit mirror's own error is no part of the macro's full scale
    scaled = final * REFERENCE / sink
    low, high = code_range(supply)
    if not low <= scaled <= high:
        raise SimulationError(f"{case}: OUTP ends at {final * 1e6:.3f} uA, {scaled * 1e6:.3f} uA "
                              f"for 1 uA sunk, outside {low * 1e6:.2f} to {high * 1e6:.2f} uA, "
                              f"the full-scale range at code {supply.code}")

    settled = max(band_exit(time, current, final, supply.lsb) - start, 0.0)
    margins = [np.minimum(table[pin] + WINDOW, table["vdd"] + WINDOW - table[pin]).min()
               for pin in supply.pins]
    return {"startup_ns": settled * 1e9,
            "final_ua": final * 1e6,
            "sink_ua": sink * 1e6,
            "code_ua": scaled * 1e6,
            "iref_mv": table["iref"][-1] * 1e3,
            "pin_margin_mv": min(margins) * 1e3}


# FIGURES
def figures(folder, supply, cases=CASES):
    """Every figure by its printed name: each case's, then the worst over the cases, whose
    startup_case counts the cases from 1 in the order of CASES; ties go to the earlier case."""
    found = {case: case_figures(read_case(folder, case, supply), case, supply) for case in cases}
    values = {}
    for case, figure in found.items():
        for name, value in figure.items():
            values[f"{name}_{case}"] = float(value)

    worst = 0
    for number, case in enumerate(cases):
        if found[case]["startup_ns"] > found[cases[worst]]["startup_ns"]:
            worst = number
    values["startup_ns"] = float(found[cases[worst]]["startup_ns"])
    values["startup_case"] = worst + 1
    values["pin_margin_mv"] = float(min(figure["pin_margin_mv"] for figure in found.values()))
    return values
