from pathlib import Path

import pytest

from santile.errors import SantileError
from santile.measure.datasheet import bound, corners, gather, limits, rows_table, worst

CONFIG = Path(__file__).resolve().parent.parent / "signoff" / "idac6.toml"
CORNERS = ("tt", "slow", "fast", "ss_cold", "ff_hot", "ss_rc_fast", "ff_rc_slow", "sf", "fs")
LOW = {"name": "margin", "min": 50}
HIGH = {"name": "settling", "max": 50}
RANGE = {"name": "full_scale", "min": 60.8, "max": 67.2}


def write(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


# BOUNDS AND WORST VALUES
@pytest.mark.parametrize("spec, words", [(LOW, "at least 50"), (HIGH, "at most 50"),
                                         (RANGE, "60.8 to 67.2")])
def test_bounds_read_as_words(spec, words):
    assert bound(spec) == words


def test_a_row_without_a_bound_fails():
    with pytest.raises(SantileError, match="neither a min nor a max"):
        bound({"name": "loose"})


@pytest.mark.parametrize("values", [[60.0, 49.9], [49.9, 60.0]])
def test_least_is_worst_against_a_min(values):
    assert worst(LOW, values) == 49.9


@pytest.mark.parametrize("values", [[8.2, 50.1], [50.1, 8.2]])
def test_greatest_is_worst_against_a_max(values):
    assert worst(HIGH, values) == 50.1


@pytest.mark.parametrize("values", [[60.7, 66.0], [66.0, 60.7], [67.3, 61.0], [61.0, 67.3]])
def test_farthest_from_the_middle_is_worst_in_a_range(values):
    assert worst(RANGE, values) in (60.7, 67.3)
    assert worst(RANGE, values) == max(values, key=lambda value: abs(value - 64.0))


def test_no_value_fails():
    with pytest.raises(SantileError, match="no value"):
        worst(HIGH, [])


# GATHERING AND THE TABLE
def test_samples_gather_and_the_first_file_wins(tmp_path):
    specs = {"settling": HIGH, "area": {"name": "area", "max": 20000}}
    first = write(tmp_path / "a.csv", ["settling,tt sample 1,7.5,ns,layout",
                                       "settling,tt sample 2,8.3,ns,layout",
                                       "area,the bounding box of idac6,14114.1,um2,layout"])
    second = write(tmp_path / "b.csv", ["settling,tt,99,ns,layout"])
    found, named = gather(specs, [(first, "run A"), (second, "run B")], CORNERS)
    assert found["settling"] == {"tt": [7.5, 8.3]}
    assert found["area"] == {CORNERS[0]: [14114.1]}
    assert named == {"settling": "run A", "area": "run A"}
    table = rows_table(specs, [(first, "run A"), (second, "run B")], CORNERS, "a script")
    assert "8.3 (2)" in table and "run B" not in table
    assert "Typed out by a script" in table


def test_a_row_without_a_value_is_named(tmp_path):
    table = rows_table({"settling": HIGH}, [(write(tmp_path / "a.csv", []), "run A")], CORNERS,
                       "a script")
    assert "No run gave a value for settling." in table


@pytest.mark.parametrize("line", ["settling,tt,fast,ns,layout", "settling,tt"])
def test_a_garbled_record_fails(tmp_path, line):
    with pytest.raises(SantileError, match="unreadable record"):
        gather({"settling": HIGH}, [(write(tmp_path / "a.csv", [line]), "run A")], CORNERS)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(SantileError, match="a.csv"):
        gather({"settling": HIGH}, [(tmp_path / "a.csv", "run A")], CORNERS)


def test_the_project_configuration_reads(tmp_path):
    specs = limits(CONFIG)
    assert {"dnl", "settling", "startup_time", "sine_supply"} <= set(specs)
    with pytest.raises(SantileError):
        limits(tmp_path / "missing.toml")


# CORNERS
def test_the_corners_of_the_limits_file_come_first():
    assert corners(CONFIG) == CORNERS


def test_a_corner_off_the_list_stands_under_the_first(tmp_path):
    lines = ["settling,ss_cold,8.2,ns,layout", "settling,nowhere,9.1,ns,layout"]
    found, _ = gather({"settling": HIGH}, [(write(tmp_path / "a.csv", lines), "run A")],
                      ("ss_cold", "tt"))
    assert found["settling"] == {"ss_cold": [8.2, 9.1]}


@pytest.mark.parametrize("text, message", [
    ('[[corner]]\nprocess = "tt"\n', "a corner without 'name'"),
    ('kind = "analog"\n', "names no corner"),
    ('[[corner]\nname = "tt"\n', "top.toml")])
def test_a_garbled_or_empty_corner_list_fails(tmp_path, text, message):
    (tmp_path / "top.toml").write_text(text)
    with pytest.raises(SantileError, match=message):
        corners(tmp_path / "top.toml")


def test_a_missing_configuration_has_no_corners(tmp_path):
    with pytest.raises(SantileError, match="missing.toml"):
        corners(tmp_path / "missing.toml")
