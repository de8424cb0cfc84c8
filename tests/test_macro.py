import os
import subprocess
from pathlib import Path

import pytest

from santile.errors import ParameterError
from santile.idac6.macro import Vertical, best_offset, pins, plan_lines, spread

ROOT = Path(__file__).resolve().parent.parent
KLAYOUT_PATH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
PITCH = 500
GRID = 5


# SPREADING METAL3 LINES
def test_two_lines_wanting_one_place_end_a_pitch_apart():
    free = [("A", Vertical("A", 1000, 0, 5000)), ("B", Vertical("B", 1000, 0, 5000))]
    placed = spread([], free, PITCH, GRID)
    assert placed["A"] == 1000
    assert abs(placed["B"] - placed["A"]) == PITCH


def test_a_line_may_sit_on_its_own_net():
    placed = spread([Vertical("A", 1000, 1000, 1000)], [("A", Vertical("A", 1000, 0, 5000))],
                    PITCH, GRID)
    assert placed["A"] == 1000


@pytest.mark.parametrize("other, expected", [(1200, 700), (800, 1300)])
def test_a_line_is_pushed_off_another_net_on_the_far_side(other, expected):
    placed = spread([Vertical("B", other, other, other)], [("A", Vertical("A", 1000, 0, 5000))],
                    PITCH, GRID)
    assert placed["A"] == expected


@pytest.mark.parametrize("high, fits", [(1500, True), (1495, False)])
def test_room_just_enough_and_one_grid_short(high, fits):
    fixed = [Vertical("B", 1000, 1000, 1000)]
    free = [("A", Vertical("A", 1000, 1000, high))]
    if fits:
        assert spread(fixed, free, PITCH, GRID)["A"] == 1500
    else:
        with pytest.raises(ParameterError, match="no room for the Metal3 line of A"):
            spread(fixed, free, PITCH, GRID)


# PLANNING LINES FROM SOURCES TO LANES
def test_the_nearest_source_is_taken_and_its_jog_counted():
    routes, _, jog = plan_lines([("X0", [0, 9000, 20000], 10000, 12000)], PITCH, GRID)
    assert routes["X0"] == (9000, 10000)
    assert jog == 1000


def test_a_source_over_its_lane_drops_straight():
    routes, _, jog = plan_lines([("X0", [11000], 10000, 12000)], PITCH, GRID)
    assert routes["X0"] == (11000, 11000)
    assert jog == 0


def test_other_lines_keep_clear_of_the_sources():
    routes, others, _ = plan_lines([("X0", [11000], 10000, 12000)], PITCH, GRID,
                                   others=[Vertical("OUTP", 11000, 10000, 12000)])
    assert abs(others["OUTP"] - routes["X0"][0]) >= PITCH


@pytest.mark.parametrize("costs, expected", [([5, 3, 3, 7], 1), ([7, 3, 3, 5], 1)])
def test_best_offset_takes_the_least_jog_and_the_first_of_equals(costs, expected):
    offset, result = best_offset(range(4), lambda index: ("plan", costs[index]))
    assert offset == expected
    assert result == ("plan", 3)


def test_offsets_without_room_are_skipped_and_none_left_fails():
    def plan(offset):
        if offset < 3:
            raise ParameterError("no room")
        return ("plan", 10)
    assert best_offset(range(4), plan)[0] == 3
    with pytest.raises(ParameterError, match="no offset"):
        best_offset(range(3), plan)


# THE DRAWN MACRO
@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("macro")
    script = folder / "macro.py"
    script.write_text(f"""import sys, json
sys.path.insert(0, {str(ROOT)!r})
from santile import kit as kits
from santile.idac6 import array, bias, drivers, macro, switches
from santile.layout.draw import Drawer
try:
    drawer = Drawer(kits.load())
    cell, info = macro.macro_cell(drawer, array.array_cell(drawer), switches.switches_cell(drawer),
                                  drivers.drivers_cell(drawer), bias.bias_cell(drawer))
    drawer.write(cell, {str(folder / "idac6.gds")!r})
    print("INFO", json.dumps({{"x_wires": info["x_wires"], "gate_wires": info["gate_wires"]}}))
except Exception as error:
    print("FAILED:", error)
    sys.exit(1)
""")
    environment = dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_PATH), TMPDIR=str(folder))
    result = subprocess.run(["klayout", "-zz", "-r", str(script)], capture_output=True, text=True,
                            env=environment, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    import json
    import klayout.db as db
    info = json.loads(result.stdout.split("INFO", 1)[1].strip().splitlines()[0])
    layout = db.Layout()
    layout.read(str(folder / "idac6.gds"))
    return layout, info


def labels(layout):
    top = layout.top_cell()
    found = {}
    for index in layout.layer_indexes():
        layer = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text.string, []).append(
                    (layer.layer, shape.text.x * layout.dbu, shape.text.y * layout.dbu))
    return found, top.dbbox()


def test_every_port_is_labelled_once_in_the_top_cell(drawn):
    found, _ = labels(drawn[0])
    assert sorted(found) == sorted(pins())
    assert all(len(places) == 1 for places in found.values())


def test_inputs_and_supplies_on_the_lower_edge_and_outputs_on_the_right(drawn):
    found, box = labels(drawn[0])
    metal3, metal4 = 30, 50
    for net in ("VDD", "VSS", *(f"D{bit}" for bit in range(6))):
        layer, _, y = found[net][0]
        assert layer == metal3 and y - box.bottom < 0.5, net
    for net in ("OUTP", "OUTN", "IREF"):
        layer, x, _ = found[net][0]
        assert layer == metal4 and box.right - x < 0.5, net


def test_bit_wires_from_the_array_stay_short(drawn):
    wires = drawn[1]["x_wires"]
    assert set(wires) == {f"X{bit}" for bit in range(6)}
    assert max(wires[f"X{bit}"] for bit in range(2, 6)) < 15
    assert max(wires.values()) < 45
