import json
import os
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest
from schematics import generator, symbol_pins

from santile import idac6
from santile.errors import ParameterError
from santile.idac6 import switches
from santile.layout import place, primitives, route
from santile.layout.devices import MosSize
from santile.layout.draw import Drawer

ROOT = Path(__file__).resolve().parent.parent
KLAYOUT_PATH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"


# PATTERN
def test_each_bit_has_its_units_on_each_side():
    pattern = switches.switch_pattern()
    expected = {}
    for bit in range(6):
        expected[f"P{bit}"] = expected[f"N{bit}"] = idac6.WEIGHTS[f"B{bit}"]
    assert pattern.counts() == expected
    row = pattern.rows[0]
    assert (len(pattern.rows), len(row)) == (1, 128)
    assert (row[0], row[-1], row.count(place.DUMMY)) == (place.DUMMY, place.DUMMY, 2)


def test_bits_are_interdigitated_from_p_n_n_p():
    assert switches.bit_sites(0) == ("P0", "N0")
    assert switches.bit_sites(1) == ("P1", "N1", "N1", "P1")
    assert switches.bit_sites(2) == ("P2", "N2", "N2", "P2") * 2
    assert switches.bit_sites(5) == ("P5", "N5", "N5", "P5") * 16


def test_sides_of_each_bit_share_a_centroid():
    offsets = switches.side_offsets(switches.switch_pattern(pitch=(1.02, 1.0)))
    assert offsets[0] == pytest.approx((-1.02, 0.0))
    for bit in range(1, 6):
        assert offsets[bit] == pytest.approx((0.0, 0.0), abs=1e-9)


# BAD INPUT
@pytest.mark.parametrize("unit, bits, words", [
    pytest.param(MosSize("nmos", 4.0, 0.13), 6, "the switches are PMOS", id="nmos unit"),
    pytest.param(MosSize("npn", 4.0, 0.13), 6, "kind must be one of", id="unknown kind"),
    pytest.param(MosSize("pmos", 4.0, 0.1), 6, "minimum length", id="short unit"),
    pytest.param(MosSize("pmos", 4.0, 0.13, ng=2), 6, "one finger", id="two fingers"),
    pytest.param(idac6.SWITCH, 0, "bits must be a whole number of at least 1, got 0", id="no bits"),
    pytest.param(idac6.SWITCH, 2.5, "got 2.5", id="bits not whole"),
    pytest.param(idac6.SWITCH, "6", "got '6'", id="bits as text"),
])
def test_bad_switches_fail_before_drawing(kit, unit, bits, words):
    drawer = Drawer(kit)
    with pytest.raises(ParameterError, match=re.escape(words)):
        switches.switches_cell(drawer, unit=unit, bits=bits)
    assert drawer.layout.cells() == 0


# LANES
def test_a_lane_shares_one_track_height(kit):
    rules = route.rules(kit)
    shared = route.plan_channel(rules, 0, upper=(("A", "B"), "C"))
    alone = route.plan_channel(rules, 0, upper=("A", "C"))
    assert shared.track("A", "upper").bottom == shared.track("B", "upper").bottom
    assert shared.top == alone.top
    with pytest.raises(ParameterError, match="a lane must hold at least one net"):
        route.plan_channel(rules, 0, lower=((), "C"))


def test_lane_pieces_closer_than_the_metal2_space_fail(kit):
    rules = route.rules(kit)
    channel = route.plan_channel(rules, 0, upper=(("A", "B"),))
    a, b = channel.track("A", "upper"), channel.track("B", "upper")
    apart = {a: (0, 1000), b: (1000 + rules.metal_space, 2000)}
    primitives.check_lanes(apart, [], 0, 2000, rules)
    with pytest.raises(ParameterError, match="'A' and 'B' share a track height"):
        primitives.check_lanes({a: (0, 1000), b: (999 + rules.metal_space, 2000)}, [], 0, 2000,
                               rules)


def test_a_trimmed_track_of_one_stub_keeps_the_metal2_area(kit):
    drawer = Drawer(kit)
    rules = route.rules(kit)
    x0, x1 = primitives.trimmed_span(drawer, [5000], None, 0, 10000, rules)
    assert (x1 - x0) * rules.line >= kit.rule("Mn_d") * 1e6
    assert (x0 + x1) / 2 == pytest.approx(5000, abs=drawer.grid)


# SCHEMATIC AND SYMBOL
def test_schematic_is_what_its_generator_types_out():
    module = generator("idac6_switches")
    assert (ROOT / "xschem" / "idac6_switches.sch").read_text() == module.schematic()
    assert module.PINS == list(switches.pins())


def test_symbol_pins_are_in_port_order():
    assert list(symbol_pins(ROOT / "xschem" / "idac6_switches.sym")) == list(switches.pins())


# BUILT CELL
SCRIPT = """import json, sys
sys.path.insert(0, {root!r})
from santile import kit as kits
from santile.idac6 import switches
from santile.layout.draw import Drawer

drawer = Drawer(kits.load("ihp-sg13g2"))
cell, info = switches.switches_cell(drawer)
drawer.write(cell, {gds!r})
units = [{{"label": label, "gate": (unit.gate.left + unit.gate.right) / 2,
          "source": (unit.source.left + unit.source.right) / 2}}
         for label, unit in zip(info["pattern"].rows[0], info["routed"]["units"][0])]
spans = {{track.net: span for track, span in info["routed"]["spans"].items()}}
print("FACTS", json.dumps({{"units": units, "spans": spans, "line": info["routed"]["rules"].line}}))
"""


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    tmp_path = tmp_path_factory.mktemp("switches")
    gds = tmp_path / "idac6_switches.gds"
    script = tmp_path / "script.py"
    script.write_text(SCRIPT.format(root=str(ROOT), gds=str(gds)))
    environment = dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_PATH), TMPDIR=str(tmp_path))
    result = subprocess.run(["klayout", "-zz", "-r", str(script)], capture_output=True, text=True,
                            env=environment, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    line = [line for line in result.stdout.splitlines() if line.startswith("FACTS ")][0]
    return gds, json.loads(line[len("FACTS "):])


def test_built_cell_has_every_pin_on_its_metal(built, kit):
    gds, _ = built
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    found = {}
    for metal in ("Metal1", "Metal2"):
        pins = db.Region(top.shapes(layout.layer(*kit.layer(f"{metal}.pin"))))
        for shape in top.shapes(layout.layer(*kit.layer(f"{metal}.text"))).each():
            text = shape.text
            assert pins.interacting(db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1,
                                                     text.y + 1))).count() == 1, text.string
            found[text.string] = metal
    assert sorted(found) == sorted(switches.pins())
    assert (found["VDD"], found["VSS"]) == ("Metal1", "Metal1")


def test_built_cell_holds_every_unit_and_two_dummies(built):
    gds, facts = built
    layout = db.Layout()
    layout.read(str(gds))
    devices = [layout.cell(instance.cell_index).name for instance in layout.top_cell().each_inst()]
    assert sum(name.startswith("pmos") for name in devices) == 2 * 63 + 2
    assert [unit["label"] for unit in facts["units"]] == list(switches.switch_pattern().rows[0])


def test_drawn_sides_of_each_bit_share_a_centroid(built):
    _, facts = built
    pitch = facts["units"][1]["gate"] - facts["units"][0]["gate"]
    for bit in range(6):
        sides = [[unit["gate"] for unit in facts["units"] if unit["label"] == f"{side}{bit}"]
                 for side in "PN"]
        offset = sum(sides[0]) / len(sides[0]) - sum(sides[1]) / len(sides[1])
        assert offset == pytest.approx(-pitch if bit == 0 else 0.0, abs=5)


def test_x_tracks_end_at_their_own_bit(built):
    _, facts = built
    half = facts["line"] / 2
    for bit in range(6):
        sources = [unit["source"] for unit in facts["units"] if unit["label"][1:] == str(bit)]
        assert facts["spans"][f"X{bit}"] == pytest.approx([min(sources) - half,
                                                           max(sources) + half], abs=5)
    assert facts["spans"]["OUTP"] == facts["spans"]["OUTN"]
