import pytest

from santile.errors import ParameterError
from santile.layout import route
from santile.layout.draw import Drawer


@pytest.fixture(scope="module")
def rules(kit):
    return route.rules(kit)


# RULES FROM THE KIT
def test_line_holds_a_cut_with_its_endcap_on_every_side(rules):
    # Via1 0.19 um, endcap enclosure 0.05 um on each side: 0.29 um
    assert rules.line == 290
    assert rules.line >= rules.metal_width and rules.line >= rules.m1_width


@pytest.mark.parametrize("layer, width, run, space", [
    pytest.param("Metal1", 300, 1005, 180, id="metal1 0.30 wide"),
    pytest.param("Metal1", 305, 1005, 220, id="metal1 0.305 wide"),
    pytest.param("Metal1", 305, 1000, 180, id="metal1 run 1.00"),
    pytest.param("Metal2", 390, 1005, 210, id="metal2 0.39 wide"),
    pytest.param("Metal2", 395, 1005, 240, id="metal2 0.395 wide"),
    pytest.param("Metal3", 395, 1000, 210, id="metal3 run 1.00"),
    pytest.param("Metal3", 395, 1005, 240, id="metal3 run 1.005"),
])
def test_wide_line_space_just_inside_and_past_each_limit(rules, layer, width, run, space):
    assert rules.space(layer, width, run) == space


def test_tracks_stay_under_the_wide_line_width(rules):
    assert rules.space("Metal2", rules.line, 10 ** 9) == rules.metal_space
    assert rules.space("Metal1", rules.line, 10 ** 9) == rules.m1_space


# CHANNELS
def test_channel_groups_do_not_interleave(rules):
    channel = route.plan_channel(rules, 1000, upper=("A", "B"), lower=("B", "C", "D"))
    assert [track.net for track in channel.upper] == ["A", "B"]
    assert [track.net for track in channel.lower] == ["B", "C", "D"]
    assert min(track.bottom for track in channel.upper) > max(track.top for track in channel.lower)
    tracks = sorted(channel.tracks, key=lambda track: track.bottom)
    gaps = [second.bottom - first.top for first, second in zip(tracks, tracks[1:])]
    assert min(gaps) >= max(rules.metal_space, rules.m1_space)
    assert tracks[0].bottom - channel.bottom >= rules.metal_space
    assert channel.top - tracks[-1].top >= rules.metal_space
    assert all(track.top - track.bottom == rules.line for track in tracks)


def test_channel_height_by_hand(rules):
    # five tracks of 0.29 um and six spaces of 0.21 um: 2.71 um
    channel = route.plan_channel(rules, 0, upper=("A", "B"), lower=("C", "D", "E"))
    assert channel.top - channel.bottom == 2710


def test_a_net_on_both_sides_gets_two_tracks(rules):
    channel = route.plan_channel(rules, 0, upper=("S",), lower=("S",))
    assert channel.track("S", "upper") != channel.track("S", "lower")


@pytest.mark.parametrize("upper, lower, words", [
    pytest.param((), (), "at least one net", id="empty"),
    pytest.param(("A", "A"), (), "given twice", id="twice"),
    pytest.param(("",), (), "non-empty", id="blank"),
    pytest.param((), (None,), "non-empty", id="none"),
])
def test_bad_channel_fails(rules, upper, lower, words):
    with pytest.raises(ParameterError, match=words):
        route.plan_channel(rules, 0, upper, lower)


def test_missing_track_fails(rules):
    channel = route.plan_channel(rules, 0, upper=("A",))
    with pytest.raises(ParameterError, match="no lower track for net 'A'"):
        channel.track("A", "lower")


# STRAPS
def test_straps_keep_their_space(rules):
    straps, outer = route.plan_straps(rules, ["IN", "OUT"], 5000)
    assert straps[0].left - 5000 == rules.metal_space
    assert straps[1].left - straps[0].right == rules.metal_space
    assert outer == straps[1].right + rules.metal_space


def test_strap_named_twice_fails(rules):
    with pytest.raises(ParameterError, match="given twice"):
        route.plan_straps(rules, ["IN", "IN"], 0)


# DRAWING
def shapes(drawer, cell, layer):
    import klayout.db as db
    region = db.Region(cell.begin_shapes_rec(drawer.layer(layer)))
    region.merge()
    return [polygon.bbox() for polygon in region.each()]


def test_via_stack_pads_enclose_each_cut(kit, rules):
    drawer = Drawer(kit)
    cell = drawer.layout.create_cell("stack")
    route.via_stack(drawer, cell, "Metal1", "Metal3", 1000, 2000, rules)
    for layer in ("Via1", "Via2"):
        (cut,) = shapes(drawer, cell, layer)
        assert cut.width() == rules.via and cut.center().x == 1000 and cut.center().y == 2000
    for layer in ("Metal1", "Metal2", "Metal3"):
        (pad,) = shapes(drawer, cell, layer)
        assert pad.width() == pad.height() == rules.via + 2 * rules.endcap


@pytest.mark.parametrize("lower, upper, words", [
    pytest.param("Metal3", "Metal2", "goes up", id="downward"),
    pytest.param("Metal2", "Metal2", "goes up", id="flat"),
])
def test_bad_via_stack_fails(kit, rules, lower, upper, words):
    drawer = Drawer(kit)
    cell = drawer.layout.create_cell("stack")
    with pytest.raises(ParameterError, match=words):
        route.via_stack(drawer, cell, lower, upper, 0, 0, rules)


def test_no_via_above_the_top_routing_metal(kit, rules):
    drawer = Drawer(kit)
    cell = drawer.layout.create_cell("stack")
    with pytest.raises(ParameterError, match="no via above 'Metal5'"):
        route.via(drawer, cell, "Metal5", 0, 0, rules)


def test_stub_reaches_the_far_edge_of_its_track(kit, rules):
    drawer = Drawer(kit)
    cell = drawer.layout.create_cell("stub")
    channel = route.plan_channel(rules, 0, lower=("A", "B"))
    track = channel.track("A", "lower")
    route.stub(drawer, cell, 500, channel.bottom - 400, track, rules)
    (metal,) = shapes(drawer, cell, "Metal1")
    assert metal.top == track.top and metal.bottom == channel.bottom - 400
    (cut,) = shapes(drawer, cell, "Via1")
    assert cut.center().y == track.middle
