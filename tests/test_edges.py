import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from santile.analysis import spice
from santile.errors import SimulationError
from santile.measure import edges

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "driver_edges_pwl.sp"

BITS = 6
VDD = 1.2
X = 0.8
CURRENT = 10e-6
RAMP = 100e-12          # D
GATE = 200e-12          # switch gates
HOLD = 2e-9             # D high
FIRST = 0.5e-9          # bit 0's D rise; each later bit 0.4 ns on
END = 6.5e-9


# SYNTHETIC WAVEFORMS
def ramp(middle, start, end):
    return [(middle - GATE / 2, start), (middle + GATE / 2, end)]


def bump(edge, height):
    return [(edge, X), (edge + 300e-12, X + height), (edge + 600e-12, X)]


def kick(edge, depth):
    """X pulled down by the making gate and charged back by the source."""
    return [(edge, X), (edge + 100e-12, X - depth), (edge + 500e-12, X)]


def handover(edge, dip):
    """Corners of the current leaving one switch and of the current entering the other, late
    enough that their sum falls to dip of the whole."""
    late = (1 - dip) * 100e-12
    leave = [(edge + 100e-12, CURRENT), (edge + 200e-12, 0)]
    enter = [(edge + 100e-12 + late, 0), (edge + 200e-12 + late, CURRENT)]
    return leave, enter


def bit(number, make=(160e-12, 160e-12), breaks=(310e-12, 310e-12), vthn=0.45, vthp=0.45,
        rise=(0.05, 0.05), dip=(0.6, 0.6), drop=None):
    """Corners (time, value) of one bit; the pairs are for the rising and the falling D edge.
    At these defaults GP and GN cross at 150 mV on both edges and every margin is 200 mV."""
    start = FIRST + 0.4e-9 * number
    up, down = start + RAMP / 2, start + HOLD + RAMP / 2
    leave_up, enter_up = handover(up, dip[0])
    leave_down, enter_down = handover(down, dip[1])
    return {"d": [(0, 0), (start, 0), (start + RAMP, VDD), (start + HOLD, VDD),
                  (start + HOLD + RAMP, 0)],
            "gp": [(0, VDD), *ramp(up + make[0], VDD, 0), *ramp(down + breaks[1], 0, VDD)],
            "gn": [(0, 0), *ramp(up + breaks[0], 0, VDD), *ramp(down + make[1], VDD, 0)],
            "x": ([(0, X), *bump(up, rise[0]), *bump(down, rise[1])] if drop is None else
                  [(0, X), *kick(up, drop[0]), *kick(down, drop[1])]),
            "ip": [(0, 0), *enter_up, *leave_down],
            "in": [(0, CURRENT), *leave_up, *enter_down],
            "vthp": [(0, vthp)],
            "vthn": [(0, vthn)]}


def header(signal, number):
    name = f"v({signal}{number})" if signal in ("d", "gp", "gn", "x") else f"{signal}{number}"
    return name.upper() if number == 5 else name


def write(path, bits=None, drop=()):
    """A wrdata table of six bits, nominal where bits gives none, sampled at every corner."""
    bits = {number: bit(number) for number in range(6)} | (bits or {})
    waves = {"v(vdd)": [(0, VDD)]}
    for number, corners in sorted(bits.items()):
        waves |= {header(signal, number): corners[signal] for signal in edges.SIGNALS}
    waves = {name: corners for name, corners in waves.items() if name not in drop}
    # corners reached by different sums differ in the last bits, so they meet on a 1 fs grid
    time = np.unique(np.round([0, END, *(t for corners in waves.values() for t, _ in corners)], 15))
    columns = [time, *(np.interp(time, *zip(*corners)) for corners in waves.values())]
    np.savetxt(path, np.column_stack(columns), fmt="%.10e", header=" ".join(["time", *waves]),
               comments="")
    return path


def figures(tmp_path, bits=None):
    return edges.figures(write(tmp_path / "drivers.txt", bits), BITS)


# FIGURES
def test_nominal_bits(tmp_path):
    values = figures(tmp_path)
    assert values["cross_mv_b3_fall"] == pytest.approx(150, abs=1e-3)
    assert values["headroom_mv_b3_fall"] == pytest.approx(350, abs=1e-3)
    assert values["x_rise_mv_b3_rise"] == pytest.approx(50, abs=1e-3)
    assert values["x_dip_mv_b3_rise"] == pytest.approx(0, abs=1e-3)
    assert values["pair_pct_b3_rise"] == pytest.approx(60, abs=1e-3)
    assert values["make_ps_b3_rise"] == pytest.approx(160, abs=1e-3)
    assert values["break_ps_b3_fall"] == pytest.approx(310, abs=1e-3)
    assert values["spread_ps"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("worst", [0, 5])
def test_the_deepest_dip_of_x_counts(tmp_path, worst):
    # every other bit dips 20 mV on its falling edge, the worst 115 mV on its rising one
    bits = {number: bit(number, drop=(0.01, 0.02)) for number in range(6)}
    bits[worst] = bit(worst, drop=(0.115, 0.02))
    values = figures(tmp_path, bits)
    assert values[f"x_dip_mv_b{worst}_rise"] == pytest.approx(115, abs=1e-3)
    assert values[f"x_dip_mv_b{5 - worst}_fall"] == pytest.approx(20, abs=1e-3)
    assert values["x_dip_mv"] == pytest.approx(115, abs=1e-3)
    assert values["x_rise_mv"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("vthn, margin", [(0.6495, 0.5), (0.6505, -0.5)])
def test_crossing_just_inside_and_past_the_headroom(tmp_path, vthn, margin):
    values = figures(tmp_path, {0: bit(0, vthn=vthn)})
    assert values["cross_mv_b0_rise"] == pytest.approx(150, abs=1e-3)
    assert values["cross_margin_mv_b0_rise"] == pytest.approx(margin, abs=1e-3)
    assert values["cross_margin_mv"] == pytest.approx(margin, abs=1e-3)


def test_the_highest_of_three_crossings_counts(tmp_path):
    # GP crosses GN at 120 mV, then a glitch takes it over GN's 300 mV shelf and back
    glitch = bit(3)
    up = FIRST + 3 * 0.4e-9 + RAMP / 2
    glitch["gp"] = [(0, VDD), (up + 100e-12, VDD), (up + 200e-12, 0), (up + 400e-12, 0),
                    (up + 500e-12, 0.5), (up + 600e-12, 0), *glitch["gp"][-2:]]
    glitch["gn"] = [(0, 0), (up + 150e-12, 0), (up + 250e-12, 0.3), (up + 700e-12, 0.3),
                    (up + 800e-12, 0.9), (up + 850e-12, VDD), *glitch["gn"][-2:]]
    values = figures(tmp_path, {3: glitch})
    assert values["cross_mv_b3_rise"] == pytest.approx(300, abs=1e-3)
    assert values["make_ps_b3_rise"] == pytest.approx(150, abs=1e-3)
    assert values["break_ps_b3_rise"] == pytest.approx(750, abs=1e-3)


@pytest.mark.parametrize("worst", [0, 5])
def test_summary_takes_the_worst_bit(tmp_path, worst):
    # a late complement make lifts the falling edge's crossing to 330 mV and skews by -60 ps
    values = figures(tmp_path, {worst: bit(worst, make=(160e-12, 220e-12), vthp=0.48,
                                           rise=(0.08, 0.05), dip=(0.4, 0.6))})
    expected = {"cross_mv": 330, "headroom_mv": 320, "cross_margin_mv": -10, "x_rise_mv": 80,
                "pair_pct": 40, "skew_ps": 60, "spread_ps": 60}
    assert {name: round(values[name], 3) for name in expected} == expected
    assert values[f"skew_make_ps_b{worst}"] == pytest.approx(-60, abs=1e-3)


@pytest.mark.parametrize("slow, skew", [("true", 30), ("complement", -30)])
def test_skew_sign(tmp_path, slow, skew):
    # the true path drives GP, which falls on the rising edge and rises on the falling one
    late = 30e-12
    if slow == "true":
        slow_bit = bit(2, make=(160e-12 + late, 160e-12), breaks=(310e-12, 310e-12 + late))
    else:
        slow_bit = bit(2, make=(160e-12, 160e-12 + late), breaks=(310e-12 + late, 310e-12))
    values = figures(tmp_path, {2: slow_bit})
    assert values["skew_make_ps_b2"] == pytest.approx(skew, abs=1e-3)
    assert values["skew_break_ps_b2"] == pytest.approx(skew, abs=1e-3)
    assert values["skew_ps"] == pytest.approx(30, abs=1e-3)


# ERRORS
def garble(path, line, change):
    lines = path.read_text().splitlines()
    fields = lines[line].split()
    lines[line] = " ".join(change(fields))
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("change, message", [
    (lambda fields: [*fields[:7], "1.2e-3x", *fields[8:]], "not a number"),
    (lambda fields: fields[:-1], "fields where"),
    (lambda fields: [*fields[:7], "nan", *fields[8:]], "is nan"),
    (lambda fields: ["0", *fields[1:]], "time does not rise")])
def test_a_broken_row_is_an_error(tmp_path, change, message):
    path = write(tmp_path / "drivers.txt")
    garble(path, 20, change)
    with pytest.raises(SimulationError, match=message):
        edges.figures(path, BITS)


def test_a_missing_file_is_an_error(tmp_path):
    with pytest.raises(SimulationError, match="cannot read"):
        edges.figures(tmp_path / "drivers.txt", BITS)


def test_a_missing_column_is_an_error(tmp_path):
    path = write(tmp_path / "drivers.txt", drop=("vthp3",))
    with pytest.raises(SimulationError, match="bit 3: .* no column vthp3"):
        edges.figures(path, BITS)


def test_gates_that_never_cross_are_an_error(tmp_path):
    # GN breaks after the window, so both gates sit at 0 V without changing order
    path = write(tmp_path / "drivers.txt", {4: bit(4, breaks=(1.7e-9, 310e-12))})
    with pytest.raises(SimulationError, match="bit 4 rise: GP and GN do not cross"):
        edges.figures(path, BITS)


def test_a_gate_short_of_half_supply_is_an_error(tmp_path):
    stuck = bit(1)
    stuck["gp"] = [(time, max(value, 0.7)) for time, value in stuck["gp"]]
    path = write(tmp_path / "drivers.txt", {1: stuck})
    with pytest.raises(SimulationError, match="bit 1 rise: GP does not fall through VDD/2"):
        edges.figures(path, BITS)


def test_two_rising_edges_are_an_error(tmp_path):
    twice = bit(5)
    twice["d"] = [*twice["d"], (END - 0.4e-9, 0), (END - 0.3e-9, VDD)]
    path = write(tmp_path / "drivers.txt", {5: twice})
    with pytest.raises(SimulationError, match="bit 5: D has 2 rising and 1 falling"):
        edges.figures(path, BITS)


# OTHER BIT COUNTS
def test_fewer_bits_read_only_their_own_columns(tmp_path):
    values = edges.figures(write(tmp_path / "drivers.txt", drop=("V(D5)", "GP5")), 5)
    assert "cross_mv_b4_rise" in values and "cross_mv_b5_rise" not in values


def test_more_bits_than_the_table_holds_are_an_error(tmp_path):
    with pytest.raises(SimulationError, match="bit 6: the driver waveforms have no column d6"):
        edges.figures(write(tmp_path / "drivers.txt"), 7)


# COMMAND
def test_command_prints_every_figure(tmp_path):
    write(tmp_path / "drivers.txt")
    result = subprocess.run([sys.executable, "benches/drivers_post.py"], cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 6 * 2 * 8 + 6 * 2 + 4 + 8
    assert "cross_mv_b5_fall = 150.000" in lines
    assert lines[-1] == "spread_ps = 0.000"


def test_command_fails_on_an_error(tmp_path):
    result = subprocess.run([sys.executable, "benches/drivers_post.py", str(tmp_path / "none.txt")],
                            cwd=ROOT, capture_output=True, text=True)
    assert (result.returncode, result.stdout) == (1, "")
    assert "cannot read" in result.stderr


# NGSPICE
def test_figures_agree_with_ngspice_measures(tmp_path):
    executable = shutil.which("ngspice")
    assert executable, "ngspice is not on PATH"
    shutil.copy(DECK, tmp_path / DECK.name)
    result = subprocess.run([executable, "-b", DECK.name], cwd=tmp_path,
                            env={**os.environ, "OMP_NUM_THREADS": "1"},
                            capture_output=True, text=True, timeout=120)
    measured = spice.parse(result.returncode, result.stdout, result.stderr,
                           ["cross_rise", "cross_fall", "make_rise", "make_fall"], DECK.name)
    values = edges.figures(tmp_path / "drivers.txt", BITS)
    # hand values from the deck's corners: bit 2's D crosses VDD/2 at 1.35 and 3.35 ns
    checks = [("cross_mv_b2_rise", 150, measured["cross_rise"] * 1e3, 1),
              ("cross_mv_b2_fall", 120, measured["cross_fall"] * 1e3, 1),
              ("make_ps_b2_rise", 150, measured["make_rise"] * 1e12, 2),
              ("make_ps_b2_fall", 170, measured["make_fall"] * 1e12, 2)]
    for name, hand, measure, tolerance in checks:
        assert values[name] == pytest.approx(hand, abs=tolerance), name
        assert values[name] == pytest.approx(measure, abs=tolerance), name
    assert values["break_ps_b2_rise"] == pytest.approx(300, abs=2)
    assert values["break_ps_b2_fall"] == pytest.approx(330, abs=2)
    assert values["skew_make_ps_b2"] == pytest.approx(-20, abs=2)
    assert values["skew_break_ps_b2"] == pytest.approx(30, abs=2)
