import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from santile import kit as kits
from santile.analysis import spice
from santile.errors import SimulationError
from santile.idac6.benches import SUPPLY
from santile.measure import startup

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "startup.sp"

VDD = 1.2
UA = 1e-6
RAMP = 100e-9
LATE = 1.1e-6           # the later ramp's start
END = 6.2e-6
RISE = 800e-9           # OUTP from zero to its final current, linear
FINAL = 63.0            # uA
STEP = 10e-9
START = LATE + startup.REACHED * RAMP


# SYNTHETIC WAVEFORMS
def case(first="vdd", final=FINAL, rise=RISE, outp=(), iref=(), current=None, sink=1.0):
    """Corners (time, value) of one case's columns: the first ramp at 0, the other at LATE, and
    OUTP rising linearly from zero at the later ramp's end to final uA over rise, then held.
    outp and iref add corners to those waves, current replaces OUTP's; sink is in uA."""
    early, late = [(0, 0), (RAMP, 1)], [(0, 0), (LATE, 0), (LATE + RAMP, 1)]
    vdd, ramp = (early, late) if first == "vdd" else (late, early)
    end = LATE + RAMP
    if current is None:
        current = sorted([(0, 0), (end, 0), (end + rise, final), *outp])
    return {"vdd": [(t, VDD * v) for t, v in vdd],
            "iref": sorted([(0, 0), (end, 0), (end + RAMP, 0.4), *iref]),
            **{f"d{bit}": [(t, VDD * v) for t, v in vdd] for bit in range(6)},
            "outp": [(t, 5e3 * i * UA) for t, i in current],
            "outn": [(0, 0)],
            "ioutp": [(t, i * UA) for t, i in current],
            "isink": [(t, sink * UA * v) for t, v in ramp],
            "iin": [(t, UA * v) for t, v in ramp]}


def header(name):
    return name if name.startswith("i") else f"v({name})"


def write(folder, name, corners, drop=(), end=END):
    """One case's table as wrdata writes it, sampled every STEP and at every corner."""
    corners = {column: points for column, points in corners.items() if column not in drop}
    times = [t for points in corners.values() for t, _ in points if t <= end]
    time = np.unique(np.round([*np.arange(0, end, STEP), end, *times], 15))
    columns = [time, *(np.interp(time, *zip(*points)) for points in corners.values())]
    path = folder / f"startup_{name}.txt"
    np.savetxt(path, np.column_stack(columns), fmt="%.10e",
               header=" ".join(["time", *(header(column) for column in corners)]), comments="")
    return path


def write_all(folder, **cases):
    """Every case, nominal where cases gives none; sink_first ramps the sink first."""
    for name in startup.CASES:
        default = case("sink" if name == "sink_first" else "vdd")
        write(folder, name, cases.get(name, default))
    return folder


def entry_ns(final=FINAL, rise=RISE):
    """Band entry of the linear rise after the later ramp ends, which the post takes to be where
    the ramp reaches REACHED of its final value."""
    return (LATE + RAMP + rise * (final - 1) / final - START) * 1e9


# FIGURES
def five_bits(folder):
    """Every case of a 5-bit DAC, whose full-scale code 31 gives 31 uA."""
    for name in startup.CASES:
        write(folder, name, case("sink" if name == "sink_first" else "vdd", final=31.0))
    return folder


def test_a_five_bit_dac_at_its_full_scale_code(tmp_path):
    supply = startup.Supply(bits=5, lsb=SUPPLY.lsb,
                            full_scale=tuple(limit / 2 for limit in SUPPLY.full_scale),
                            pins=tuple(pin for pin in SUPPLY.pins if pin != "d5"))
    assert supply.code == 31 and "d5" not in supply.columns
    values = startup.figures(five_bits(tmp_path), supply)
    assert values["final_ua_vdd_first"] == pytest.approx(31, abs=1e-6)
    assert values["startup_ns"] == pytest.approx(entry_ns(final=31.0), abs=1e-3)


def test_a_five_bit_dac_read_as_six_bits_is_an_error(tmp_path):
    with pytest.raises(SimulationError, match="vdd_first: OUTP ends at 31.000 uA, .* outside"):
        startup.figures(five_bits(tmp_path), SUPPLY)


def test_nominal_cases(tmp_path):
    values = startup.figures(write_all(tmp_path), SUPPLY)
    for name in startup.CASES:
        assert values[f"startup_ns_{name}"] == pytest.approx(entry_ns(), abs=1e-3)
        assert values[f"final_ua_{name}"] == pytest.approx(FINAL, abs=1e-6)
        assert values[f"sink_ua_{name}"] == pytest.approx(1, abs=1e-6)
        assert values[f"iref_mv_{name}"] == pytest.approx(400, abs=1e-6)
    assert values["startup_ns"] == pytest.approx(entry_ns(), abs=1e-3)
    assert values["startup_case"] == 1
    # the outputs sit at VSS, 0.3 V inside the window
    assert values["pin_margin_mv"] == pytest.approx(300, abs=1e-6)


@pytest.mark.parametrize("height, counted", [(0.99, False), (1.01, True)])
def test_a_late_bump_just_inside_and_just_outside_the_band(tmp_path, height, counted):
    # a triangle 0.4 us wide on the held current peaks at 4 us
    bump = [(3.8e-6, FINAL), (4.0e-6, FINAL + height), (4.2e-6, FINAL)]
    write_all(tmp_path, vdd_first=case(outp=bump))
    values = startup.figures(tmp_path, SUPPLY)
    back = 4.0e-6 + 0.2e-6 * (height - 1) / height
    expected = (back - START) * 1e9 if counted else entry_ns()
    assert values["startup_ns_vdd_first"] == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("dip, counted", [(0.99, False), (1.01, True)])
def test_a_late_dip_just_inside_and_just_outside_the_band(tmp_path, dip, counted):
    bump = [(3.8e-6, FINAL), (4.0e-6, FINAL - dip), (4.2e-6, FINAL)]
    write_all(tmp_path, sink_first=case("sink", outp=bump))
    values = startup.figures(tmp_path, SUPPLY)
    back = 4.0e-6 + 0.2e-6 * (dip - 1) / dip
    expected = (back - START) * 1e9 if counted else entry_ns()
    assert values["startup_ns_sink_first"] == pytest.approx(expected, abs=1e-3)


def test_an_output_settled_before_the_ramp_ends_counts_zero(tmp_path):
    write_all(tmp_path, vdd_first=case(current=[(0, 0), (LATE, FINAL)]))
    values = startup.figures(tmp_path, SUPPLY)
    assert values["startup_ns_vdd_first"] == 0


@pytest.mark.parametrize("worst, number", [("vdd_first", 1), ("vbc_high", 3)])
def test_the_slowest_case_is_the_figure(tmp_path, worst, number):
    # the other cases rise over 0.8 and 1.2 us, the slowest over 1.6 us
    rises = {"vdd_first": 800e-9, "sink_first": 1200e-9, "vbc_high": 800e-9}
    rises[worst] = 1600e-9
    cases = {name: case("sink" if name == "sink_first" else "vdd", rise=rise)
             for name, rise in rises.items()}
    values = startup.figures(write_all(tmp_path, **cases), SUPPLY)
    assert values["startup_case"] == number
    assert values["startup_ns"] == pytest.approx(entry_ns(rise=1600e-9), abs=1e-3)
    assert values[f"startup_ns_{worst}"] == values["startup_ns"]


def test_a_tie_goes_to_the_earlier_case(tmp_path):
    cases = {name: case("sink" if name == "sink_first" else "vdd", rise=1200e-9)
             for name in ("sink_first", "vbc_high")}
    values = startup.figures(write_all(tmp_path, **cases), SUPPLY)
    assert values["startup_case"] == 2


@pytest.mark.parametrize("level, margin", [(-0.299, 1), (-0.301, -1)])
def test_a_pin_just_inside_and_just_below_vss(tmp_path, level, margin):
    below = [(0.5e-6, 0), (0.6e-6, level), (0.7e-6, 0)]
    write_all(tmp_path, sink_first=case("sink", iref=below))
    values = startup.figures(tmp_path, SUPPLY)
    assert values["pin_margin_mv_sink_first"] == pytest.approx(margin, abs=1e-6)
    assert values["pin_margin_mv"] == pytest.approx(margin, abs=1e-6)


@pytest.mark.parametrize("worst", ["vdd_first", "vbc_high"])
def test_a_pin_above_vdd_sets_the_least_margin(tmp_path, worst):
    # IREF 0.31 V over VDD at 3 us in one case, 0.25 V over in the others
    cases = {}
    for name in startup.CASES:
        over = 0.31 if name == worst else 0.25
        cases[name] = case("sink" if name == "sink_first" else "vdd",
                           iref=[(2.9e-6, 0.4), (3.0e-6, VDD + over), (3.1e-6, 0.4)])
    values = startup.figures(write_all(tmp_path, **cases), SUPPLY)
    assert values[f"pin_margin_mv_{worst}"] == pytest.approx(-10, abs=1e-6)
    assert values["pin_margin_mv"] == pytest.approx(-10, abs=1e-6)
    assert values["pin_margin_mv_sink_first"] == pytest.approx(50, abs=1e-6)


# ERRORS
@pytest.mark.parametrize("final", [0.0, 59.84, 66.16])
def test_a_final_current_outside_the_code_range_is_an_error(tmp_path, final):
    write_all(tmp_path, vbc_high=case(final=final))
    with pytest.raises(SimulationError, match="vbc_high: OUTP ends at .* outside 59.85 to 66.15"):
        startup.figures(tmp_path, SUPPLY)


@pytest.mark.parametrize("final", [59.86, 66.14])
def test_a_final_current_just_inside_the_code_range(tmp_path, final):
    write_all(tmp_path, vbc_high=case(final=final))
    assert startup.figures(tmp_path, SUPPLY)["final_ua_vbc_high"] == pytest.approx(final, abs=1e-6)


@pytest.mark.parametrize("sink, final", [(1.1, 1.1 * 66.14), (0.9, 0.9 * 59.86)])
def test_the_final_current_is_scaled_by_the_sink(tmp_path, sink, final):
    write_all(tmp_path, vdd_first=case(final=final, sink=sink))
    values = startup.figures(tmp_path, SUPPLY)
    assert values["final_ua_vdd_first"] == pytest.approx(final, abs=1e-6)
    assert values["sink_ua_vdd_first"] == pytest.approx(sink, abs=1e-6)
    assert values["code_ua_vdd_first"] == pytest.approx(final / sink, abs=1e-6)


@pytest.mark.parametrize("sink, final", [(1.1, 1.1 * 66.16), (0.9, 0.9 * 59.84)])
def test_a_scaled_current_outside_the_code_range_is_an_error(tmp_path, sink, final):
    write_all(tmp_path, vdd_first=case(final=final, sink=sink))
    with pytest.raises(SimulationError, match="vdd_first: OUTP ends at .* outside 59.85 to 66.15"):
        startup.figures(tmp_path, SUPPLY)


@pytest.mark.parametrize("sink", [0.79, 1.21])
def test_a_sink_short_of_its_current_is_an_error(tmp_path, sink):
    write_all(tmp_path, sink_first=case("sink", final=63 * sink, sink=sink))
    with pytest.raises(SimulationError, match="sink_first: the sink ends at .* outside 0.8 to 1.2"):
        startup.figures(tmp_path, SUPPLY)


def test_an_output_that_never_settles_is_an_error(tmp_path):
    # still rising 0.24 uA a microsecond at the end of the record
    end = LATE + RAMP
    creep = [(0, 0), (end, 0), (end + RISE, FINAL - 1), (END, FINAL)]
    write_all(tmp_path, sink_first=case("sink", current=creep))
    with pytest.raises(SimulationError, match="sink_first: OUTP does not settle"):
        startup.figures(tmp_path, SUPPLY)


def test_an_oscillating_output_is_an_error(tmp_path):
    wobble = [(t, FINAL + 0.5 * (-1) ** k) for k, t in enumerate(np.arange(2.5e-6, END, 50e-9))]
    write_all(tmp_path, vdd_first=case(outp=wobble))
    with pytest.raises(SimulationError, match="vdd_first: OUTP does not settle"):
        startup.figures(tmp_path, SUPPLY)


def test_a_record_short_of_the_hold_is_an_error(tmp_path):
    write_all(tmp_path)
    write(tmp_path, "vdd_first", case(), end=2.0e-6)
    with pytest.raises(SimulationError, match="vdd_first: the record ends 800 ns after"):
        startup.figures(tmp_path, SUPPLY)


def test_a_supply_that_never_rises_is_an_error(tmp_path):
    dead = case()
    dead["vdd"] = [(0, 0)]
    write_all(tmp_path, vdd_first=dead)
    with pytest.raises(SimulationError, match="vdd_first: VDD ends at 0, so it never ramps up"):
        startup.figures(tmp_path, SUPPLY)


def garble(path, line, change):
    lines = path.read_text().splitlines()
    lines[line] = " ".join(change(lines[line].split()))
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("change, message", [
    (lambda fields: [*fields[:3], "4.0e-1x", *fields[4:]], "not a number"),
    (lambda fields: fields[:-1], "fields where"),
    (lambda fields: [*fields[:11], "nan", *fields[12:]], "ioutp is nan"),
    (lambda fields: ["0", *fields[1:]], "time does not rise")])
def test_a_broken_row_is_an_error(tmp_path, change, message):
    write_all(tmp_path)
    garble(startup.table_path(tmp_path, "vbc_high"), 40, change)
    with pytest.raises(SimulationError, match=message):
        startup.figures(tmp_path, SUPPLY)


def test_a_missing_file_is_an_error(tmp_path):
    write_all(tmp_path)
    startup.table_path(tmp_path, "sink_first").unlink()
    with pytest.raises(SimulationError, match="cannot read the sink_first start-up waveforms"):
        startup.figures(tmp_path, SUPPLY)


def test_a_missing_column_is_an_error(tmp_path):
    write_all(tmp_path)
    write(tmp_path, "vbc_high", case(), drop=("outn",))
    with pytest.raises(SimulationError, match="no column outn"):
        startup.figures(tmp_path, SUPPLY)


def test_an_empty_file_is_an_error(tmp_path):
    write_all(tmp_path)
    startup.table_path(tmp_path, "vdd_first").write_text("")
    with pytest.raises(SimulationError, match="holds no header and rows"):
        startup.figures(tmp_path, SUPPLY)


# COMMAND
def test_command_prints_every_figure(tmp_path):
    write_all(tmp_path)
    result = subprocess.run([sys.executable, "benches/startup_post.py"], cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 3 * 6 + 3
    assert f"startup_ns_vbc_high = {entry_ns():.3f}" in lines
    assert lines[-2:] == ["startup_case = 1", "pin_margin_mv = 300.000"]


def test_command_fails_on_an_error(tmp_path):
    result = subprocess.run([sys.executable, "benches/startup_post.py", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert (result.returncode, result.stdout) == (1, "")
    assert "cannot read" in result.stderr


# NGSPICE
TAU = 500e-9
STAND_IN = """
.subckt idac6 vdd vss iref d0 d1 d2 d3 d4 d5 outp outn
Rref vdd iref 800k
Bon on vss V = (time > 1.2u && v(vdd) > 0.999*{vdd}) ? 1 : 0
Ron on bias 1k
Cbias bias vss {capacitance}
Bp vdd outp I = {output}
Rn outn vss 1e9
.ends
"""


def stand_in(output="63*v(vdd, iref)/800k*v(bias)"):
    return STAND_IN.replace("{capacitance}", f"{TAU / 1e3:g}").replace("{output}", output)


def run_deck(tmp_path, cells):
    """The bench as signoff would take it, with a stand-in macro in place of the extracted one."""
    kit = kits.load()
    deck = DECK.read_text().splitlines()
    end = max(index for index, line in enumerate(deck) if line.strip().lower() == ".end")
    deck[end:end] = cells.strip().splitlines()
    (tmp_path / "startup.sp").write_text("\n".join(deck) + "\n")
    shutil.copy(kit.path("ngspice") / ".spiceinit", tmp_path / ".spiceinit")
    environment = {**os.environ, "PDK_ROOT": str(kit.root.parent), "PDK": kit.name,
                   "OMP_NUM_THREADS": "1"}
    result = subprocess.run(["ngspice", "-b", "startup.sp"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=300)
    spice.parse(result.returncode, result.stdout, result.stderr, [], "start-up bench")


def test_figures_agree_with_a_hand_calculation_on_the_bench(tmp_path):
    # The stand-in's output current rises as 63 I (1 - exp(-t/tau)) from 1.2 us, where the later
    # ramp of every case ends, I being what the sink draws through 800 kOhm, so it enters the
    # 1 uA band tau ln(63 I / 1 uA) later; the post counts from 0.1 ns before, where the ramp
    # reaches 99.9 %. With I at about 1.04 uA, that is about 2092 ns.
    run_deck(tmp_path, stand_in())
    values = startup.figures(tmp_path, SUPPLY)
    hands = []
    for name in startup.CASES:
        final = 63 * values[f"sink_ua_{name}"]
        hand = TAU * math.log(final) * 1e9 + 0.1
        assert 2070 < hand < 2110, name
        assert values[f"final_ua_{name}"] == pytest.approx(final, abs=0.01), name
        assert values[f"code_ua_{name}"] == pytest.approx(63, abs=0.01), name
        assert values[f"startup_ns_{name}"] == pytest.approx(hand, abs=5), name
        hands.append(hand)
    assert values["startup_ns"] == pytest.approx(max(hands), abs=5)


def test_a_bias_stuck_at_zero_fails_on_the_bench(tmp_path):
    run_deck(tmp_path, stand_in("1n"))
    with pytest.raises(SimulationError, match="vdd_first: OUTP ends at 0.001 uA, .* outside 59.85"):
        startup.figures(tmp_path, SUPPLY)
