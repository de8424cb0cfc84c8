import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from santile.analysis import spice
from santile.errors import ParameterError, SimulationError
from santile.r2r6 import buffer

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("buffer_study", ROOT / "doc" / "buffer.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)


# WORST OF A LIST
@pytest.mark.parametrize("values", [{"tt": 61.0, "fast": 59.0}, {"fast": 59.0, "tt": 61.0}])
def test_least_in_either_order(values):
    assert study.worst(values, "min") == (59.0, "fast")


@pytest.mark.parametrize("values", [{"tt": 9.5, "slow": 9.7}, {"slow": 9.7, "tt": 9.5}])
def test_greatest_in_either_order(values):
    assert study.worst(values, "max") == (9.7, "slow")


@pytest.mark.parametrize("values", [{"tt": -3.0, "fast": 2.0}, {"fast": 2.0, "tt": -3.0}])
def test_error_is_judged_by_magnitude(values):
    assert study.worst(values, "abs") == (-3.0, "tt")


def test_a_tie_goes_to_the_first_corner():
    assert study.worst({"tt": 1.0, "slow": 1.0}, "max") == (1.0, "tt")


@pytest.mark.parametrize("values, error", [({}, ParameterError),
                                           ({"tt": 1.0, "slow": math.nan}, SimulationError),
                                           ({"tt": 1.0, "slow": "1.0"}, SimulationError)])
def test_no_worst_of_an_empty_or_garbled_list(values, error):
    with pytest.raises(error):
        study.worst(values, "min")


# TARGETS
@pytest.mark.parametrize("value, missed", [(59.99, True), (60.0, False), (60.01, False)])
def test_least_target(value, missed):
    assert study.misses(value, ("min", 60.0)) is missed


@pytest.mark.parametrize("value, missed", [(-10.01, True), (-9.99, False), (9.99, False),
                                           (10.01, True)])
def test_error_target_holds_both_signs(value, missed):
    assert study.misses(value, ("abs", 10.0)) is missed


# FIGURES FROM NGSPICE
def printed(**values):
    return "\n".join(f"{name} = {value}" for name, value in values.items())


def test_every_operating_figure_is_read():
    names = study.operating_names(0)
    values = spice.parse(0, printed(**{name: 1.5 for name in names}), "", names)
    assert values == {name: 1.5 for name in names}


def test_a_missing_figure_fails():
    names = study.operating_names(0)
    with pytest.raises(SimulationError, match="printed no supply_0"):
        spice.parse(0, printed(error_0=0.3), "", names)


def test_a_garbled_figure_fails():
    with pytest.raises(SimulationError, match="holds no number"):
        spice.parse(0, "supply_0 = 9.5uA", "", ["supply_0"])


# LOOP GAIN
def write_response(folder, code, gain, poles, closed=None):
    frequency = np.logspace(0, 9, 361)
    s = 1j * frequency
    loop = gain / np.prod([1 + s / pole for pole in poles], axis=0)
    closed = loop / (1 + loop) if closed is None else closed
    phase = np.degrees(np.unwrap(np.angle(loop)))
    lines = ["frequency loop_db loop_deg closed_db"]
    lines += [f"{f:.10e} {20 * np.log10(abs(a)):.10e} {p:.10e} {20 * np.log10(abs(c)):.10e}"
              for f, a, p, c in zip(frequency, loop, phase, closed)]
    (folder / f"ac_{code}.txt").write_text("\n".join(lines) + "\n")
    return loop


def test_loop_figures_of_two_poles_by_hand(tmp_path):
    # 1000 (60 dB), poles at 10 kHz and 20 MHz: unity near 9.47 MHz, margin 90 - atan(9.47/20)
    write_response(tmp_path, 63, 1000.0, (1e4, 2e7))
    figures = study.small_signal_figures(tmp_path, 63)
    unity = 1e4 * 1000 / math.sqrt(1 + (figures["unity_63"] * 1e6 / 2e7) ** 2) / 1e6
    assert figures["gain_63"] == pytest.approx(60.0, abs=0.01)
    assert figures["unity_63"] == pytest.approx(unity, rel=0.01)
    assert figures["pm_63"] == pytest.approx(90 - math.degrees(math.atan(unity / 20)), abs=0.5)
    assert figures["bandwidth_63"] > figures["unity_63"]


def test_a_garbled_response_fails(tmp_path):
    write_response(tmp_path, 0, 1000.0, (1e4, 2e7))
    path = tmp_path / "ac_0.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace(lines[5].split()[2], "nan")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SimulationError):
        study.small_signal_figures(tmp_path, 0)


def test_a_missing_response_fails(tmp_path):
    with pytest.raises(SimulationError, match="cannot read"):
        study.small_signal_figures(tmp_path, 0)


# STEPS
TAU = 8e-9


def steps(late=None):
    """OUT of a follower of one pole, with a late excursion from the small step's final value
    (V above it, at 400 ns) if asked."""
    time = np.arange(0, study.STOP + 0.05e-9, 0.1e-9)
    edges = [(0.0, study.SMALL[0]), (study.SMALL_UP, study.SMALL[1]),
             (study.SMALL_DOWN, study.SMALL[0]), (study.TO_LOW, study.LARGE[0]),
             (study.LARGE_UP, study.LARGE[1]), (study.LARGE_DOWN, study.LARGE[0])]
    out = np.full_like(time, edges[0][1])
    for (start, level), (_, before) in zip(edges[1:], edges):
        after = time >= start
        out[after] = level + (before - level) * np.exp(-(time[after] - start) / TAU)
    if late is not None:
        bump = np.abs(time - 400e-9) < 0.5e-9
        out[bump] = study.SMALL[1] + late
    return time, out


def test_settling_of_one_pole():
    time, out = steps()
    figures = study.step_figures(time, out)
    # 5 mV into a 2.5 mV band: one time constant times ln 2
    assert figures["settle_up"] == pytest.approx(TAU * math.log(2), rel=0.01)
    assert figures["settle_down"] == pytest.approx(TAU * math.log(2), rel=0.01)


@pytest.mark.parametrize("late, settled_late", [(0.0025 + 1e-5, True), (0.0025 - 1e-5, False)])
def test_a_late_excursion_just_past_and_just_within_the_band(late, settled_late):
    time, out = steps(late)
    figures = study.step_figures(time, out)
    if settled_late:
        assert figures["settle_up"] == pytest.approx(400e-9 + 0.5e-9 - study.SMALL_UP, abs=0.2e-9)
        assert figures["settle"] == figures["settle_up"]
    else:
        assert figures["settle_up"] == pytest.approx(TAU * math.log(2), rel=0.01)


def test_slew_of_one_pole_is_its_10_to_90_rate():
    time, out = steps()
    figures = study.step_figures(time, out)
    rate = 0.8 * (study.LARGE[1] - study.LARGE[0]) / (TAU * math.log(9))
    assert figures["slew_rise"] == pytest.approx(rate, rel=0.01)
    assert figures["slew_fall"] == pytest.approx(rate, rel=0.01)


def test_slew_takes_the_slower_edge():
    time, out = steps()
    fall = time >= study.LARGE_DOWN
    out[fall] = np.maximum(study.LARGE[0], study.LARGE[1] - 5e6 * (time[fall] - study.LARGE_DOWN))
    figures = study.step_figures(time, out)
    assert figures["slew_fall"] == pytest.approx(5e6, rel=1e-3)
    assert figures["slew"] == figures["slew_fall"] < figures["slew_rise"]


def test_a_step_that_never_reaches_90_percent_fails():
    time, out = steps()
    rise = (time >= study.LARGE_UP) & (time < study.LARGE_DOWN)
    out[rise] = np.minimum(out[rise], 0.30)
    with pytest.raises(SimulationError, match="does not pass"):
        study.step_figures(time, out)


def test_the_input_source_steps_as_the_figures_expect():
    points = study.step_source()[4:-1].split()
    times = [float(text.rstrip("n")) * 1e-9 for text in points[::2]]
    levels = [float(text) for text in points[1::2]]
    assert times == sorted(times)
    for start, level in ((study.SMALL_UP, study.SMALL[1]), (study.SMALL_DOWN, study.SMALL[0]),
                         (study.LARGE_UP, study.LARGE[1]), (study.LARGE_DOWN, study.LARGE[0])):
        at = start + 1e-9
        assert levels[times.index(pytest.approx(at))] == level


# MISMATCH SEEDS
def test_seeds_that_repeat_and_differ_pass():
    study.check_seeds({"1": 0.5, "2": -1.2, "3": 2.0}, 0.5)


def test_a_first_seed_that_does_not_repeat_fails():
    with pytest.raises(SimulationError, match="two runs"):
        study.check_seeds({"1": 0.5, "2": -1.2}, 0.51)


def test_seeds_that_agree_fail():
    with pytest.raises(SimulationError, match="drawn anew"):
        study.check_seeds({"1": 0.5, "2": 0.5}, 0.5)


def test_the_seed_is_set_before_the_circuit_is_read():
    deck = study.mismatch_deck(Path("/x/circuit.cir"), 7)
    assert deck.index("setseed 7") < deck.index("source /x/circuit.cir")


# NETLIST
def test_the_folded_cascode_is_the_device_table():
    lines = study.FOLDED.subcircuit()
    mos = [line for line in lines if "sg13_lv_" in line]
    assert len(mos) == len(buffer.devices()) == sum(group[2] for group in buffer.GROUPS)
    for device, line in zip(buffer.devices(), mos):
        name, drain, gate, source, bulk, model, *sizes = line.split()
        assert (name, drain, gate, source, bulk) == (f"X{device.name}", device.drain,
                                                     device.gate, device.source, device.bulk)
        assert sizes == [f"w={device.size.w:g}u", f"l={device.size.l:g}u", "ng=1", "m=1"]
    side = buffer.MILLER[1]
    assert f"XCC O1 CZ cap_cmim w={side:g}u l={side:g}u" in lines
    size = buffer.NULLING_RESISTOR[1]
    assert f"XRZ CZ OUT VSS rppd w={size.w:g}u l={size.l:g}u b=0" in lines
    assert lines[0] == ".subckt folded VDD VSS IREF INP INN OUT" and lines[-1] == ".ends"


def test_a_group_of_no_units_fails():
    with pytest.raises(ParameterError, match="unit count"):
        study.units((("MP1", buffer.GROUPS[0][1], 0, "A", "B", "C"),))


# PAGE
def test_tables_replace_only_the_text_between_the_comments(tmp_path, monkeypatch):
    page = tmp_path / "buffer.rst"
    page.write_text(f"Title\n\n{study.START}; old\nold table\n{study.END}\n\nProse after.\n")
    monkeypatch.setattr(study, "PAGE", page)
    study.write_page(f"{study.START}; new\nnew table\n{study.END}")
    assert page.read_text() == (f"Title\n\n{study.START}; new\nnew table\n{study.END}\n\n"
                                "Prose after.\n")


def test_a_page_without_the_comments_is_not_written(tmp_path, monkeypatch):
    page = tmp_path / "buffer.rst"
    page.write_text("Title\n")
    monkeypatch.setattr(study, "PAGE", page)
    with pytest.raises(SystemExit):
        study.write_page(f"{study.START}\n{study.END}")
    assert page.read_text() == "Title\n"


def test_bow_is_code_32_against_the_line_of_the_ends():
    assert study.bow({"error_0": 1.0, "error_32": 0.5, "error_63": -2.0}) == pytest.approx(1.0)


# A FIGURE THAT SOME CORNERS DID NOT GIVE
@pytest.mark.parametrize("corners", [
    {"tt": {"bandwidth_0": 12.0}, "slow": {"bandwidth_0": None}, "fast": {"bandwidth_0": 9.0}},
    {"fast": {"bandwidth_0": 9.0}, "slow": {"bandwidth_0": None}, "tt": {"bandwidth_0": 12.0}}])
def test_the_worst_is_taken_over_the_corners_that_gave_it(corners):
    assert study.figure(corners, "bandwidth_0", "min") == (9.0, "fast", ["slow"])


def test_no_corner_gave_the_figure():
    corners = {"tt": {"bandwidth_0": None}, "slow": {"bandwidth_0": None}}
    assert study.figure(corners, "bandwidth_0", "min") == (None, None, ["tt", "slow"])


def test_a_response_that_crosses_twice_gives_no_bandwidth(tmp_path):
    frequency = np.logspace(3, 9, 241)
    closed = np.where((frequency > 2e7) & (frequency < 6e7), -6.0, 0.0)
    closed[frequency >= 1.5e8] = -10.0
    loop_db = 60 - 20 * np.log10(frequency / 1e3)
    phase = -90 * frequency / (frequency + 1e3)
    rows = "\n".join(f" {f:.6e} {g:.6f} {p:.6f} {c:.6f}"
                     for f, g, p, c in zip(frequency, loop_db, phase, closed))
    (tmp_path / "ac_0.txt").write_text(" frequency loop_db loop_deg closed_db\n" + rows + "\n")
    assert study.small_signal_figures(tmp_path, 0)["bandwidth_0"] is None
