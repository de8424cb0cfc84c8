import importlib.util
import itertools
import shutil
from pathlib import Path

import pytest

from santile import kit as kits
from santile.errors import KitError
from santile.rules.loader import LayoutError
from santile.rules.wide_space import DECK_VALUES, RULES, check_wide_space, main

SPEC = importlib.util.spec_from_file_location(
    "wide_space_cases", Path(__file__).parent / "cases" / "wide_space_cases.py")
cases = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cases)

NAME = "ihp-sg13g2"

# layer, value, width, run, and the width of a neighbour too narrow to count as wide
LIMITS = {
    "M1.e": ("Metal1", 0.22, 0.3, 1.0, 0.2),
    "M1.f": ("Metal1", 0.6, 10.0, 10.0, 1.0),
    **{name: limits for n in range(2, 6) for name, limits in (
        (f"M{n}.e", (f"Metal{n}", 0.24, 0.39, 1.0, 0.2)),
        (f"M{n}.f", (f"Metal{n}", 0.6, 10.0, 10.0, 1.0)))},
    "TM2.bR": ("TopMetal2", 5.0, 5.0, 50.0, 2.0),
}
TOLERANCE = 0.005  # um

numbers = itertools.count()


@pytest.fixture
def judge(tmp_path, kit):
    """Results by rule name for the drawn shapes."""
    def run(shapes):
        path = cases.write_gds(tmp_path / f"wide_space_{next(numbers)}.gds", kit, shapes)
        return {result.rule.name: result for result in check_wide_space(path, cases.CELL, kit)}
    return run


def test_rule_table():
    assert [rule.name for rule in RULES] == list(LIMITS)


@pytest.mark.parametrize("name", LIMITS)
def test_rule_values(judge, name):
    layer, value, width, run, _ = LIMITS[name]
    result = judge({layer: [(0, 0, 1, 1)]})[name]
    assert (result.value, result.width, result.run) == pytest.approx((value, width, run))
    assert result.source == ("rule deck" if name == "TM2.bR" else "technology")


# LIMITS
# Each case is (added to the width limit, added to the run limit, added to the rule value) and
# the margin expected, or None where the pair is not judged.
EDGES = {
    "width at limit": (0.0, 1.0, -0.005, "none"),
    "width past limit": (0.01, 1.0, -0.005, -0.005),
    "run at limit": (0.01, 0.0, -0.005, None),
    "run past limit": (0.01, 0.01, -0.005, -0.005),
    "space under value": (0.5, 1.0, -0.005, -0.005),
    "space at value": (0.5, 1.0, 0.0, 0.0),
    "space over value": (0.5, 1.0, 0.005, 0.005),
}


@pytest.mark.parametrize("name, edge", [
    pytest.param(name, edge, id=f"{name} {edge}") for name in LIMITS for edge in EDGES])
def test_limit(judge, name, edge):
    layer, value, width, run, other = LIMITS[name]
    add_width, add_run, add_space, expected = EDGES[edge]
    result = judge(cases.facing_lines(layer, width + add_width, value + add_space,
                                      run + add_run, other))[name]
    if expected == "none":
        assert result.reason.startswith(f"no {layer} line wider than {width:g} um")
    elif expected is None:
        assert not result.reason and result.space is None and not result.failed
    else:
        assert result.margin == pytest.approx(expected, abs=1e-6)
        assert result.failed == (expected < 0)


# WORST OF TWO
@pytest.mark.parametrize("left, right, worst_x", [(0.20, 0.21, -0.10), (0.21, 0.20, 0.60)])
@pytest.mark.parametrize("order", ["drawn", "reversed"])
def test_worst_of_two(judge, left, right, worst_x, order):
    shapes = cases.wide_between("Metal1", 0.5, left, right, 2.0, 0.2)
    if order == "reversed":
        shapes["Metal1"].reverse()
    result = judge(shapes)["M1.e"]
    assert result.margin == pytest.approx(-0.02, abs=1e-6)
    assert result.location[0] == pytest.approx(worst_x, abs=TOLERANCE)
    assert result.failed


# THE LINE ITSELF
def test_single_wide_line(judge):
    # The two sides of one line face each other through metal, so they are never a pair.
    result = judge({"Metal1": [(0, 0, 0.5, 4)]})["M1.e"]
    assert result.space is None and not result.failed


def test_notch(judge):
    result = judge(cases.notch("Metal1", 0.5, 0.2, 2.0, 0.8))["M1.e"]
    assert result.margin == pytest.approx(-0.02, abs=1e-6)
    assert result.failed


def test_two_wide_lines(judge):
    # The deck's shielded check passes this pair; the rule does not.
    result = judge({"Metal1": [(0, 0, 0.5, 3), (0.7, 0, 1.2, 3)]})["M1.e"]
    assert result.margin == pytest.approx(-0.02, abs=1e-6)


def test_narrow_lines_only(judge):
    result = judge({"Metal1": [(0, 0, 0.2, 3), (0.4, 0, 0.6, 3)]})["M1.e"]
    assert result.reason == "no Metal1 line wider than 0.3 um"
    assert not result.failed


def test_inductor_is_not_wide(judge):
    shapes = cases.facing_lines("TopMetal2", 6.0, 1.0, 55.0, 2.0)
    shapes["IND"] = [(-1, -1, 7, 60)]
    result = judge(shapes)["TM2.bR"]
    assert result.reason == "no TopMetal2 line wider than 5 um outside IND"


# HAND-WORKED MARGINS
def test_hand_metal1_e(judge):
    # A line 0.5 um wide from y 0 to 3 goes on 0.2 um wide (x 0.4 to 0.6) up to y 6, beside a
    # 0.2 um line at x 0.79 from y 0 to 6. Opened by 0.15 um only the 0.5 um part is wide, so
    # the pair is x 0.5 against x 0.79 over y 0 to 3: space 0.79 - 0.5 = 0.29, margin
    # 0.29 - 0.22 = +0.07 at x (0.5 + 0.79) / 2 = 0.645, y 1.5. The 0.19 um gap beside the
    # narrow part is not this rule's.
    result = judge({"Metal1": [(0, 0, 0.5, 3), (0.4, 3, 0.6, 6), (0.79, 0, 0.99, 6)]})["M1.e"]
    assert result.margin == pytest.approx(0.07, abs=TOLERANCE)
    assert result.location == pytest.approx((0.645, 1.5), abs=TOLERANCE)
    assert not result.failed


def test_hand_metal1_f(judge):
    # A 12 um square with a 1 um line at x 12.65 from y -5 to 20 (it faces the whole 12 um side)
    # and a 1 um line at x -1.55 to -0.55 from y 1 to 10.5. The left gap, 0.55 um, runs only
    # 9.5 um, so it is not judged. Right: space 12.65 - 12 = 0.65, margin 0.65 - 0.6 = +0.05
    # at x (12 + 12.65) / 2 = 12.325, y 6.
    result = judge({"Metal1": [(0, 0, 12, 12), (12.65, -5, 13.65, 20),
                               (-1.55, 1, -0.55, 10.5)]})["M1.f"]
    assert result.margin == pytest.approx(0.05, abs=TOLERANCE)
    assert result.location == pytest.approx((12.325, 6.0), abs=TOLERANCE)


@pytest.mark.parametrize("n", range(2, 6))
def test_hand_metaln_e(judge, n):
    # A U of two 0.5 um arms 0.23 um apart and 2.2 um deep above a 0.8 um bar. Both arms are
    # wide and the notch faces itself over 2.2 um: space 0.23, margin 0.23 - 0.24 = -0.01 at
    # x 0.5 + 0.23 / 2 = 0.615, y 0.8 + 2.2 / 2 = 1.9.
    result = judge(cases.notch(f"Metal{n}", 0.5, 0.23, 2.2, 0.8))[f"M{n}.e"]
    assert result.margin == pytest.approx(-0.01, abs=TOLERANCE)
    assert result.location == pytest.approx((0.615, 1.9), abs=TOLERANCE)
    assert result.failed


@pytest.mark.parametrize("n", range(2, 6))
def test_hand_metaln_f(judge, n):
    # A 10.5 by 14 um block and a 0.5 um line at x 11.2 from y 1 to 12 (run 11 um): space
    # 11.2 - 10.5 = 0.7, margin 0.7 - 0.6 = +0.1 at x (10.5 + 11.2) / 2 = 10.85, y 6.5.
    result = judge({f"Metal{n}": [(0, 0, 10.5, 14), (11.2, 1, 11.7, 12)]})[f"M{n}.f"]
    assert result.margin == pytest.approx(0.1, abs=TOLERANCE)
    assert result.location == pytest.approx((10.85, 6.5), abs=TOLERANCE)


def test_hand_topmetal2(judge):
    # A 6 by 60 um line and a 2 um line at x 10.5 from y 5 to 60 (run 55 um): space
    # 10.5 - 6 = 4.5, margin 4.5 - 5 = -0.5 at x (6 + 10.5) / 2 = 8.25, y (5 + 60) / 2 = 32.5.
    result = judge({"TopMetal2": [(0, 0, 6, 60), (10.5, 5, 12.5, 60)]})["TM2.bR"]
    assert result.margin == pytest.approx(-0.5, abs=TOLERANCE)
    assert result.location == pytest.approx((8.25, 32.5), abs=TOLERANCE)
    assert result.failed


# OUTPUT AND EXIT CODES
def test_main_lines(tmp_path, kit, capsys):
    failing = cases.write_gds(tmp_path / "fail.gds", kit, cases.notch("Metal1", 0.5, 0.2, 2.0, 0.8))
    assert main([str(failing), cases.CELL]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == len(RULES)
    assert lines[0] == ("M1.e   least margin -0.020 um  (space 0.200, rule 0.22 um beside > 0.3 um "
                        "over > 1 um)  at (0.600, 1.800) um  FAIL")
    assert lines[-1] == "TM2.bR nothing to judge: no TopMetal2"

    passing = cases.write_gds(tmp_path / "pass.gds", kit, {"Metal1": [(0, 0, 0.5, 4)],
                                                         "TopMetal2": [(0, 0, 6, 60)]})
    assert main([str(passing), cases.CELL]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "M1.e   least margin over 2 um  (rule 0.22 um beside > 0.3 um over > 1 um)  pass"
    assert lines[-1] == ("TM2.bR least margin over 2 um  (rule 5 um beside > 5 um over > 50 um, "
                         "from the rule deck TM2.bR)  pass")


# INPUT THAT CANNOT BE JUDGED
def test_missing_file(tmp_path, kit, capsys):
    path = tmp_path / "absent.gds"
    with pytest.raises(FileNotFoundError):
        check_wide_space(path, cases.CELL, kit)
    assert main([str(path), cases.CELL]) == 2
    assert "no layout at" in capsys.readouterr().out


def test_garbled_file(tmp_path, kit):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a layout\n")
    with pytest.raises(LayoutError, match="cannot read"):
        check_wide_space(path, cases.CELL, kit)
    assert main([str(path), cases.CELL]) == 2


def test_missing_cell(tmp_path, kit):
    path = cases.write_gds(tmp_path / "cell.gds", kit, {"Metal1": [(0, 0, 1, 1)]})
    with pytest.raises(LayoutError, match="no cell other"):
        check_wide_space(path, "other", kit)
    assert main([str(path), "other"]) == 2


@pytest.mark.parametrize("layer", ["Metal3.drawing", "IND.drawing"])
def test_layer_missing_from_kit(tmp_path, kit, monkeypatch, layer):
    path = cases.write_gds(tmp_path / "cell.gds", kit, {"Metal1": [(0, 0, 1, 1)]})
    short = kits.Kit(NAME)
    del short.layers[layer]
    with pytest.raises(KitError, match=layer):
        check_wide_space(path, cases.CELL, short)
    monkeypatch.setattr(kits, "load", lambda name: short)
    assert main([str(path), cases.CELL]) == 2


def test_unknown_kit_fails_at_once(tmp_path, capsys):
    path = tmp_path / "absent.gds"
    with pytest.raises(KitError, match="'nokit'"):
        check_wide_space(path, cases.CELL, "nokit")
    assert main([str(path), cases.CELL, "--kit", "nokit"]) == 2
    out = capsys.readouterr().out
    assert "'nokit'" in out and "no layout" not in out


@pytest.fixture
def kit_without_deck(tmp_path, kit):
    root = tmp_path / "kit"
    for key in ("tech_json", "layer_map", "layer_properties"):
        target = root / kit.paths[key]
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(kit.path(key), target)
    return kits.Kit(NAME, root=root)


@pytest.mark.parametrize("deck, words", [(None, "lacks its rule deck values"),
                                         (b"{not json", "cannot read the rule deck values")])
def test_rule_deck_unreadable(tmp_path, kit, kit_without_deck, monkeypatch, deck, words):
    if deck is not None:
        target = kit_without_deck.root / DECK_VALUES[NAME]
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_bytes(deck)
    path = cases.write_gds(tmp_path / "cell.gds", kit, {"Metal1": [(0, 0, 1, 1)]})
    with pytest.raises(KitError, match=words):
        check_wide_space(path, cases.CELL, kit_without_deck)
    monkeypatch.setattr(kits, "load", lambda name: kit_without_deck)
    assert main([str(path), cases.CELL]) == 2
