import math
from dataclasses import dataclass

import numpy as np

from santile.errors import SimulationError
from santile.measure import waveforms
from santile.measure.waveforms import window

COLUMNS = ("time", "outp", "idd")
FLOOR = 1e-6            # least fundamental, of the waveform's largest value
DRIFT = 0.1e-3          # V; most that OUTP may end the record above or below its start


@dataclass(frozen=True)
class Record:
    """A coherent record of a full-scale sine at the update rate of a DAC of bits bits; times
    in s."""
    bits: int
    samples: int = 256
    rate: float = 20e6          # Hz
    cycles: int = 13            # sine cycles in the record, odd
    lead: int = 20              # samples simulated ahead of the record
    step: float = 10e-12        # uniform resampling step
    band: float = 10e6          # Hz, upper end of the analysed band
    gap: float = 5e-9           # longest simulator step allowed inside the record

    @property
    def period(self):
        return 1 / self.rate

    @property
    def start(self):
        return self.lead * self.period

    @property
    def length(self):
        return self.samples * self.period

    @property
    def stop(self):
        return self.start + self.length

    @property
    def points(self):
        """Resampled points over the record, a whole number of steps."""
        points = round(self.length / self.step)
        if abs(points * self.step - self.length) > 1e-6 * self.step:
            raise SimulationError(f"the record of {self.length * 1e9:g} ns is not a whole number "
                                  f"of {self.step * 1e12:g} ps steps")
        return points

    @property
    def fundamental(self):
        return self.cycles / self.length

    @property
    def last_bin(self):
        return math.floor(self.band * self.length + 1e-9)



# CODES
def codes(record):
    """The record's codes, round(31.5 + 31.5 sin(2 pi k n / N)) with halves rounded up; k odd
    against a record of 2^m samples makes every sample's phase, and so its code pattern, differ."""
    middle = (2 ** record.bits - 1) / 2
    values = []
    for n in range(record.samples):
        value = middle + middle * math.sin(2 * math.pi * record.cycles * n / record.samples)
        values.append(math.floor(round(value, 9) + 0.5))
    return values


def lead_codes(record):
    """The codes simulated ahead of the record, the record's own last ones, so that the first
    edge of the record is the wrap from its last code to its first."""
    return codes(record)[record.samples - record.lead:] if record.lead else []


# READING
def read_table(path):
    return waveforms.read_waveforms(path, "sine waveforms", COLUMNS)


def check_span(time, record, where):
    if time[0] > record.start or time[-1] < record.stop:
        raise SimulationError(f"{where} runs from {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, "
                              f"short of the record from {record.start * 1e9:.3f} to "
                              f"{record.stop * 1e9:.3f} ns")
    span, _ = window(time, {}, record.start, record.stop)
    gaps = np.diff(span)
    if gaps.max() > record.gap * (1 + 1e-6):
        at = span[int(np.argmax(gaps))]
        raise SimulationError(f"{where} has a step of {gaps.max() * 1e9:.3f} ns at "
                              f"{at * 1e9:.3f} ns, over the {record.gap * 1e9:g} ns allowed")


# SPECTRUM
def resample(time, wave, record):
    """The wave at the record's uniform steps, linear between the simulator's points; the last
    point lies one step short of the record's end, where the next period would begin."""
    grid = record.start + record.step * np.arange(record.points)
    return np.interp(grid, time, wave)


def spectrum(samples, record):
    """Frequencies (Hz) and amplitudes of bins 0 to the band's last of the resampled record,
    unwindowed: the record holds a whole number of the sine's cycles, so the fundamental falls
    in one bin."""
    bins = np.fft.rfft(samples)[:record.last_bin + 1] / record.points
    amplitude = 2 * np.abs(bins)
    amplitude[0] /= 2
    return np.arange(record.last_bin + 1) / record.length, amplitude


def sfdr(time, wave, record, where="the waveform"):
    """Fundamental over the largest other bin of 1 to the band's last, in dB; the bins next to the
    fundamental are spurs like any other. Returns the figure, the spur's bin and the amplitudes."""
    check_span(time, record, where)
    if record.cycles > record.last_bin:
        raise SimulationError(f"the fundamental's bin {record.cycles} lies above the band")
    samples = resample(time, wave, record)
    _, amplitude = spectrum(samples, record)
    fundamental = amplitude[record.cycles]
    if not fundamental > FLOOR * np.abs(samples).max():
        raise SimulationError(f"{where} holds no fundamental at "
                              f"{record.fundamental / 1e6:.6f} MHz")
    others = amplitude.copy()
    others[[0, record.cycles]] = 0
    spur = int(np.argmax(others))
    if not others[spur] > 0:
        raise SimulationError(f"{where} holds nothing beside the fundamental in the band")
    return 20 * math.log10(fundamental / others[spur]), spur, amplitude


def harmonic_bin(order, record):
    """Bin of a harmonic after the update rate folds it into 0 to half the rate."""
    position = order * record.cycles % record.samples
    return min(position, record.samples - position)


def mean(time, wave, record):
    """Average over the record, trapezoidal between the simulator's points."""
    span, waves = window(time, {"wave": wave}, record.start, record.stop)
    values = waves["wave"]
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(span)) / record.length)


# FIGURES
def figures(path, record):
    """Every figure by its printed name: the SFDR in dBc with its spur, the harmonics that fold
    into the band, OUTP's amplitude and the drift over the record in mV, and the supply current
    in uA, averaged over the record and at the first operating point."""
    table = read_table(path)
    time, outp = table["time"], table["outp"]
    figure, spur, amplitude = sfdr(time, outp, record, f"{path}: OUTP")
    fundamental = amplitude[record.cycles]
    values = {"sfdr_dbc": figure,
              "spur_mhz": spur / record.length / 1e6,
              "fundamental_mv": float(fundamental) * 1e3}
    for order in (2, 3):
        level = amplitude[harmonic_bin(order, record)]
        if not level > 0:
            raise SimulationError(f"{path}: OUTP holds exactly nothing at harmonic {order}")
        values[f"hd{order}_dbc"] = 20 * math.log10(level / fundamental)
    # Repeated, a drift across the record is a sawtooth that puts drift / (pi k) in bin k, so
    # 0.1 mV gives at most -73.9 dBc of a full-scale fundamental (157.5 mV), in bin 1.
    ends = np.interp([record.start, record.stop], time, outp)
    drift = float(ends[1] - ends[0])
    if abs(drift) > DRIFT:
        raise SimulationError(f"{path}: OUTP ends the record {drift * 1e3:+.3f} mV from where it "
                              f"starts, past {DRIFT * 1e3:g} mV, so the start has not settled")
    values["drift_mv"] = drift * 1e3
    values["sine_supply_ua"] = mean(time, table["idd"], record) * 1e6
    values["idd_start_ua"] = float(table["idd"][0]) * 1e6
    return values
