import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from santile import kit as kits
from santile.analysis import spice
from santile.errors import SimulationError
from santile.idac6.benches import SINE
from santile.measure import spectrum

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "sine.sp"
sys.path.insert(0, str(ROOT / "benches"))
import sine_deck  # noqa: E402

RECORD = SINE
F0 = RECORD.fundamental
BIN = 1 / RECORD.length         # Hz
AMPLITUDE = 0.15                # V
OFFSET = 0.16                   # V
SPACING = 0.6e-9                # s, mean simulator step of the synthetic tables
IDD = 64e-6                     # A


# SYNTHETIC WAVEFORMS
def times(end=RECORD.stop + 5e-9, spacing=SPACING, seed=1):
    """A rising, uneven grid from 0 to end whose steps lie within 0.5 to 1.5 times spacing."""
    rng = np.random.default_rng(seed)
    steps = spacing * rng.uniform(0.5, 1.5, int(end / spacing * 1.2))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.concatenate((time[time < end], [end]))


def sine(time, spurs=()):
    """The full-scale sine at the record's fundamental on OFFSET, with spurs as (bin, dBc)."""
    wave = OFFSET + AMPLITUDE * np.sin(2 * np.pi * F0 * time)
    for position, dbc in spurs:
        wave += AMPLITUDE * 10 ** (dbc / 20) * np.cos(2 * np.pi * position * BIN * time + 0.3)
    return wave


def write(path, time, outp, idd=None, drop=()):
    columns = {"time": time, "v(outp)": outp, "v(outn)": 2 * OFFSET - outp,
               "idd": np.full_like(time, IDD) if idd is None else idd}
    columns = {name: values for name, values in columns.items() if name not in drop}
    np.savetxt(path, np.column_stack(list(columns.values())), fmt="%.12e",
               header=" ".join(columns), comments="")
    return path


def table(tmp_path, spurs=(), **keywords):
    time = times(**keywords)
    return write(tmp_path / "sine.txt", time, sine(time, spurs))


def staircase(values, record, rise=1e-15):
    """Corners of a sampled-and-held waveform: each sample's value from the start of its period,
    reached rise after it, the lead-in and one sample past the record included."""
    sequence = np.concatenate((values[record.samples - record.lead:], values, values[:1]))
    starts = (np.arange(sequence.size) - record.lead) * record.period + record.start
    time = np.column_stack((starts, starts + rise)).ravel()[1:]
    wave = np.repeat(sequence, 2)[:-1]
    return time, wave


def coarse(record=RECORD):
    """The record with any simulator step allowed, for waveforms given only at their corners."""
    return dataclasses.replace(record, gap=record.length)


# CODES AND RECORD
@pytest.mark.parametrize("bits", [4, 6])
def test_the_codes_span_the_bit_count(bits):
    codes = spectrum.codes(dataclasses.replace(RECORD, bits=bits))
    assert (min(codes), max(codes)) == (0, 2 ** bits - 1)


def test_the_codes_are_a_full_scale_sine_with_every_phase_apart():
    codes = spectrum.codes(RECORD)
    assert len(codes) == 256 and min(codes) == 0 and max(codes) == 63
    assert codes[:8] == [32, 41, 50, 57, 62, 63, 61, 56]
    assert codes[128] == 32
    assert F0 == pytest.approx(1.015625e6, abs=1e-6)
    assert math.gcd(RECORD.cycles, RECORD.samples) == 1
    assert spectrum.lead_codes(RECORD) == codes[-RECORD.lead:]


def test_the_record_and_the_band_in_bins():
    assert RECORD.points == 1_280_000
    assert RECORD.last_bin == 128
    bins = [spectrum.harmonic_bin(order, RECORD) for order in (2, 3, 10, 11)]
    assert bins == [26, 39, 126, 113]


def test_a_record_that_is_no_whole_number_of_steps_is_an_error():
    with pytest.raises(SimulationError, match="not a whole number of 7 ps steps"):
        dataclasses.replace(RECORD, step=7e-12).points


# SYNTHETIC COMPARISONS
def test_a_second_harmonic_at_minus_50_dbc_reads_within_half_a_db(tmp_path):
    values = spectrum.figures(table(tmp_path, [(2 * RECORD.cycles, -50)]), RECORD)
    assert values["sfdr_dbc"] == pytest.approx(50, abs=0.5)
    assert values["sfdr_dbc"] == pytest.approx(50, abs=0.01)
    assert values["hd2_dbc"] == pytest.approx(-50, abs=0.01)
    assert values["spur_mhz"] == pytest.approx(2 * F0 / 1e6, abs=1e-9)
    assert values["fundamental_mv"] == pytest.approx(AMPLITUDE * 1e3, abs=1e-3)


def test_a_staircase_of_a_sine_has_its_images_where_the_sinc_puts_them():
    # Held for a whole update period, the sine's fundamental is weighted by sinc(f0/fs) and its
    # first images at fs - f0 and fs + f0 by sinc of theirs, so the image below fs stands at
    # f0 / (fs - f0) of the fundamental, -25.43 dBc, with the one above at f0 / (fs + f0).
    record = coarse(dataclasses.replace(RECORD, band=25e6))
    n = np.arange(record.samples)
    values = AMPLITUDE * np.sin(2 * np.pi * record.cycles * n / record.samples)
    time, wave = staircase(values, record)
    figure, spur, amplitude = spectrum.sfdr(time, wave, record)
    fs = record.rate
    assert amplitude[record.cycles] == pytest.approx(AMPLITUDE * np.sinc(F0 / fs), rel=1e-6)
    assert spur == record.samples - record.cycles
    assert figure == pytest.approx(20 * math.log10((fs - F0) / F0), abs=1e-3)
    assert figure == pytest.approx(25.43, abs=0.01)
    above = amplitude[record.samples + record.cycles] / amplitude[record.cycles]
    assert 20 * math.log10(above) == pytest.approx(20 * math.log10(F0 / (fs + F0)), abs=1e-3)
    # nothing else below half the rate
    assert amplitude[1:record.samples // 2 + 1].max() == amplitude[record.cycles]
    inside = np.delete(amplitude[1:record.samples // 2 + 1], record.cycles - 1)
    assert inside.max() < 1e-9 * amplitude[record.cycles]


def test_an_ideal_six_bit_staircase_reads_the_dft_of_its_codes():
    # the held codes' band holds their 256-point DFT, each bin weighted by sinc(f/fs)
    record = coarse()
    codes = np.array(spectrum.codes(RECORD), dtype=float)
    time, wave = staircase(codes, record)
    figure, spur, _ = spectrum.sfdr(time, wave, record)
    bins = np.arange(record.last_bin + 1)
    dft = np.abs(np.fft.rfft(codes))[:bins.size] * np.sinc(bins / record.samples)
    fundamental = dft[record.cycles]
    dft[[0, record.cycles]] = 0
    assert spur == int(np.argmax(dft)) == 27
    assert figure == pytest.approx(20 * math.log10(fundamental / dft.max()), abs=1e-6)
    assert figure == pytest.approx(49.07, abs=0.01)


# SPUR SEARCH
@pytest.mark.parametrize("level, figure", [(-44.99, 44.99), (-45.01, 45.01)])
def test_a_harmonic_just_inside_and_just_outside_the_row(tmp_path, level, figure):
    values = spectrum.figures(table(tmp_path, [(3 * RECORD.cycles, level), (60, -60)]), RECORD)
    assert values["sfdr_dbc"] == pytest.approx(figure, abs=0.002)
    assert values["hd3_dbc"] == pytest.approx(level, abs=0.002)


@pytest.mark.parametrize("spurs, position", [
    pytest.param([(1, -48), (128, -52)], 1, id="first bin larger"),
    pytest.param([(1, -52), (128, -48)], 128, id="last bin larger")])
def test_the_largest_spur_first_and_last_in_the_band(tmp_path, spurs, position):
    values = spectrum.figures(table(tmp_path, spurs), RECORD)
    assert values["sfdr_dbc"] == pytest.approx(48, abs=0.01)
    assert values["spur_mhz"] == pytest.approx(position * BIN / 1e6, abs=1e-9)


@pytest.mark.parametrize("position, figure", [(128, 40), (129, 55)])
def test_a_spur_just_inside_and_just_outside_the_band(tmp_path, position, figure):
    values = spectrum.figures(table(tmp_path, [(position, -40), (50, -55)]), RECORD)
    assert values["sfdr_dbc"] == pytest.approx(figure, abs=0.01)


@pytest.mark.parametrize("side", [-1, 1])
def test_the_bins_beside_the_fundamental_are_spurs(tmp_path, side):
    values = spectrum.figures(table(tmp_path, [(RECORD.cycles + side, -47), (90, -55)]), RECORD)
    assert values["sfdr_dbc"] == pytest.approx(47, abs=0.01)
    assert values["spur_mhz"] == pytest.approx((RECORD.cycles + side) * BIN / 1e6, abs=1e-9)


def test_the_output_offset_is_no_spur(tmp_path):
    # OFFSET is 0.16 V, 0.6 dB over the fundamental
    values = spectrum.figures(table(tmp_path, [(70, -58)]), RECORD)
    assert values["sfdr_dbc"] == pytest.approx(58, abs=0.01)


def test_a_waveform_outside_the_record_is_not_read(tmp_path):
    # a 40 mV step that ends 2 ns ahead of the record and one that starts 2 ns after it
    time = times()
    outp = sine(time, [(33, -56)])
    outp[time < RECORD.start - 2e-9] += 0.04
    outp[time > RECORD.stop + 2e-9] -= 0.04
    values = spectrum.figures(write(tmp_path / "sine.txt", time, outp), RECORD)
    assert values["sfdr_dbc"] == pytest.approx(56, abs=0.01)


# SUPPLY CURRENT AND DRIFT
def test_the_supply_current_is_the_record_average(tmp_path):
    # 60 uA at the record's start rising to 70 uA at its end, 1 mA from 2 ns before it and after
    time = times()
    idd = 60e-6 + 10e-6 * (time - RECORD.start) / RECORD.length
    idd[(time < RECORD.start - 2e-9) | (time > RECORD.stop + 2e-9)] = 1e-3
    idd[0] = 63.9e-6
    path = write(tmp_path / "sine.txt", time, sine(time, [(5, -50)]), idd)
    values = spectrum.figures(path, RECORD)
    assert values["sine_supply_ua"] == pytest.approx(65, abs=1e-3)
    assert values["idd_start_ua"] == pytest.approx(63.9, abs=1e-9)


def drifting(tmp_path, drift):
    """A table whose OUTP rises by drift (V) across the record, and holds before and after it."""
    time = times()
    ramp = np.clip((time - RECORD.start) / RECORD.length, 0, 1)
    return write(tmp_path / "sine.txt", time, sine(time, [(5, -50)]) + drift * ramp)


@pytest.mark.parametrize("drift", [0.099e-3, -0.099e-3])
def test_a_drift_just_inside_the_allowed_is_the_record_end_less_its_start(tmp_path, drift):
    # linear interpolation of the sine at the record's two ends errs by under 1 uV
    values = spectrum.figures(drifting(tmp_path, drift), RECORD)
    assert values["drift_mv"] == pytest.approx(drift * 1e3, abs=1e-3)


@pytest.mark.parametrize("drift, printed", [(0.101e-3, "+0.101"), (-0.101e-3, "-0.101")])
def test_a_drift_just_past_the_allowed_is_an_error(tmp_path, drift, printed):
    with pytest.raises(SimulationError, match=f"OUTP ends the record {re.escape(printed)} mV from "
                                              f"where it starts, past 0.1 mV"):
        spectrum.figures(drifting(tmp_path, drift), RECORD)


def test_a_drift_puts_its_sawtooth_in_the_first_bin(tmp_path):
    # 0.099 mV across the record, alone against the fundamental: 0.099 / pi mV in bin 1
    time = times()
    ramp = np.clip((time - RECORD.start) / RECORD.length, 0, 1)
    outp = sine(time) + 0.099e-3 * ramp
    figure, spur, _ = spectrum.sfdr(time, outp, RECORD)
    assert spur == 1
    assert figure == pytest.approx(20 * math.log10(AMPLITUDE * math.pi / 0.099e-3), abs=0.01)


# ERRORS
@pytest.mark.parametrize("shortfall, passes", [(0, True), (1e-12, False)])
def test_a_record_ending_at_and_just_short_of_its_end(tmp_path, shortfall, passes):
    path = table(tmp_path, [(5, -50)], end=RECORD.stop - shortfall)
    if passes:
        assert spectrum.figures(path, RECORD)["sfdr_dbc"] == pytest.approx(50, abs=0.01)
    else:
        end = f"{(RECORD.stop - shortfall) * 1e9:.3f}"
        with pytest.raises(SimulationError, match=f"runs from 0.000 to {end} ns, short of"):
            spectrum.figures(path, RECORD)


def test_a_record_that_starts_late_is_an_error(tmp_path):
    time = times()
    time = time[time > RECORD.start + 1e-9]
    path = write(tmp_path / "sine.txt", time, sine(time, [(5, -50)]))
    with pytest.raises(SimulationError, match=f"short of the record from "
                                              f"{RECORD.start * 1e9:.3f}"):
        spectrum.figures(path, RECORD)


@pytest.mark.parametrize("gap, passes", [(0.9998, True), (1.0002, False)])
def test_a_simulator_step_just_inside_and_just_past_the_allowed(tmp_path, gap, passes):
    gap *= RECORD.gap
    time = times()
    hole = (time > 6e-6) & (time < 6e-6 + gap)
    time = np.unique(np.concatenate((time[~hole], [6e-6, 6e-6 + gap])))
    path = write(tmp_path / "sine.txt", time, sine(time, [(5, -50)]))
    if passes:
        assert spectrum.figures(path, RECORD)["sfdr_dbc"] == pytest.approx(50, abs=0.01)
    else:
        with pytest.raises(SimulationError, match=f"a step of {gap * 1e9:.3f} ns at 6000.000 ns"):
            spectrum.figures(path, RECORD)


def test_a_flat_output_is_an_error(tmp_path):
    time = times()
    path = write(tmp_path / "sine.txt", time, np.full_like(time, OFFSET))
    with pytest.raises(SimulationError, match="holds no fundamental at 1.015625 MHz"):
        spectrum.figures(path, RECORD)


def garble(path, line, change):
    lines = path.read_text().splitlines()
    lines[line] = " ".join(change(lines[line].split()))
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("change, message", [
    (lambda fields: [fields[0], "1.6e-1x", *fields[2:]], "outp is '1.6e-1x', not a number"),
    (lambda fields: fields[:-1], "3 fields where the header names 4"),
    (lambda fields: [*fields[:3], "nan"], "idd is nan"),
    (lambda fields: ["0", *fields[1:]], "time does not rise")])
def test_a_broken_row_is_an_error(tmp_path, change, message):
    path = table(tmp_path, [(5, -50)])
    garble(path, 9000, change)
    with pytest.raises(SimulationError, match=message):
        spectrum.figures(path, RECORD)


def test_a_missing_file_is_an_error(tmp_path):
    with pytest.raises(SimulationError, match="cannot read the sine waveforms"):
        spectrum.figures(tmp_path / "sine.txt", RECORD)


def test_an_empty_file_is_an_error(tmp_path):
    (tmp_path / "sine.txt").write_text("")
    with pytest.raises(SimulationError, match="holds no header and rows"):
        spectrum.figures(tmp_path / "sine.txt", RECORD)


@pytest.mark.parametrize("column, name", [("v(outp)", "outp"), ("idd", "idd")])
def test_a_missing_column_is_an_error(tmp_path, column, name):
    time = times()
    path = write(tmp_path / "sine.txt", time, sine(time), drop=(column,))
    with pytest.raises(SimulationError, match=f"no column {name}$"):
        spectrum.figures(path, RECORD)


# COMMAND
def test_command_prints_every_figure(tmp_path):
    table(tmp_path, [(2 * RECORD.cycles, -50)])
    result = subprocess.run([sys.executable, "benches/sine_post.py"], cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [
        "sfdr_dbc", "spur_mhz", "fundamental_mv", "hd2_dbc", "hd3_dbc", "drift_mv",
        "sine_supply_ua", "idd_start_ua"]
    assert "sfdr_dbc = 50.000" in lines


def test_command_fails_on_an_error(tmp_path):
    result = subprocess.run([sys.executable, "benches/sine_post.py", str(tmp_path / "none.txt")],
                            cwd=ROOT, capture_output=True, text=True)
    assert (result.returncode, result.stdout) == (1, "")
    assert "cannot read" in result.stderr


# DECK
def test_the_deck_is_the_generators():
    assert DECK.read_text() == sine_deck.deck()


def pwl_corners(deck, bit):
    """Corners of Vd<bit> read back from the deck's text, times in s and levels as 0 or 1."""
    lines = deck.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f"Vd{bit} "))
    text = lines[start]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        text += " " + line[1:]
    fields = text.split("(", 1)[1].rstrip(")").split()
    corners = []
    for time, level in zip(fields[::2], fields[1::2]):
        assert time.endswith("n")
        corners.append((float(time[:-1]) * 1e-9, 1 if level == "{vdd}" else int(level)))
    return corners


def test_the_deck_drives_the_codes_at_the_d_pins():
    deck = DECK.read_text()
    sequence = spectrum.lead_codes(RECORD) + spectrum.codes(RECORD)
    middles = (np.arange(len(sequence)) + 0.5) * RECORD.period
    read = np.zeros(len(sequence), dtype=int)
    for bit in range(6):
        corners = pwl_corners(deck, bit)
        time, level = np.array(corners).T
        assert np.all(np.diff(time) > 0)
        ramps = np.diff(time)[np.diff(level) != 0]
        assert ramps == pytest.approx(100e-12, abs=1e-18)
        read += (np.interp(middles, time, level) > 0.5).astype(int) << bit
    assert list(read) == sequence
    assert read[RECORD.lead] == 32


# NGSPICE
STAND_IN = """
.subckt idac6 vdd vss iref d0 d1 d2 d3 d4 d5 outp outn
Rref vdd iref 600k
Bp vdd outp I = 1u*(v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3) + 16*v(d4) + 32*v(d5))/{vdd}
Bn vdd outn I = 63u - 1u*(v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3) + 16*v(d4) + 32*v(d5))/{vdd}
.ends
"""


def test_figures_agree_with_a_hand_calculation_on_the_bench(tmp_path):
    # The stand-in is an ideal DAC whose currents follow the D ramps, so OUTP is the held codes
    # filtered by the 100 ps ramp (sinc(f t_edge)) and the load's 5 ns pole. Its band is the
    # codes' 256-point DFT weighted by sinc(f/fs), the ramp's sinc and the pole, and its supply
    # is the 63 uA of both outputs and the 1 uA through Rref.
    kit = kits.load()
    lines = DECK.read_text().splitlines()
    end = max(index for index, line in enumerate(lines) if line.strip().lower() == ".end")
    lines[end:end] = STAND_IN.strip().splitlines()
    (tmp_path / "sine.sp").write_text("\n".join(lines) + "\n")
    shutil.copy(kit.path("ngspice") / ".spiceinit", tmp_path / ".spiceinit")
    environment = {**os.environ, "PDK_ROOT": str(kit.root.parent), "PDK": kit.name,
                   "OMP_NUM_THREADS": "1"}
    result = subprocess.run(["ngspice", "-b", "sine.sp"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=300)
    spice.parse(result.returncode, result.stdout, result.stderr, [], "sine bench")
    values = spectrum.figures(tmp_path / "sine.txt", RECORD)

    codes = np.array(spectrum.codes(RECORD), dtype=float)
    bins = np.arange(RECORD.last_bin + 1)
    frequency = bins * BIN
    response = (np.sinc(bins / RECORD.samples) * np.sinc(frequency * sine_deck.EDGE)
                / np.abs(1 + 2j * np.pi * frequency * 5e3 * 1e-12))
    dft = np.abs(np.fft.rfft(codes))[:bins.size] * response
    fundamental = dft[RECORD.cycles]
    dft[[0, RECORD.cycles]] = 0
    hand = 20 * math.log10(fundamental / dft.max())
    assert values["spur_mhz"] == pytest.approx(np.argmax(dft) * BIN / 1e6, abs=1e-9)
    assert values["sfdr_dbc"] == pytest.approx(hand, abs=0.05)
    assert values["fundamental_mv"] == pytest.approx(fundamental * 2 / 256 * 5, abs=0.01)
    assert values["sine_supply_ua"] == pytest.approx(64, abs=0.01)
