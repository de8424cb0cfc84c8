import math

import pytest

from santile.errors import ParameterError
from santile.layout import place
from santile.layout.place import DUMMY, Pattern

DAC = {"b0": 1, "b1": 2, "b2": 4, "b3": 8, "b4": 16, "b5": 32, "ref": 1}


def centred(pattern, label):
    dx, dy = pattern.centroid_offset(label)
    return abs(dx) < 1e-12 and abs(dy) < 1e-12


def mirrored(pattern):
    """every site's label equals that of the site point-symmetric to it"""
    rows = pattern.rows
    return all(rows[r][c] == rows[-1 - r][-1 - c]
               for r in range(len(rows)) for c in range(len(rows[0])))


def mean_radius(pattern, sites):
    return sum(math.hypot(*pattern.position(*site)) for site in sites) / len(sites)


# PATTERN
def test_pattern_figures():
    pattern = Pattern((("D", "B", "A"), ("A", "B", "D")), pitch=(2.0, 3.0))
    assert pattern.labels() == ["B", "A"]
    assert pattern.counts() == {"B": 2, "A": 2}
    assert pattern.sites("A") == [(2, 0), (0, 1)]
    assert pattern.sites(DUMMY) == [(0, 0), (2, 1)]
    assert pattern.centre() == (2.0, 1.5)
    assert pattern.position(0, 0) == (-2.0, 1.5)
    assert pattern.position(2, 1) == (2.0, -1.5)
    assert pattern.centroid_offset("A") == (0.0, 0.0)
    assert pattern.centroid_offset("B") == (0.0, 0.0)
    assert pattern.render() == "D B A\nA B D"


def test_pattern_offsets_of_an_uncentred_device():
    pattern = Pattern((("D", "A", "B", "B", "B", "B", "D"),), pitch=(5.89, 1.0))
    assert pattern.centroid_offset("A") == pytest.approx((-2 * 5.89, 0.0))
    assert pattern.centroid_offset("B") == pytest.approx((0.5 * 5.89, 0.0))


@pytest.mark.parametrize("rows, pitch, words", [
    pytest.param((), (1.0, 1.0), "non-empty tuple of rows", id="no rows"),
    pytest.param(((),), (1.0, 1.0), "row 0 must be a non-empty", id="empty row"),
    pytest.param((("A", "B"), ("A",)), (1.0, 1.0), "row 1 holds 1 sites", id="ragged"),
    pytest.param((("A", 3),), (1.0, 1.0), "label must be a non-empty string", id="label int"),
    pytest.param((("A", "B C"),), (1.0, 1.0), "without spaces", id="label with space"),
    pytest.param((("A",),), (0.0, 1.0), "pitch x must be a number greater than 0", id="pitch 0"),
    pytest.param((("A",),), (1.0,), "pitch must be a pair", id="pitch single"),
])
def test_bad_patterns_fail(rows, pitch, words):
    with pytest.raises(ParameterError, match=words):
        Pattern(rows, pitch)


def test_unknown_label_and_site_fail():
    pattern = Pattern((("A", "B"),))
    with pytest.raises(ParameterError, match="no site of the pattern holds 'C'"):
        pattern.centroid_offset("C")
    with pytest.raises(ParameterError, match="outside the 2 columns"):
        pattern.position(2, 0)


# INTERDIGITATION
@pytest.mark.parametrize("counts, text", [
    ({"A": 2, "B": 2}, "D A B B A D"),
    ({"A": 1, "B": 4}, "D B B A B B D"),
    ({"B": 4, "A": 1}, "D B B A B B D"),
    ({"A": 4, "B": 4}, "D A B B A A B B A D"),
    ({"A": 2, "B": 8}, "D B B A B B B B A B B D"),
    ({"B": 8, "A": 2}, "D B B A B B B B A B B D"),
    ({"A": 1}, "D A D"),
])
def test_interdigitated_rows(counts, text):
    pattern = place.interdigitate(counts)
    assert pattern.render() == text
    assert pattern.counts() == {label: counts[label] for label in pattern.labels()}
    for label in counts:
        assert centred(pattern, label)


def test_interdigitated_row_spreads_each_half():
    # 2:6 leaves 1:3 a half, which cannot be mirrored again
    row = place.interdigitate({"A": 2, "B": 6}, dummies=False).rows[0]
    assert row == ("B", "A", "B", "B", "B", "B", "A", "B")


def test_interdigitated_rows_without_dummies_and_over_rows():
    pattern = place.interdigitate({"A": 2, "B": 4}, rows=2, dummies=False, pitch=(2.0, 3.0))
    assert pattern.render() == "B A B\nB A B"
    assert pattern.pitch == (2.0, 3.0)
    assert centred(pattern, "A") and centred(pattern, "B")


def test_three_devices_interdigitate():
    pattern = place.interdigitate({"A": 2, "B": 4, "C": 1})
    assert pattern.rows[0] == tuple(reversed(pattern.rows[0]))
    assert all(centred(pattern, label) for label in "ABC")


# COMMON CENTROID
def test_cross_coupled_quad():
    assert place.common_centroid({"A": 2, "B": 2}, rows=2, columns=2).render() == "A B\nB A"
    assert place.common_centroid({"B": 2, "A": 2}, rows=2, columns=2).render() == "A B\nB A"


def test_quad_with_dummies_at_the_ends_and_in_a_ring():
    ends = place.common_centroid({"A": 2, "B": 2}, rows=2, columns=2, dummies="ends")
    assert ends.render() == "D A B D\nD B A D"
    ring = place.common_centroid({"A": 2, "B": 2}, rows=2, columns=2, dummies="ring")
    assert ring.render() == "D D D D\nD A B D\nD B A D\nD D D D"
    assert centred(ring, "A") and centred(ring, "B")


def test_ring_of_dummies_around_spare_sites():
    pattern = place.common_centroid({"A": 4, "B": 4}, rows=3, columns=4, dummies="ring")
    assert len(pattern.rows) == 5 and pattern.columns == 6
    assert set(pattern.rows[0]) == set(pattern.rows[-1]) == {DUMMY}
    assert all(row[0] == row[-1] == DUMMY for row in pattern.rows)
    assert centred(pattern, "A") and centred(pattern, "B")
    assert mirrored(pattern)
    # the four spare active sites are the outermost corners
    assert [pattern.rows[r][c] for r, c in ((1, 1), (1, 4), (3, 1), (3, 4))] == [DUMMY] * 4


def test_binary_array_with_reference():
    pitch = (5.89, 3.0)
    pattern = place.common_centroid(DAC, rows=4, columns=16, pitch=pitch)
    assert pattern.counts() == {label: DAC[label] for label in pattern.labels()}
    assert DUMMY not in pattern.render().split()
    for label in ("b1", "b2", "b3", "b4", "b5"):
        assert centred(pattern, label), label

    # bit 0 and the reference are point-symmetric on the sites nearest the centre
    (b0,), (ref,) = pattern.sites("b0"), pattern.sites("ref")
    assert (b0[0] + ref[0], b0[1] + ref[1]) == (15, 3)
    nearest = min(math.hypot(*pattern.position(c, r)) for r in range(4) for c in range(16))
    assert math.hypot(*pattern.position(*b0)) == pytest.approx(nearest)
    assert pattern.centroid_offset("b0") == pytest.approx((-2.945, 1.5))
    assert pattern.centroid_offset("ref") == pytest.approx((2.945, -1.5))

    # no bit of 4 units or more crowds the centre or the edge
    every = [(c, r) for r in range(4) for c in range(16)]
    for label in ("b2", "b3", "b4", "b5"):
        ratio = mean_radius(pattern, pattern.sites(label)) / mean_radius(pattern, every)
        assert 0.85 < ratio < 1.15, (label, ratio)


def test_binary_array_in_any_dict_order():
    forward = place.common_centroid(DAC, rows=4, columns=16)
    backward = place.common_centroid(dict(reversed(list(DAC.items()))), rows=4, columns=16)
    assert forward.render() == backward.render()


@pytest.mark.parametrize("counts", [{"A": 1, "B": 4}, {"B": 4, "A": 1}])
def test_odd_device_takes_the_centre_site(counts):
    pattern = place.common_centroid(counts, rows=3, columns=3)
    assert pattern.render() == "D B D\nB A B\nD B D"


@pytest.mark.parametrize("counts", [{"A": 2, "B": 6}, {"B": 6, "A": 2}])
def test_unequal_counts_in_both_orders(counts):
    pattern = place.common_centroid(counts, rows=2, columns=4)
    assert pattern.render() == place.common_centroid({"A": 2, "B": 6}, 2, 4).render()
    assert centred(pattern, "A") and centred(pattern, "B")


def test_two_odd_devices_pair_and_leave_the_centre_a_dummy():
    pattern = place.common_centroid({"A": 1, "B": 1}, rows=3, columns=3)
    assert pattern.rows[1][1] == DUMMY
    assert pattern.centroid_offset("A") == pytest.approx((0.0, 1.0))
    assert pattern.centroid_offset("B") == pytest.approx((0.0, -1.0))


def test_three_odd_devices_with_a_centre():
    pattern = place.common_centroid({"A": 1, "B": 3, "C": 5}, rows=3, columns=3)
    assert pattern.rows[1][1] == "A"
    # the single units of B and C sit point-symmetric, so 3 B = -5 C for the centroids
    b, c = pattern.centroid_offset("B"), pattern.centroid_offset("C")
    assert b != (0.0, 0.0)
    assert (3 * b[0], 3 * b[1]) == pytest.approx((-5 * c[0], -5 * c[1]), abs=1e-12)


def test_full_array_and_spare_sites():
    full = place.common_centroid({"A": 8, "B": 8}, rows=4, columns=4)
    assert DUMMY not in full.render().split()
    spare = place.common_centroid({"A": 4, "B": 4}, rows=3, columns=4)
    assert spare.render().split().count(DUMMY) == 4 and mirrored(spare)
    corners = {spare.rows[r][c] for r in (0, 2) for c in (0, 3)}
    assert corners == {DUMMY}


# BAD INPUT
@pytest.mark.parametrize("counts, words", [
    pytest.param({}, "counts must be a non-empty dict", id="empty"),
    pytest.param([("A", 2)], "counts must be a non-empty dict", id="not a dict"),
    pytest.param({"A": 0}, r"counts\['A'\] must be a whole number of at least 1", id="zero"),
    pytest.param({"A": -2}, r"counts\['A'\] must be a whole number", id="negative"),
    pytest.param({"A": 1.5}, r"counts\['A'\] must be a whole number", id="fraction"),
    pytest.param({"A": 2.0}, r"counts\['A'\] must be a whole number", id="float"),
    pytest.param({"A": True}, r"counts\['A'\] must be a whole number", id="bool"),
    pytest.param({"A": "2"}, r"counts\['A'\] must be a whole number", id="string"),
    pytest.param({"D": 2}, "reserved for dummy sites", id="dummy label"),
    pytest.param({"": 2}, "label must be a non-empty string", id="empty label"),
    pytest.param({3: 2}, "label must be a non-empty string", id="number label"),
    pytest.param({"A B": 2}, "without spaces", id="label with a space"),
])
def test_bad_counts_fail(counts, words):
    with pytest.raises(ParameterError, match=words):
        place.interdigitate(counts)
    with pytest.raises(ParameterError, match=words):
        place.common_centroid(counts, rows=2, columns=2)


@pytest.mark.parametrize("counts, doubled", [
    ({"A": 1, "B": 3}, "A:2, B:6"),
    ({"B": 3, "A": 1}, "B:6, A:2"),
    ({"A": 1, "B": 2, "C": 3}, "A:2, B:4, C:6"),
])
def test_ratio_that_cannot_be_mirrored_fails(counts, doubled):
    words = rf"holds 2 odd counts .*double the counts \({doubled}\)"
    with pytest.raises(ParameterError, match=words):
        place.interdigitate(counts)
    place.interdigitate({label: 2 * count for label, count in counts.items()})


def test_counts_must_divide_over_rows():
    with pytest.raises(ParameterError, match=r"counts A:1 do not divide evenly over rows = 2"):
        place.interdigitate({"A": 1, "B": 4}, rows=2)
    # 1:1 a row is two odd counts
    with pytest.raises(ParameterError, match=r"row of A:1, B:1 holds 2 odd counts.*A:4, B:4"):
        place.interdigitate({"A": 2, "B": 2}, rows=2)
    assert place.interdigitate({"A": 2, "B": 8}, rows=2).render() == "D B B A B B D\nD B B A B B D"


@pytest.mark.parametrize("rows, columns, name", [
    (0, 2, "rows"), (2, 0, "columns"), (-1, 2, "rows"), (1.0, 2, "rows"), (2, "2", "columns"),
])
def test_bad_array_size_fails(rows, columns, name):
    with pytest.raises(ParameterError, match=f"{name} must be a whole number of at least 1"):
        place.common_centroid({"A": 1}, rows=rows, columns=columns)


def test_interdigitate_rows_under_one_fails():
    with pytest.raises(ParameterError, match="rows must be a whole number of at least 1"):
        place.interdigitate({"A": 2}, rows=0)


def test_more_devices_than_sites_fails():
    with pytest.raises(ParameterError, match="need 5 sites, over the 4 of 2 rows by 2 columns"):
        place.common_centroid({"A": 2, "B": 3}, rows=2, columns=2)
    place.common_centroid({"A": 1, "B": 3, "C": 5}, rows=3, columns=3)


@pytest.mark.parametrize("counts, rows, columns", [
    ({"A": 1, "B": 4}, 1, 6),
    ({"B": 4, "A": 1}, 2, 3),
    ({"A": 1, "B": 1, "C": 1}, 2, 2),
    ({"A": 1}, 2, 2),
])
def test_odd_device_without_partner_or_centre_fails(counts, rows, columns):
    with pytest.raises(ParameterError, match="cannot be placed with its centroid on the centre"):
        place.common_centroid(counts, rows=rows, columns=columns)


@pytest.mark.parametrize("pitch, words", [
    ((0.0, 1.0), "pitch x must be a number greater than 0"),
    ((1.0, -1.0), "pitch y must be a number greater than 0"),
    ((1.0, math.nan), "pitch y must be"),
    ((math.inf, 1.0), "pitch x must be"),
    (("1", 1.0), "pitch x must be"),
    (1.0, "pitch must be a pair"),
    ((1.0, 1.0, 1.0), "pitch must be a pair"),
])
def test_bad_pitch_fails(pitch, words):
    with pytest.raises(ParameterError, match=words):
        place.interdigitate({"A": 2}, pitch=pitch)
    with pytest.raises(ParameterError, match=words):
        place.common_centroid({"A": 2}, rows=1, columns=2, pitch=pitch)


def test_unknown_dummies_option_fails():
    with pytest.raises(ParameterError, match="dummies must be one of None, 'ends' or 'ring'"):
        place.common_centroid({"A": 2}, rows=1, columns=2, dummies="both")
    with pytest.raises(ParameterError, match="dummies must be True or False"):
        place.interdigitate({"A": 2}, dummies="ends")


# GRADIENTS
def test_linear_gradient_on_a_pair():
    # A at x = -1 um and B at +1 um: 1e-3 /um gives -1e-3 and +1e-3
    pattern = Pattern((("A", "B"),), pitch=(2.0, 1.0))
    errors = place.device_errors(pattern, place.linear(1e-3))
    assert errors == pytest.approx({"A": -1e-3, "B": 1e-3}, abs=1e-15)
    # along y both lie at y = 0
    assert place.device_errors(pattern, place.linear(1e-3, 90.0)) == {"A": 0.0, "B": 0.0}


def test_linear_gradient_along_y_and_at_an_angle():
    # A on the top row at y = +0.5 um, B below at -0.5 um; x cancels within each row
    pattern = Pattern((("A", "A"), ("B", "B")))
    assert place.device_errors(pattern, place.linear(2e-3, 90.0)) == pytest.approx(
        {"A": 1e-3, "B": -1e-3}, abs=1e-15)
    assert place.device_errors(pattern, place.linear(2e-3, 270.0)) == pytest.approx(
        {"A": -1e-3, "B": 1e-3}, abs=1e-15)
    # at 45 degrees A sees 2e-3 (0.5 sin 45) = 7.071e-4
    assert place.device_errors(pattern, place.linear(2e-3, 45.0))["A"] == pytest.approx(
        2e-3 * 0.5 * math.sqrt(0.5))


def test_quadratic_gradient_on_a_row_and_a_quad():
    # A B A at 1 um: A at x = +-1 um, r^2 = 1, so 1e-5; B at the centre, 0
    row = Pattern((("A", "B", "A"),))
    assert place.device_errors(row, place.quadratic(1e-5)) == pytest.approx(
        {"A": 1e-5, "B": 0.0}, abs=1e-18)
    # A B / B A at 2 x 1 um: every site at (+-1, +-0.5) um, r^2 = 1.25, so 1.25e-5 each
    quad = place.common_centroid({"A": 2, "B": 2}, rows=2, columns=2, pitch=(2.0, 1.0))
    assert place.device_errors(quad, place.quadratic(1e-5)) == pytest.approx(
        {"A": 1.25e-5, "B": 1.25e-5}, rel=1e-12)


def test_mirrored_patterns_cancel_a_linear_gradient_exactly():
    for pattern in (place.interdigitate({"A": 1, "B": 4}, pitch=(5.89, 1.0)),
                    place.common_centroid(DAC, rows=4, columns=16, pitch=(5.89, 3.0))):
        for angle in (0.0, 90.0):
            errors = place.device_errors(pattern, place.linear(1e-3, angle))
            for label in pattern.labels():
                if label not in ("b0", "ref"):
                    assert errors[label] == 0.0, (label, angle)


def test_bad_gradients_fail():
    with pytest.raises(ParameterError, match="size must be a finite number"):
        place.linear(math.nan)
    with pytest.raises(ParameterError, match="angle_deg must be a finite number"):
        place.linear(1e-3, "x")
    with pytest.raises(ParameterError, match="size must be a finite number"):
        place.quadratic(None)
    with pytest.raises(ParameterError, match="gradient must be a function"):
        place.device_errors(Pattern((("A",),)), 1e-3)
    with pytest.raises(ParameterError, match="pattern must be a Pattern"):
        place.device_errors("A B", place.linear(1e-3))


# REPORT
def test_report_holds_every_device():
    pattern = Pattern((("D", "A", "B", "B", "B", "B", "D"),), pitch=(5.89, 1.0))
    text = place.report(pattern, 1e-3, 1e-5)
    lines = text.splitlines()
    assert lines[0].startswith("linear gradient 0.001 /um, quadratic 1e-05 /um2")
    assert lines[1].split()[:2] == ["device", "sites"]
    rows = {line.split()[0]: line.split() for line in lines[2:]}
    assert set(rows) == {"A", "B"}
    # A at -11.78 um: -1.178e-2 along x, 0 along y, 1e-5 x 11.78^2 = 1.388e-3
    assert rows["A"][1:] == ["1", "-11.780", "+0.000", "-1.178e-02", "0", "+1.388e-03"]
    assert rows["B"][1] == "4" and rows["B"][2] == "+2.945"


def test_report_of_the_binary_array():
    pattern = place.common_centroid(DAC, rows=4, columns=16)
    text = place.report(pattern, 1e-3, 1e-5)
    names = [line.split()[0] for line in text.splitlines()[2:]]
    assert sorted(names) == sorted(DAC)
