"""Small-signal and step figures of an amplifier: loop gain, phase margin, bandwidth, settling, slew."""

import numpy as np

from santile.errors import SimulationError
from santile.measure import waveforms
from santile.measure.waveforms import band_exit, crossings


# FREQUENCY RESPONSES
def read_response(path, what, names):
    """An .ac table with the named columns, its frequency rising at every row."""
    table = waveforms.read_table(path, what)
    waveforms.require(table, path, ("frequency", *names))
    if np.any(table["frequency"] <= 0) or np.any(np.diff(table["frequency"]) <= 0):
        raise SimulationError(f"{path}: frequency is not positive and rising at every row")
    return table


def falling_crossing(frequency, level, what):
    """The one frequency where level falls through zero, linear in log frequency. A response
    that never crosses, or crosses more than once, leaves the figure undecided."""
    at, rising = crossings(np.log10(frequency), level)
    if at.size == 0:
        raise SimulationError(f"{what} does not cross within {frequency[0]:g} to "
                              f"{frequency[-1]:g} Hz")
    if at.size > 1 or rising[0]:
        listed = ", ".join(f"{10 ** x:.4g} Hz ({'up' if up else 'down'})"
                           for x, up in zip(at, rising))
        raise SimulationError(f"{what} crosses {at.size} times ({listed}), not once downwards")
    return 10 ** at[0]


def loop_figures(frequency, gain_db, phase_deg):
    """DC gain (dB, at the sweep's first point), unity-gain frequency (Hz) and phase margin
    (degrees) of a loop gain whose phase starts near 0 and falls."""
    if gain_db[0] <= 0:
        raise SimulationError(f"the loop gain starts at {gain_db[0]:.2f} dB, not above 0 dB")
    if abs(phase_deg[0]) >= 90:
        raise SimulationError(f"the loop gain's phase starts at {phase_deg[0]:.1f} degrees, so "
                              f"the loop is not negative feedback at the sweep's first point")
    unity = falling_crossing(frequency, gain_db, "the loop gain")
    phase = np.interp(np.log10(unity), np.log10(frequency), phase_deg)
    return {"gain_db": float(gain_db[0]), "unity_hz": float(unity),
            "margin_deg": float(180 + phase)}


def bandwidth(frequency, gain_db):
    """The -3 dB frequency (Hz) of a closed-loop response, against its first point."""
    return float(falling_crossing(frequency, gain_db - gain_db[0] + 3.0103,
                                  "the closed-loop response"))


# STEPS
def settling(time, wave, start, stop, band):
    """Time (s) from start until the wave last leaves the band around its final value, the mean
    over the last tenth of the span to stop; 0 if it never leaves."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise SimulationError(f"the record holds {np.count_nonzero(inside)} samples from "
                              f"{start:g} to {stop:g} s, too few to settle")
    span, part = time[inside], wave[inside]
    final = float(np.mean(part[span >= stop - 0.1 * (stop - start)]))
    return max(0.0, band_exit(span, part, final, band) - start), final


def overshoot(time, wave, start, stop, before, after):
    """Peak excursion beyond the final value, as a fraction of the step from before to after."""
    inside = (time >= start) & (time <= stop)
    step = after - before
    if step == 0:
        raise SimulationError("a step of zero has no overshoot")
    peak = np.max(wave[inside]) if step > 0 else np.min(wave[inside])
    return max(0.0, float((peak - after) / step))


def slew_rate(time, wave, start, stop, low, high):
    """Slew rate (V/s) between the 10 % and 90 % points of a step from low to high or back,
    taken at the first crossing of each after start."""
    rising = high > low
    levels = [low + 0.1 * (high - low), low + 0.9 * (high - low)]
    inside = (time >= start) & (time <= stop)
    span, part = time[inside], wave[inside]
    times = []
    for level in levels:
        at, up = crossings(span, part - level)
        wanted = at[up == rising]
        if wanted.size == 0:
            raise SimulationError(f"the wave does not pass {level * 1000:.1f} mV between "
                                  f"{start:g} and {stop:g} s")
        times.append(wanted[0])
    if times[1] <= times[0]:
        raise SimulationError("the 90 % point comes before the 10 % point")
    return float(abs(levels[1] - levels[0]) / (times[1] - times[0]))
