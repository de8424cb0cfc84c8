import math

import pytest

from santile.errors import ParameterError
from santile.geometry import Box, contact_row, to_dbu
from santile.layout.devices import MosSize, check_mos
from santile.layout.rings import plan_ring, ring_clearance

GOOD = {"kind": "nmos", "w": 1.0, "l": 0.5, "ng": 1}
AROUND = Box(0, 0, 2000, 1000)


def mos(**changes):
    return MosSize(**{**GOOD, **changes})


def fails(call, *words):
    with pytest.raises(ParameterError) as error:
        call()
    for word in words:
        assert word in str(error.value)


def contact_rules(kit):
    return [to_dbu(kit.rule(name)) for name in ("Cnt_a", "Cnt_b", "Cnt_c", "grid")]


def inside(plan):
    return plan.outer.enlarged(-plan.width)


# MOS SIZES
@pytest.mark.parametrize("changes, parameter, limit", [
    pytest.param({"w": 0}, "device w", "greater than 0", id="w zero"),
    pytest.param({"w": -1.0}, "device w", "greater than 0", id="w negative"),
    pytest.param({"w": math.nan}, "device w", "greater than 0", id="w nan"),
    pytest.param({"w": "1u"}, "device w", "a number", id="w string"),
    pytest.param({"l": 0}, "device l", "greater than 0", id="l zero"),
    pytest.param({"l": -0.13}, "device l", "greater than 0", id="l negative"),
    pytest.param({"l": math.nan}, "device l", "greater than 0", id="l nan"),
    pytest.param({"l": "0.13"}, "device l", "a number", id="l string"),
    pytest.param({"w": 0.145}, "finger width", "minimum width of 0.15", id="nmos w under"),
    pytest.param({"kind": "pmos", "w": 0.145}, "finger width", "minimum width of 0.15",
                 id="pmos w under"),
    pytest.param({"w": 0.29, "ng": 2}, "finger width", "minimum width of 0.15",
                 id="finger under"),
    pytest.param({"l": 0.125}, "device l", "minimum length of 0.13", id="nmos l under"),
    pytest.param({"kind": "pmos", "l": 0.125}, "device l", "minimum length of 0.13",
                 id="pmos l under"),
    pytest.param({"w": 10.005}, "finger width", "maximum width of 10", id="w over"),
    pytest.param({"l": 10.005}, "device l", "maximum length of 10", id="l over"),
    pytest.param({"ng": 0}, "ng", "at least 1", id="ng zero"),
    pytest.param({"ng": 1.5}, "ng", "at least 1", id="ng fraction"),
    pytest.param({"w": 0.152}, "finger width", "0.005 um grid", id="w off grid"),
    pytest.param({"l": 0.132}, "device l", "0.005 um grid", id="l off grid"),
    pytest.param({"kind": "foo"}, "kind", "pmos, nmos", id="kind foo"),
])
def test_mos_size_fails(kit, changes, parameter, limit):
    fails(lambda: check_mos(kit, mos(**changes)), parameter, limit)


@pytest.mark.parametrize("changes", [
    pytest.param({}, id="nmos"),
    pytest.param({"kind": "pmos"}, id="pmos"),
    pytest.param({"w": 0.15}, id="nmos least w"),
    pytest.param({"kind": "pmos", "w": 0.15}, id="pmos least w"),
    pytest.param({"w": 0.3, "ng": 2}, id="least finger"),
    pytest.param({"l": 0.13}, id="nmos least l"),
    pytest.param({"kind": "pmos", "l": 0.13}, id="pmos least l"),
    pytest.param({"w": 10.0, "l": 10.0}, id="largest"),
])
def test_mos_size_passes(kit, changes):
    size = mos(**changes)
    assert check_mos(kit, size) is size


# RING PARAMETERS
def test_ring_kind_foo(kit):
    fails(lambda: plan_ring(kit, "foo", AROUND), "ring kind", "ptap, ntap")


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
@pytest.mark.parametrize("width, limit", [
    (0, "greater than 0"),
    (-0.78, "greater than 0"),
    (0.775, "minimum of 0.78"),
])
def test_ring_width_fails(kit, kind, width, limit):
    fails(lambda: plan_ring(kit, kind, AROUND, width_um=width), "ring width", limit)


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_ring_width_at_minimum(kit, kind):
    assert kit.rule(f"{kind}1_minLW") == pytest.approx(0.78)
    assert plan_ring(kit, kind, AROUND, width_um=0.78).width == 780


@pytest.mark.parametrize("kind, least", [
    ("ptap", 0.5),      # NBL_f
    ("ntap", 0.74),     # NBL_f plus NW_e
])
def test_ring_clearance(kit, kind, least):
    assert ring_clearance(kit, kind) == pytest.approx(least)

    fails(lambda: plan_ring(kit, kind, AROUND, clearance_um=least - 0.005),
          "ring clearance", f"least clearance of a {kind} ring of {least:g}")

    plan = plan_ring(kit, kind, AROUND, clearance_um=least)
    assert inside(plan).contains(AROUND.enlarged(to_dbu(least)))


# inside needed: AROUND and 0.5 um each side, 3 by 2 um
@pytest.mark.parametrize("inner, parameter, limit", [
    ((2.995, 2.0), "ring inner width", "3 um"),
    ((3.0, 1.995), "ring inner height", "2 um"),
])
def test_ring_inner_too_small(kit, inner, parameter, limit):
    fails(lambda: plan_ring(kit, "ptap", AROUND, clearance_um=0.5, inner_um=inner),
          parameter, limit)


def test_ring_inner_at_limit(kit):
    plan = plan_ring(kit, "ptap", AROUND, clearance_um=0.5, inner_um=(3.0, 2.0))
    assert inside(plan).contains(AROUND.enlarged(500))


def test_ring_inner_stays_on_grid(kit):
    plan = plan_ring(kit, "ptap", Box(0, 0, 1005, 1005), inner_um=(3.0, 3.0))
    edges = [edge for bar in plan.bars for edge in (bar.left, bar.bottom, bar.right, bar.top)]
    assert [edge for edge in edges if edge % 5] == []


# WELL
def test_ntap_ring_well(kit):
    plan = plan_ring(kit, "ntap", AROUND)
    margin = to_dbu(kit.rule("NW_e"))
    assert plan.well is not None
    assert plan.well.contains(plan.outer.enlarged(margin))
    assert all(plan.well.contains(bar) for bar in plan.bars)


def test_ptap_ring_has_no_well(kit):
    assert plan_ring(kit, "ptap", AROUND).well is None


# CORNER CONTACTS
@pytest.mark.parametrize("kind", ["ptap", "ntap"])
@pytest.mark.parametrize("around", [Box(0, 0, 0, 0), AROUND, Box(0, 0, 1005, 3330)])
@pytest.mark.parametrize("width", [0.78, 1.0, 1.2])
def test_ring_corner_contact_space(kit, kind, around, width):
    size, space, enclosure, grid = contact_rules(kit)
    plan = plan_ring(kit, kind, around, width_um=width)
    _, cross = contact_row(plan.width, size, space, enclosure, grid)

    for bar in plan.bars[2:]:
        count, start = contact_row(bar.height, size, space, enclosure, grid)
        assert count >= 1
        assert start + cross >= space


def tap_row(kit, length, across):
    """Row along a tap; the PCell widens the space to Cnt_b1 in arrays of Cnt_b1_nr each way."""
    size, space, enclosure, grid = contact_rules(kit)
    counts = [contact_row(side, size, space, enclosure, grid)[0] for side in (length, across)]
    if min(counts) >= int(kit.rule("Cnt_b1_nr")):
        space = to_dbu(kit.rule("Cnt_b1"))
    return contact_row(length, size, space, enclosure, grid)


def test_wide_ring_corner_contact_space(kit):
    space = to_dbu(kit.rule("Cnt_b"))
    plan = plan_ring(kit, "ptap", Box(0, 0, 0, 0), width_um=2.5)
    bottom = plan.bars[0]
    _, cross = tap_row(kit, plan.width, bottom.width)

    for bar in plan.bars[2:]:
        _, start = tap_row(kit, bar.height, plan.width)
        assert start + cross >= space
