import importlib.util
import math
from pathlib import Path

import pytest

from santile.errors import ParameterError, SimulationError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("buffer_attempts", ROOT / "doc" / "buffer_attempts.py")
attempts = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(attempts)

NETLIST = """.subckt r2r6_buffer VDD VSS IREF INP INN OUT
X3 fl vbn VSS VSS sg13_lv_nmos w=1u l=4u
X59 OUT cz VSS rppd l=50u w=0.5u b=0
X69 o1 cz cap_cmim l=9u w=9u
Cw0 fl fr 3.78e-14
Cw1 VSS FR 2.4e-14
Cw2 VSS vbn 3.4e-14
.ends r2r6_buffer"""


# NETLIST EDITS
def test_the_capacitor_and_resistor_take_the_attempt_s_sizes():
    lines = attempts.edited(NETLIST, 11.25, 60, 1.0)
    assert "X69 o1 cz cap_cmim l=11.25u w=11.25u" in lines
    assert "X59 OUT cz VSS rppd l=60u w=0.5u b=0" in lines
    assert "X3 fl vbn VSS VSS sg13_lv_nmos w=1u l=4u" in lines


def test_wiring_on_the_folding_nodes_is_scaled_and_no_other():
    lines = attempts.edited(NETLIST, 9, 50, 0.5)
    assert "Cw0 fl fr 1.89e-14" in lines
    assert "Cw1 VSS FR 1.2e-14" in lines
    assert "Cw2 VSS vbn 3.4e-14" in lines


def test_at_zero_the_folding_wiring_is_dropped():
    lines = attempts.edited(NETLIST, 9, 50, 0)
    assert not any(line.startswith(("Cw0", "Cw1")) for line in lines)
    assert "Cw2 VSS vbn 3.4e-14" in lines


@pytest.mark.parametrize("text", [
    NETLIST.replace("X69 o1 cz cap_cmim l=9u w=9u\n", ""),                       # no capacitor
    NETLIST.replace("X69", "X69 o1 cz cap_cmim l=9u w=9u\nX70"),                 # two
    NETLIST.replace("X59 OUT cz VSS rppd l=50u w=0.5u b=0\n", ""),              # no resistor
    NETLIST.replace("l=9u w=9u", "w=9u"),                                        # no l
    NETLIST.replace("3.78e-14", "lots"),                                         # garbled value
    NETLIST.replace(" 3.78e-14", ""),                                            # no value
])
def test_a_netlist_that_cannot_be_edited_fails(text):
    with pytest.raises(SimulationError):
        attempts.edited(text, 9, 50, 1.0)


@pytest.mark.parametrize("side, length, folding", [(0, 50, 1), (9, -1, 1), (9, 50, -0.5)])
def test_sizes_out_of_range_fail(side, length, folding):
    with pytest.raises(ParameterError):
        attempts.edited(NETLIST, side, length, folding)


def test_a_missing_deck_fails(tmp_path):
    with pytest.raises(SimulationError, match="no .*run.sp"):
        attempts.deck(tmp_path, attempts.ATTEMPTS[0])


def test_a_deck_without_its_include_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* deck\n.end\n")
    (tmp_path / "cells.spice").write_text(NETLIST)
    with pytest.raises(SimulationError, match="0 times"):
        attempts.deck(tmp_path, attempts.ATTEMPTS[0])


def test_the_netlist_stands_in_for_the_include(tmp_path):
    (tmp_path / "run.sp").write_text("* deck\n.include cells.spice\n.end\n")
    (tmp_path / "cells.spice").write_text(NETLIST)
    lines = attempts.deck(tmp_path, attempts.ATTEMPTS[1])
    assert lines[0] == "* deck" and lines[-1] == ".end"
    assert "X69 o1 cz cap_cmim l=9u w=9u" in lines


# ROWS
@pytest.mark.parametrize("values", [{"tt": 61.0, "fast": 59.0}, {"fast": 59.0, "tt": 61.0}])
def test_the_least_is_worst_under_a_min(values):
    assert attempts.worst(values, 60, None) == (59.0, "fast")


@pytest.mark.parametrize("values", [{"tt": 9.5, "ff_hot": 10.7}, {"ff_hot": 10.7, "tt": 9.5}])
def test_the_greatest_is_worst_under_a_max(values):
    assert attempts.worst(values, None, 11) == (10.7, "ff_hot")


@pytest.mark.parametrize("values", [{"tt": -3.0, "fast": 2.0}, {"fast": 2.0, "tt": -3.0}])
def test_the_nearest_edge_is_worst_under_both(values):
    assert attempts.worst(values, -10, 10) == (-3.0, "tt")


@pytest.mark.parametrize("values, error", [({}, ParameterError),
                                           ({"tt": math.nan}, SimulationError),
                                           ({"tt": "1"}, SimulationError)])
def test_no_worst_of_missing_or_garbled_values(values, error):
    with pytest.raises(error):
        attempts.worst(values, 60, None)


@pytest.mark.parametrize("value, low, high, held", [
    (60.0, 60, None, True), (59.99, 60, None, False),
    (11.0, None, 11, True), (11.01, None, 11, False),
    (-10.01, -10, 10, False), (10.01, -10, 10, False), (9.99, -10, 10, True)])
def test_a_figure_just_past_each_limit_misses(value, low, high, held):
    assert attempts.holds(value, low, high) is held


def test_the_rows_come_from_the_configuration():
    rows = attempts.limits()
    assert rows["buffer_phase_margin"] == ("pm_deg", 60, None, "deg")
    assert rows["buffer_supply"] == ("supply_ua", None, 11, "uA")


def test_a_configuration_without_a_row_fails(tmp_path):
    config = tmp_path / "r2r6.toml"
    config.write_text('[[spec]]\nname = "buffer_slew"\nfigure = "buffer.slew_v_per_us"\n'
                      'min = 10\nunit = "V/us"\n')
    with pytest.raises(ParameterError, match="no row"):
        attempts.limits(config)


# PAGES
def test_a_record_holds_its_table_whole():
    figures = {"pm_low_deg": 70.0, "pm_high_deg": 62.0, "unity_low_mhz": 9.0,
               "unity_high_mhz": 25.0, "bandwidth_low_mhz": 12.0, "bandwidth_high_mhz": 40.0,
               "slew_rise_v_per_us": 8.0, "slew_fall_v_per_us": 9.0, "overshoot_pct": 5.0,
               "zero_mv": 0.5, "supply_ua": 10.5}
    made = {"command": "python3 doc/buffer_attempts.py", "commit": "commit abc1234", "seconds": 60}
    text = "\n".join(attempts.record(attempts.ATTEMPTS[1], {"tt": figures}, made))
    assert "tt      70.0 / 62.0" in text
    assert "8.00 / 9.00" in text
    assert all(len(line) != 1 for line in text.splitlines())
