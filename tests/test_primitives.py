import json
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KLAYOUT_PATH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"


def run(tmp_path, body):
    """Runs lines under KLayout with a drawer; they print JSON facts or raise."""
    lines = "\n".join("    " + line for line in body)
    script = tmp_path / "script.py"
    script.write_text(f"""import json, sys
sys.path.insert(0, {str(ROOT)!r})
from santile import kit as kits
from santile.layout import place, primitives
from santile.layout.devices import MosSize
from santile.layout.draw import Drawer

def centre(box):
    return [(box.left + box.right) / 2, (box.bottom + box.top) / 2]

def facts(info):
    routed = info["routed"]
    rows = []
    for row in routed["units"]:
        rows.append([{{"gate": centre(unit.gate), "source": centre(unit.source),
                      "drain": centre(unit.drain)}} for unit in row])
    return {{"pattern": [list(row) for row in info["pattern"].rows], "rows": rows}}

def main():
    drawer = Drawer(kits.load("ihp-sg13g2"))
{lines}

try:
    main()
except Exception as error:
    print("FAILED:", error)
    sys.exit(1)
""")
    environment = dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_PATH), TMPDIR=str(tmp_path))
    return subprocess.run(["klayout", "-zz", "-r", str(script)], capture_output=True, text=True,
                          env=environment, timeout=120)


def built(tmp_path, call):
    tmp_path.mkdir(parents=True, exist_ok=True)
    result = run(tmp_path, [f"cell, info = {call}", "print('FACTS', json.dumps(facts(info)))"])
    assert result.returncode == 0, result.stdout + result.stderr
    line = [line for line in result.stdout.splitlines() if line.startswith("FACTS ")][0]
    return json.loads(line[len("FACTS "):])


def centroid(facts, label, field="gate"):
    points = [facts["rows"][row][column][field]
              for row, labels in enumerate(facts["pattern"])
              for column, name in enumerate(labels) if name == label]
    return [sum(point[axis] for point in points) / len(points) for axis in (0, 1)]


def test_mirror_centroids_coincide_in_the_layout(tmp_path):
    facts = built(tmp_path, "primitives.current_mirror(drawer, 'mirror', primitives.MIRROR_UNIT)")
    assert facts["pattern"] == [["D", "B", "B", "A", "B", "B", "D"]]
    assert centroid(facts, "A") == pytest.approx(centroid(facts, "B"), abs=5)


def test_cascodes_sit_under_their_source_devices(tmp_path):
    facts = built(tmp_path, "primitives.cascoded_mirror(drawer, 'cascoded', primitives.MIRROR_UNIT, "
                            "primitives.MIRROR_CASCODE)")
    top, bottom = facts["rows"]
    for upper, lower in zip(top, bottom):
        assert upper["drain"][0] == lower["source"][0]
        assert upper["drain"][1] > lower["source"][1]
    labels = [label[0] for label in facts["pattern"][0]]
    assert labels == ["D", "B", "B", "A", "B", "B", "D"]


def test_pair_is_common_centroid_in_both_axes(tmp_path):
    facts = built(tmp_path, "primitives.matched_pair(drawer, 'pair', primitives.PAIR_UNIT)")
    assert facts["pattern"] == [["D", "A", "B", "D"], ["D", "B", "A", "D"]]
    assert centroid(facts, "A") == pytest.approx(centroid(facts, "B"), abs=5)


@pytest.mark.parametrize("call, words", [
    pytest.param("primitives.current_mirror(drawer, 'm', MosSize('nmos', 0.7, 5.0))",
                 "the current mirror is PMOS", id="nmos mirror"),
    pytest.param("primitives.current_mirror(drawer, 'm', primitives.MIRROR_UNIT, ratio=3)",
                 "odd", id="ratio 1:3"),
    pytest.param("primitives.current_mirror(drawer, 'm', primitives.MIRROR_UNIT, ratio=0)",
                 "count", id="ratio 0"),
    pytest.param("primitives.current_mirror(drawer, 'm', MosSize('pmos', 0.7, 0.12))",
                 "minimum length", id="short unit"),
    pytest.param("primitives.cascoded_mirror(drawer, 'c', primitives.MIRROR_UNIT, "
                 "MosSize('pmos', 0.6, 0.3))", "cascode w = 0.6 um is under", id="narrow cascode"),
    pytest.param("primitives.matched_pair(drawer, 'p', MosSize('pmos', 3.5, 0.5))",
                 "the matched pair is NMOS", id="pmos pair"),
    pytest.param("primitives.matched_pair(drawer, 'p', primitives.PAIR_UNIT, units=0)",
                 "units (a device) must be a whole number of at least 1", id="no units"),
])
def test_bad_primitive_fails(tmp_path, call, words):
    result = run(tmp_path, [f"{call}"])
    assert result.returncode != 0
    assert "FAILED:" in result.stdout and words in result.stdout, result.stdout + result.stderr


def built_with_wells(tmp_path, call):
    """Facts of a built primitive, and how many NWell shapes its cell holds."""
    result = run(tmp_path, [f"cell, info = {call}", "print('FACTS', json.dumps(facts(info)))",
                            "print('WELLS', len(drawer.shapes(cell, 'NWell')))"])
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    facts = json.loads([line for line in lines if line.startswith("FACTS ")][0][len("FACTS "):])
    wells = int([line for line in lines if line.startswith("WELLS ")][0].split()[1])
    return facts, wells


def test_pmos_pair_is_common_centroid_in_an_nwell(tmp_path):
    facts, wells = built_with_wells(tmp_path, "primitives.matched_pair(drawer, 'pair', "
                                              "MosSize('pmos', 3.0, 0.5), units=4, kind='pmos')")
    assert facts["pattern"] == [["D", "B", "A", "B", "A", "D"], ["D", "A", "B", "A", "B", "D"]]
    assert centroid(facts, "A") == pytest.approx(centroid(facts, "B"), abs=5)
    assert wells == 1


def test_nmos_mirror_is_interdigitated_without_a_well(tmp_path):
    facts, wells = built_with_wells(tmp_path, "primitives.current_mirror(drawer, 'mirror', "
                                              "MosSize('nmos', 1.0, 4.0), kind='nmos')")
    assert facts["pattern"] == [["D", "B", "B", "A", "B", "B", "D"]]
    assert centroid(facts, "A") == pytest.approx(centroid(facts, "B"), abs=5)
    assert wells == 0


def test_nmos_cascoded_mirror_of_one_to_one_builds(tmp_path):
    facts = built(tmp_path, "primitives.cascoded_mirror(drawer, 'cascoded', "
                            "MosSize('nmos', 1.0, 0.75), MosSize('nmos', 2.0, 0.5), ratio=1, "
                            "kind='nmos')")
    assert [label[0] for label in facts["pattern"][0]] == ["D", "A", "B", "D"]
    top, bottom = facts["rows"]
    for upper, lower in zip(top, bottom):
        assert upper["drain"][0] == lower["source"][0]


@pytest.mark.parametrize("call", [
    pytest.param("primitives.current_mirror(drawer, 'm', primitives.MIRROR_UNIT, kind='PMOS')",
                 id="mirror"),
    pytest.param("primitives.cascoded_mirror(drawer, 'c', primitives.MIRROR_UNIT, "
                 "primitives.MIRROR_CASCODE, kind='p')", id="cascoded mirror"),
    pytest.param("primitives.matched_pair(drawer, 'p', primitives.PAIR_UNIT, kind='nfet')",
                 id="pair"),
])
def test_unknown_kind_is_a_parameter_error(tmp_path, call):
    result = run(tmp_path, ["from santile.errors import ParameterError",
                            "try:",
                            f"    {call}",
                            "except ParameterError as error:",
                            "    print('REFUSED', error)"])
    assert result.returncode == 0, result.stdout + result.stderr
    assert "REFUSED" in result.stdout and "kind must be one of pmos, nmos" in result.stdout


def pitch(facts, axis):
    rows = facts["rows"]
    if axis == 0:
        return rows[0][1]["gate"][0] - rows[0][0]["gate"][0]
    return rows[0][0]["gate"][1] - rows[1][0]["gate"][1]


def test_gradient_figures_use_the_drawn_pitch(tmp_path):
    import importlib.util
    from santile.analysis import gradient

    spec = importlib.util.spec_from_file_location("placement", ROOT / "doc" / "placement.py")
    page = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(page)
    mirror = built(tmp_path / "mirror", "primitives.current_mirror(drawer, 'm', primitives.MIRROR_UNIT)")
    pair = built(tmp_path / "pair", "primitives.matched_pair(drawer, 'p', primitives.PAIR_UNIT)")
    assert pitch(mirror, 0) / 1000 == pytest.approx(gradient.PITCH[0])
    assert (pitch(pair, 0) / 1000, pitch(pair, 1) / 1000) == pytest.approx(page.PAIR_PITCH)
