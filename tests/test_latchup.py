import copy
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest
from copies import patched_copy

from santile import kit as kits
from santile.errors import KitError
from santile.rules.latchup import check_latchup, main, worst
from santile.rules.loader import LayoutError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KLAYOUT_PATH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"

sys.path.insert(0, str(CASES))
import latchup_cases as cases  # noqa: E402


@pytest.fixture
def drawn(tmp_path, kit):
    def draw(shapes, name="case.gds"):
        return str(cases.draw(tmp_path / name, kit, shapes))
    return draw


def verdicts(path, kit):
    return {verdict.rule: verdict for verdict in check_latchup(path, cases.CELL, kit)}


# LIMITS
@pytest.mark.parametrize("rule, case", [("LU.a", cases.well_edge), ("LU.b", cases.substrate_edge)])
@pytest.mark.parametrize("distance, passed", [(19.99, True), (20.01, False)])
def test_edge_of_limit(drawn, kit, rule, case, distance, passed):
    verdict = verdicts(drawn(case(distance)), kit)[rule]
    assert verdict.worst == pytest.approx(distance, abs=0.002)
    assert verdict.location[0] == pytest.approx(1 + distance, abs=0.002)
    assert verdict.passed is passed
    assert verdict.over == (0 if passed else 1)


# WORST OF TWO
@pytest.mark.parametrize("rule, case", [("LU.a", cases.well_pair), ("LU.b", cases.substrate_pair)])
@pytest.mark.parametrize("left, right", [(21.0, 23.0), (23.0, 21.0)])
def test_worst_of_two_violations(drawn, kit, rule, case, left, right):
    verdict = verdicts(drawn(case(left, right)), kit)[rule]
    assert verdict.worst == pytest.approx(23.0, abs=0.002)
    assert verdict.location[0] == pytest.approx(-23.0 if left > right else 24.0, abs=0.002)
    assert (verdict.over, verdict.shapes) == (2, 2)
    assert not verdict.passed


@pytest.mark.parametrize("records", [
    [(21.0, 1.0, 0.0, ""), (23.0, 2.0, 0.0, "")],
    [(23.0, 2.0, 0.0, ""), (21.0, 1.0, 0.0, "")],
])
def test_worst_record_whichever_comes_first(records):
    verdict = worst("LU.b", 20.0, records)
    assert (verdict.worst, verdict.location, verdict.over) == (23.0, (2.0, 0.0), 2)


# HAND-WORKED CASES
def test_substrate_by_hand(drawn, kit):
    # the case's docstring: sqrt(14.5^2 + 9^2) = 17.0660 um at (15.5, 10), an inside point of
    # the top edge where the two ties are equally near
    verdict = verdicts(drawn(cases.substrate_by_hand()), kit)["LU.b"]
    assert verdict.worst == pytest.approx(math.sqrt(14.5 ** 2 + 9 ** 2), abs=0.005)
    assert verdict.location == pytest.approx((15.5, 10.0), abs=0.005)
    assert verdict.passed


def test_well_by_hand(drawn, kit):
    # the case's docstring: sqrt(16^2 + 8^2) = 17.8885 um at (20, 12); the nearer ntap in the
    # other NWell must not count
    verdict = verdicts(drawn(cases.well_by_hand()), kit)["LU.a"]
    assert verdict.worst == pytest.approx(math.sqrt(16 ** 2 + 8 ** 2), abs=0.005)
    assert verdict.location == pytest.approx((20.0, 12.0), abs=0.005)
    assert verdict.passed


# NO TIE, NOTHING TO JUDGE
def test_well_without_tie(drawn, kit):
    verdict = verdicts(drawn(cases.well_without_tie()), kit)["LU.a"]
    assert math.isinf(verdict.worst)
    assert verdict.reason == "no tie in its NWell"
    assert verdict.location == pytest.approx((22.5, 0.5))
    assert (verdict.over, verdict.shapes) == (1, 2)
    assert "no tie in its NWell" in verdict.line() and "FAIL" in verdict.line()


def test_substrate_without_tie(drawn, kit):
    verdict = verdicts(drawn(cases.substrate_without_tie()), kit)["LU.b"]
    assert math.isinf(verdict.worst) and not verdict.passed
    assert verdict.reason == "no substrate tie in the cell"


def test_nothing_to_judge(drawn, kit, capsys):
    path = drawn(cases.ptap_ring())
    found = verdicts(path, kit)
    assert found["LU.a"].worst is None and found["LU.b"].worst is None
    assert main([path, cases.CELL]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "LU.a  nothing to judge: no P+ Activ inside NWell",
        "LU.b  nothing to judge: no N+ Activ outside NWell"]


# COMMAND LINE
def test_main_prints_and_exits(drawn, kit, capsys):
    assert main([drawn(cases.well_edge(19.99), "pass.gds"), cases.CELL]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("LU.a  worst 19.990 um  limit 20 um  at (20.990, "), lines
    assert lines[0].endswith(") um  pass"), lines
    assert lines[1] == "LU.b  nothing to judge: no N+ Activ outside NWell"

    assert main([drawn(cases.substrate_edge(20.01), "fail.gds"), cases.CELL]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].startswith("LU.b  worst 20.01") and "FAIL (1 of 1 shapes" in lines[1], lines


# UNREADABLE INPUT
def test_missing_file(tmp_path, kit, capsys):
    path = tmp_path / "absent.gds"
    with pytest.raises(FileNotFoundError):
        check_latchup(path, cases.CELL, kit)
    assert main([str(path), cases.CELL]) == 2
    assert "cannot check: no layout at" in capsys.readouterr().out


def test_garbled_file(tmp_path, kit, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a layout\n")
    with pytest.raises(LayoutError, match="cannot read"):
        check_latchup(path, cases.CELL, kit)
    assert main([str(path), cases.CELL]) == 2
    assert "cannot check" in capsys.readouterr().out


def test_missing_cell(drawn, kit):
    path = drawn(cases.ptap_ring())
    with pytest.raises(LayoutError, match="has no cell other"):
        check_latchup(path, "other", kit)
    assert main([path, "other"]) == 2


@pytest.mark.parametrize("layer", ["Activ", "pSD", "nSD.block", "NWell", "PWell.block"])
def test_layer_the_kit_lacks(drawn, kit, layer):
    path = drawn(cases.well_edge(5.0))
    key = layer if "." in layer else f"{layer}.drawing"
    lacking = copy.copy(kit)
    lacking._layers = {name: value for name, value in kit.layers.items() if name != key}
    with pytest.raises(KitError, match=f"has no layer '{key}'"):
        check_latchup(path, cases.CELL, lacking)


def test_unknown_kit_fails_at_once(tmp_path, capsys):
    with pytest.raises(KitError, match="'nokit' is not supported"):
        kits.load("nokit")
    assert main([str(tmp_path / "absent.gds"), cases.CELL, "--kit", "nokit"]) == 2
    out = capsys.readouterr().out
    assert "'nokit' is not supported" in out and "no layout" not in out


def test_non_manhattan_shape(drawn, kit):
    with pytest.raises(LayoutError, match="not Manhattan"):
        check_latchup(drawn(cases.well_slanted()), cases.CELL, kit)


# PLANTED FAULTS
def built(folder, patch, cells):
    """The committed project in folder, with the patch applied, and the named cells built."""
    patched_copy(folder, patch)
    temporary = folder / "klayout_tmp"
    temporary.mkdir()
    environment = dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_PATH), TMPDIR=str(temporary))
    result = subprocess.run(["klayout", "-zz", "-r", str(CASES / "latchup_build.py"),
                             "-rd", f"root={folder}", "-rd", f"out={folder / 'out'}",
                             "-rd", f"cells={','.join(cells)}"],
                            capture_output=True, text=True, env=environment, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "out"


@pytest.fixture(scope="module")
def healthy(tmp_path_factory):
    return built(tmp_path_factory.mktemp("healthy"), None,
                 ["idac6_array", "matched_pair_n", "idac6_drivers"])


def rule_verdict(folder, cell, rule, kit):
    found = check_latchup(folder / f"{cell}.gds", cell, kit)
    return next(verdict for verdict in found if verdict.rule == rule)


def test_array_ntap_ring_fault(tmp_path, healthy, kit):
    assert rule_verdict(healthy, "idac6_array", "LU.a", kit).passed
    faulty = built(tmp_path, "array_ntap_ring_deleted.patch", ["idac6_array"])
    verdict = rule_verdict(faulty, "idac6_array", "LU.a", kit)
    assert not verdict.passed and verdict.reason == "no tie in its NWell"


def test_pair_ptap_ring_fault(tmp_path, healthy, kit):
    assert rule_verdict(healthy, "matched_pair_n", "LU.b", kit).passed
    faulty = built(tmp_path, "pair_ptap_ring_deleted.patch", ["matched_pair_n"])
    verdict = rule_verdict(faulty, "matched_pair_n", "LU.b", kit)
    assert not verdict.passed and verdict.reason == "no substrate tie in the cell"


def test_driver_ptap_ring_fault(tmp_path, healthy, kit):
    assert rule_verdict(healthy, "idac6_drivers", "LU.b", kit).passed
    faulty = built(tmp_path, "driver_ptap_ring_deleted.patch", ["idac6_drivers"])
    verdict = rule_verdict(faulty, "idac6_drivers", "LU.b", kit)
    assert not verdict.passed and verdict.reason == "no substrate tie in the cell"
