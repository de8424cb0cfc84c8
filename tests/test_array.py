import json
import os
import subprocess
from pathlib import Path

import pytest
from schematics import generator, symbol_pins, wired

from santile import idac6
from santile.layout import place

ROOT = Path(__file__).resolve().parent.parent
KLAYOUT_PATH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"

WEIGHTS = dict(idac6.WEIGHTS)
NO_REF = {net: units for net, units in WEIGHTS.items() if net != "REF"}     # 63 units, B0 alone


# KLAYOUT RUNS
def klayout(tmp_path, script):
    path = tmp_path / "script.py"
    path.write_text(script)
    environment = dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_PATH), TMPDIR=str(tmp_path))
    return subprocess.run(["klayout", "-zz", "-r", str(path)], capture_output=True, text=True,
                          env=environment, timeout=300)


BATCH = """import json, sys
sys.path.insert(0, {root!r})
from santile import idac6, kit as kits
from santile.geometry import to_um
from santile.layout import primitives, rings
from santile.layout.draw import Drawer

kit = kits.load("ihp-sg13g2")
for case, (rows, columns, weights) in json.loads({cases!r}).items():
    drawer = Drawer(kit)
    fact = {{"case": case}}
    try:
        _, info = primitives.unit_array(drawer, "array", rows, columns, weights,
                                        idac6.SOURCE, idac6.CASCODE)
        ring = rings.plan_ring(kit, "ntap", info["routed"]["core"])
        fact.update(passed=True, inside=[round(to_um(ring.bars[3].left - ring.bars[2].right), 3),
                                         round(to_um(ring.bars[1].bottom - ring.bars[0].top), 3)],
                    counts=info["pattern"].counts(),
                    offsets={{label: info["pattern"].centroid_offset(label)
                             for label in info["pattern"].labels()}})
    except Exception as error:
        fact.update(passed=False, error=type(error).__name__, message=str(error))
    # the kit's PCell variants that plan the unit shapes are proxies; anything else was drawn
    fact["drawn"] = [cell.name for cell in drawer.layout.each_cell() if not cell.is_proxy()]
    print("FACT", json.dumps(fact))
"""

# Latch-up thresholds. A site column is 3.89 um: the 3.68 um diffusion of M1 (l = 3 um with
# 0.34 um of source and drain each side) and Act.b of 0.21 um. N active columns and the two
# dummy columns span (N + 1) x 3.89 + 3.68 um of diffusion. Right of it run the Metal3 straps of
# the nets on more than one site row, 0.21 um and then 0.29 + 0.21 um a strap: with the IDAC6
# weights VBP, VBC and B1 to B5 (B0 and REF have one unit each), 0.21 + 7 x 0.50 = 3.71 um. The
# ntap ring keeps 0.74 um on each side, so the inside is 3.89 N + 3.89 + 3.68 + 3.71 + 1.48 =
# 3.89 N + 12.76 um. Twice LU.a is 40 um: 7 columns give 39.99 um and pass, 8 give 43.88 um and
# fail. Along y a site row of two weights is 7.5 um, and the inside is 7.5 (rows + 2) + 1.69 um:
# 3 rows give 39.19 um and pass, 4 give 46.69 um and fail, both with 12 columns (57.94 um) across.
PASSING = {
    "idac6 array fills its 64 sites": (16, 4, WEIGHTS),
    "odd weight on the centre site": (9, 7, NO_REF),
    "columns just inside LU.a": (16, 7, WEIGHTS),
    "rows just inside LU.a, columns past": (3, 12, {"A": 18, "B": 18}),
}

FAILING = {
    "too few sites, 4 by 4": ((4, 4, WEIGHTS),
                              ["weights need 64 unit sites", "16 active sites", "rows = 4",
                               "columns = 4"]),
    "one site short": ((9, 7, WEIGHTS), ["weights need 64 unit sites", "63 active sites"]),
    "odd weight without a centre site": ((16, 4, NO_REF),
                                         ["weights B0:1", "centroids on the array centre",
                                          "rows = 16 by columns = 4 has no centre site",
                                          "must be even", "here it is 1"]),
    "three odd weights without a centre site": ((2, 2, {"A": 1, "B": 1, "C": 1}),
                                                ["weights A:1, B:1, C:1", "no centre site",
                                                 "must be even", "here it is 3"]),
    "columns just past LU.a": ((16, 8, WEIGHTS),
                               ["columns = 8", "short side inside its ntap ring is 43.88 um",
                                "LU.a of 20 um", "at most 40 um"]),
    "rows just past LU.a": ((4, 12, {"A": 24, "B": 24}),
                            ["rows = 4", "short side inside its ntap ring is 46.69 um",
                             "at most 40 um"]),
    "zero rows": ((0, 4, WEIGHTS), ["rows must be a whole number of at least 1, got 0"]),
    "negative rows": ((-16, 4, WEIGHTS), ["rows must be a whole number of at least 1, got -16"]),
    "zero columns": ((16, 0, WEIGHTS), ["columns must be a whole number of at least 1, got 0"]),
    "negative columns": ((16, -4, WEIGHTS),
                         ["columns must be a whole number of at least 1, got -4"]),
    "zero units": ((16, 4, {**WEIGHTS, "B3": 0}),
                   ["weights['B3'] must be a whole number of at least 1, got 0"]),
    "negative units": ((16, 4, {**WEIGHTS, "B0": -1}),
                       ["weights['B0'] must be a whole number of at least 1, got -1"]),
    "weight named VDD": ((4, 4, {"VDD": 2, "B1": 2}),
                         ["weights: VDD cannot name a weight", "VDD, VSS, VBP, VBC"]),
    "weight named VBC": ((4, 4, {"B1": 2, "VBC": 2}), ["weights: VBC cannot name a weight"]),
    "no weights": ((16, 4, {}), ["weights must be a non-empty dict"]),
    "units not whole": ((16, 4, {"A": 2.5, "B": 2}),
                        ["weights['A'] must be a whole number of at least 1, got 2.5"]),
    "rows as text": (("16", 4, WEIGHTS), ["rows must be a whole number of at least 1, got '16'"]),
}


@pytest.fixture(scope="module")
def facts(tmp_path_factory):
    """Every case in one KLayout run, each on its own drawer."""
    tmp_path = tmp_path_factory.mktemp("array")
    cases = {**PASSING, **{case: call for case, (call, _) in FAILING.items()}}
    result = klayout(tmp_path, BATCH.format(root=str(ROOT), cases=json.dumps(cases)))
    assert result.returncode == 0, result.stdout + result.stderr
    found = {}
    for line in result.stdout.splitlines():
        if line.startswith("FACT "):
            fact = json.loads(line[len("FACT "):])
            found[fact["case"]] = fact
    assert sorted(found) == sorted(cases), result.stdout + result.stderr
    return found


@pytest.mark.parametrize("case", list(FAILING))
def test_bad_array_fails_before_drawing(facts, case):
    fact = facts[case]
    assert not fact["passed"]
    assert fact["error"] == "ParameterError", fact["message"]
    for words in FAILING[case][1]:
        assert words in fact["message"], fact["message"]
    assert fact["drawn"] == []


@pytest.mark.parametrize("case", list(PASSING))
def test_sound_array_is_drawn(facts, case):
    fact = facts[case]
    assert fact["passed"], fact.get("message")
    assert fact["counts"] == PASSING[case][2]
    assert fact["drawn"] == ["array"]


def test_lone_odd_weight_takes_the_centre_site(facts):
    offsets = facts["odd weight on the centre site"]["offsets"]
    assert sorted(offsets) == sorted(NO_REF)
    for offset in offsets.values():
        assert offset == pytest.approx([0.0, 0.0], abs=1e-9)


def test_latchup_margins_match_the_hand_figures(facts):
    assert facts["columns just inside LU.a"]["inside"][0] == pytest.approx(39.99, abs=1e-6)
    assert facts["rows just inside LU.a, columns past"]["inside"] == pytest.approx([57.94, 39.19],
                                                                                  abs=1e-6)
    assert facts["idac6 array fills its 64 sites"]["inside"][0] == pytest.approx(28.32, abs=1e-6)


def test_bad_array_in_a_build_writes_no_file(tmp_path):
    out = tmp_path / "out"
    script = f"""import sys
sys.path.insert(0, {str(ROOT)!r})
from santile import idac6
import santile.build as build
from santile.idac6 import array as sources
from santile.layout import primitives, rings


def cells(drawer):
    unit, _ = sources.unit_cell(drawer)
    ring = rings.ring_cell(drawer, "ring", "ptap", (4.0, 2.0), "VSS")
    array, _ = primitives.unit_array(drawer, "idac6_array", 16, 8, idac6.WEIGHTS, idac6.SOURCE,
                                     idac6.CASCODE)
    return [unit, ring, array]


build.cells = cells
try:
    build.main({str(out)!r})
except Exception as error:
    print("FAILED:", error)
    sys.exit(1)
"""
    result = klayout(tmp_path, script)
    assert result.returncode == 1, result.stdout + result.stderr
    assert "FAILED: columns = 8" in result.stdout and "at most 40 um" in result.stdout
    assert not out.exists() or not any(out.rglob("*"))


# SCHEMATIC AGAINST THE GENERATOR
@pytest.fixture(scope="module")
def schematic():
    """Devices of idac6_array.sch with the nets on their D, G, S and B pins."""
    devices, ports = wired(ROOT / "xschem" / "idac6_array.sch")
    assert {device["symbol"] for device in devices} == {"sg13g2_pr/sg13_lv_pmos.sym"}
    return {"devices": {device["name"]: device for device in devices}, "ports": ports}


def sized(device, size):
    return (device["w"], device["l"], device["ng"], device["m"], device["model"]) == (
        f"{size.w:g}u", f"{size.l:g}u", "1", "1", "sg13_lv_pmos")


def test_schematic_devices_have_the_generator_sizes(schematic):
    devices = schematic["devices"]
    sources = [device for name, device in devices.items() if name.startswith("M1")]
    cascodes = [device for name, device in devices.items() if name.startswith("M2")]
    assert len(sources) + len(cascodes) == len(devices)
    assert all(sized(device, idac6.SOURCE) for device in sources)
    assert all(sized(device, idac6.CASCODE) for device in cascodes)
    dummies = [device for device in devices.values() if set(device["nets"].values()) == {"VDD"}]
    assert sum(sized(device, idac6.SOURCE) for device in dummies) == 44
    assert sum(sized(device, idac6.CASCODE) for device in dummies) == 44


def test_schematic_units_and_dummies_match_the_array(schematic):
    sites = (idac6.ARRAY_ROWS + 2) * (idac6.ARRAY_COLUMNS + 2)
    assert (idac6.ARRAY_COLUMNS + 2, idac6.ARRAY_ROWS + 2, sites) == (6, 18, 108)
    assert sum(WEIGHTS.values()) == 64

    devices = schematic["devices"].values()
    dummies = [device for device in devices if set(device["nets"].values()) == {"VDD"}]
    units = [device for device in devices if set(device["nets"].values()) != {"VDD"}]
    sources = [device for device in units if device["nets"]["G"] == "VBP"]
    cascodes = [device for device in units if device["nets"]["G"] == "VBC"]
    assert len(sources) == len(cascodes) == len(units) // 2 == 64
    assert len(dummies) == 2 * 44 == 2 * (sites - 64)

    # every M1 feeds its own M2, and each M2 drains into its weight's net
    assert all(device["nets"]["S"] == "VDD" for device in sources)
    middles = [device["nets"]["D"] for device in sources]
    assert sorted(middles) == sorted(device["nets"]["S"] for device in cascodes)
    assert len(set(middles)) == 64
    assert all(device["nets"]["B"] == "VDD" for device in units)
    drains = {}
    for device in cascodes:
        drains[device["nets"]["D"]] = drains.get(device["nets"]["D"], 0) + 1
    assert drains == WEIGHTS


def test_layout_pattern_matches_the_schematic_counts():
    pattern = place.common_centroid(WEIGHTS, idac6.ARRAY_ROWS, idac6.ARRAY_COLUMNS, dummies="ring")
    assert (len(pattern.rows), pattern.columns) == (18, 6)
    assert pattern.counts() == WEIGHTS
    assert sum(row.count(place.DUMMY) for row in pattern.rows) == 44


def test_schematic_pins_match_the_symbol_and_the_generator(schematic):
    pins = ["VDD", "VSS", "VBP", "VBC", *WEIGHTS]
    assert sorted(schematic["ports"]) == sorted(pins)
    assert len(schematic["ports"]) == len(pins)
    assert list(symbol_pins(ROOT / "xschem" / "idac6_array.sym")) == pins


def test_schematic_is_what_its_generator_types_out():
    assert (ROOT / "xschem" / "idac6_array.sch").read_text() == generator("idac6_array").schematic()


# UNIT SIGMA BENCH
def bench_cards():
    """Element cards by name, in lower case, from after the title line up to .control."""
    cards = {}
    for line in (ROOT / "benches" / "unit_sigma.sp").read_text().splitlines()[1:]:
        words = line.split()
        if words and words[0].lower() == ".control":
            break
        if words and not words[0].startswith(("*", ".")):
            cards[words[0].lower()] = [word.lower() for word in words[1:]]
    return cards


def device_card(words):
    nodes, model = words[:4], words[4]
    values = dict(word.split("=", 1) for word in words[5:])
    return nodes, model, values


@pytest.mark.parametrize("name, size", [("xmr1", idac6.SOURCE), ("xmr2", idac6.CASCODE)])
def test_bench_reference_devices_are_the_unit(name, size):
    _, model, values = device_card(bench_cards()[name])
    assert model == "sg13_lv_pmos"
    assert (values["w"], values["l"], values["ng"], values["m"]) == (f"{size.w:g}u", f"{size.l:g}u",
                                                                     "1", "1")


def test_bench_reference_is_wired_as_a_unit():
    cards = bench_cards()
    (drain1, gate1, source1, bulk1), _, _ = device_card(cards["xmr1"])
    (drain2, gate2, source2, bulk2), _, _ = device_card(cards["xmr2"])
    assert (gate1, source1, bulk1) == ("vbp", "vdd", "vdd")
    assert (gate2, source2, bulk2, drain2) == ("vbc", drain1, "vdd", "vbp")


def test_bench_vbc_offset_is_the_generator_offset():
    plus, minus, value = bench_cards()["vbc"]
    # V(plus) - V(minus) = value, and VBC_OFFSET is how far VBC sits under VBP
    assert (plus, minus) == ("vbc", "vbp")
    assert -float(value) == pytest.approx(idac6.VBC_OFFSET, abs=1e-12)


def test_bench_connects_b0_to_the_array_pin_b0():
    words = bench_cards()["xdut"]
    nodes, cell = words[:-1], words[-1]
    assert cell == "idac6_array"
    pins = list(symbol_pins(ROOT / "xschem" / "idac6_array.sym"))
    assert len(nodes) == len(pins)
    assert dict(zip(pins, nodes))["B0"] == "b0"
    others = [node for pin, node in zip(pins, nodes) if pin in WEIGHTS and pin != "B0"]
    assert others == ["others"] * 6
