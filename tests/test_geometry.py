import pytest

from santile.errors import ParameterError
from santile.geometry import Box, contact_row, ring_bars, snap_down, snap_up, to_dbu, to_um

SIZE, SPACE, ENCLOSURE, GRID = 160, 180, 70, 5      # Cnt_a, Cnt_b, Cnt_c, grid in nm


def area(box):
    return box.width * box.height


def overlap(first, second):
    width = min(first.right, second.right) - max(first.left, second.left)
    height = min(first.top, second.top) - max(first.bottom, second.bottom)
    return width > 0 and height > 0


# UNITS AND GRID
def test_units():
    assert to_dbu(0.13) == 130
    assert to_dbu(0.005) == 5
    assert to_dbu(-0.78) == -780
    assert to_um(130) == pytest.approx(0.13)
    assert to_um(to_dbu(2.345)) == pytest.approx(2.345)


@pytest.mark.parametrize("value, up, down", [
    (780, 780, 780),
    (781, 785, 780),
    (779, 780, 775),
    (0, 0, 0),
    (-3, 0, -5),
])
def test_snap(value, up, down):
    assert snap_up(value, GRID) == up
    assert snap_down(value, GRID) == down


# BOXES
@pytest.mark.parametrize("corners", [(10, 0, 0, 10), (0, 10, 10, 0)])
def test_box_rejects_negative_size(corners):
    with pytest.raises(ParameterError):
        Box(*corners)


def test_box_enlarged():
    box = Box(0, 0, 100, 50)
    assert box.enlarged(10) == Box(-10, -10, 110, 60)
    assert box.enlarged(10, 20) == Box(-10, -20, 110, 70)
    with pytest.raises(ParameterError):
        box.enlarged(-30)


def test_box_contains():
    box = Box(0, 0, 100, 100)
    assert box.contains(Box(10, 10, 90, 90))
    assert box.contains(box)
    assert not box.contains(Box(10, 10, 101, 90))
    assert not box.contains(Box(-1, 10, 90, 90))


def test_box_union():
    assert Box(0, 0, 10, 10).union(Box(20, -5, 30, 5)) == Box(0, -5, 30, 10)


# RING BARS
def test_ring_bars_tile_the_ring():
    outer = Box(0, 0, 3000, 2000)
    inside = Box(780, 780, 2220, 1220)
    bars = ring_bars(outer, 780)

    assert len(bars) == 4
    assert sum(area(bar) for bar in bars) == area(outer) - area(inside)
    assert all(outer.contains(bar) and not overlap(bar, inside) for bar in bars)
    assert not any(overlap(first, second)
                   for index, first in enumerate(bars) for second in bars[index + 1:])


@pytest.mark.parametrize("outer, width", [
    (Box(0, 0, 3000, 3000), 0),
    (Box(0, 0, 3000, 3000), -780),
    (Box(0, 0, 1560, 3000), 780),
    (Box(0, 0, 3000, 1560), 780),
])
def test_ring_bars_fail(outer, width):
    with pytest.raises(ParameterError):
        ring_bars(outer, width)


# CONTACT ROWS
def test_contact_rules(kit):
    rules = [to_dbu(kit.rule(name)) for name in ("Cnt_a", "Cnt_b", "Cnt_c", "grid")]
    assert rules == [SIZE, SPACE, ENCLOSURE, GRID]


# n contacts take 340 n - 180 nm; the row sits centred inside Cnt_c, its slack snapped down
@pytest.mark.parametrize("length, count, first", [
    (780, 2, 140),      # 500 nm of contacts, 70 nm slack beyond Cnt_c each side
    (980, 3, 70),       # exact fit for three
    (975, 2, 235),      # 5 nm short of three
    (1005, 3, 80),      # 12.5 nm slack, snapped to 10
    (300, 1, 70),       # exact fit for one
])
def test_contact_row(length, count, first):
    assert contact_row(length, SIZE, SPACE, ENCLOSURE, GRID) == (count, first)


@pytest.mark.parametrize("length", [295, 0])
def test_contact_row_empty(length):
    assert contact_row(length, SIZE, SPACE, ENCLOSURE, GRID) == (0, 0)
