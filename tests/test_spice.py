import pytest

from santile.analysis import spice
from santile.analysis.spice import Point, SimulationError
from santile.errors import KitError, ParameterError
from santile.kit import Kit

TT = Point(("tt",), "tt", 1.2, 27.0)
PMOS = {"xm1": "pmos"}


def write(path, text):
    path.write_text(text)
    return path


def config(tmp_path, corners, limits=""):
    (tmp_path / "signoff").mkdir(exist_ok=True)
    write(tmp_path / "signoff" / "x.limits.toml", limits)
    return write(tmp_path / "signoff" / "x.toml", 'include = "signoff/x.limits.toml"\n' + corners)


CORNER = '[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}\n'


def corner(name="tt", process="tt", vdd=1.2, temp=27):
    return CORNER.format(name=name, process=process, vdd=vdd, temp=temp)


# CORNERS
def test_project_corners_and_points():
    corners = spice.read_corners()
    names = [c.name for c in corners]
    assert names[:3] == ["tt", "slow", "fast"]
    assert {"ss_cold", "ff_hot", "sf", "fs"} <= set(names)
    points = spice.device_points(corners)
    labels = [p.label for p in points]
    assert "slow, ss_rc_fast" in labels and "fast, ff_rc_slow" in labels
    assert len(points) == 7
    slow = next(p for p in points if p.name == "slow")
    assert (slow.process, slow.vdd, slow.temp) == ("ss", 1.08, 125.0)


def test_included_corners_come_first(tmp_path):
    path = config(tmp_path, corner("b", "ss", 1.08, 125), limits=corner("a"))
    assert [c.name for c in spice.read_corners(path)] == ["a", "b"]


def test_points_group_equal_conditions_in_both_orders():
    a = spice.Corner("a", "ss", 1.08, 125.0)
    b = spice.Corner("b", "ss", 1.08, 125.0)
    c = spice.Corner("c", "ff", 1.32, -40.0)
    assert [p.names for p in spice.device_points([a, c, b])] == [("a", "b"), ("c",)]
    assert [p.names for p in spice.device_points([c, b, a])] == [("c",), ("b", "a")]


@pytest.mark.parametrize("text, words", [
    pytest.param(corner(process="nokit"), "process must be one of", id="process"),
    pytest.param(corner(vdd=2.0), "vdd must be", id="vdd just past 2 V"),
    pytest.param(corner() + 'res = "slow"\n', "res must be one of", id="res"),
    pytest.param(corner(vdd=0), "vdd must be", id="vdd zero"),
    pytest.param(corner(vdd='"1.2"'), "vdd must be", id="vdd string"),
    pytest.param(corner(temp=200), "temp must be", id="temp just past 200 C"),
    pytest.param(corner(temp="nan"), "temp must be", id="temp nan"),
    pytest.param('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\n', "no 'temp'", id="no temp"),
    pytest.param(corner() + corner(), "defined 2 times", id="duplicate"),
    pytest.param("corner = 3\n", "array of tables", id="not a table"),
    pytest.param("[[corner\n", "not valid TOML", id="garbled"),
    pytest.param("", r"define no \[\[corner\]\]", id="none"),
])
def test_bad_corners_fail(tmp_path, text, words):
    with pytest.raises(ParameterError, match=words):
        spice.read_corners(config(tmp_path, text))


def test_resistor_corners_are_read():
    corners = {c.name: c.res for c in spice.read_corners()}
    assert (corners["tt"], corners["slow"], corners["fast"]) == ("typ", "wcs", "bcs")
    assert (corners["ss_rc_fast"], corners["ff_rc_slow"]) == ("bcs", "wcs")


def test_corner_just_inside_limits(tmp_path):
    text = corner("a", vdd=1.99, temp=199) + corner("b", vdd=0.01, temp=-273)
    assert len(spice.read_corners(config(tmp_path, text))) == 2


def test_missing_config_and_include_fail(tmp_path):
    with pytest.raises(ParameterError, match="cannot read"):
        spice.read_corners(tmp_path / "none.toml")
    path = config(tmp_path, corner())
    (tmp_path / "signoff" / "x.limits.toml").unlink()
    with pytest.raises(ParameterError, match="cannot read"):
        spice.read_corners(path)


# OUTPUT PARSING
GOOD = "Circuit: * x\nv(a) = 6.0000000000e-01\nab_c = 2.0e+00\n"


def test_parse_reads_expected_values():
    assert spice.parse(0, GOOD, "", ["v(a)", "ab_c"]) == {"v(a)": 0.6, "ab_c": 2.0}


def test_parse_passes_stepping_warnings():
    log = ("Warning: singular matrix:  check node sg_17\nNote: Starting dynamic gmin stepping\n"
           "Warning: spfactor.c, 230, Pivot for step = 3301 not found\n"
           "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n")
    assert spice.parse(0, GOOD, log, ["v(a)"]) == {"v(a)": 0.6}


def test_parse_passes_the_title_echo():
    text = GOOD.replace("Circuit: * x", "Circuit: * ratio error at 1 ua in")
    assert spice.parse(0, text, "", ["v(a)"]) == {"v(a)": 0.6}


@pytest.mark.parametrize("code, out, err, words", [
    pytest.param(1, GOOD, "", "exited 1", id="exit code"),
    pytest.param(0, GOOD + "Error: circuit not parsed\n", "", "reported", id="error after title"),
    pytest.param(0, GOOD, "Error: no such vector foo", "reported", id="error line"),
    pytest.param(0, GOOD, "Warning from checkvalid: vector x is not available", "reported",
                 id="missing vector"),
    pytest.param(0, GOOD + "op simulation(s) aborted\n", "", "reported", id="aborted"),
    pytest.param(0, GOOD + "doAnalyses: TRAN:  Timestep too small\n", "", "reported",
                 id="timestep"),
    pytest.param(0, "v(a) = 6.0e-01\n", "", "printed no ab_c", id="missing name"),
    pytest.param(0, "v(a) = abc\nab_c = 1\n", "", "holds no number", id="garbled number"),
    pytest.param(0, "v(a) = nan\nab_c = 1\n", "", "is nan", id="nan"),
    pytest.param(0, GOOD + "v(a) = 7.0e-01\n", "", "printed twice", id="two values"),
    pytest.param(0, "", "", "printed no", id="empty"),
])
def test_parse_fails(code, out, err, words):
    with pytest.raises(SimulationError, match=words):
        spice.parse(code, out, err, ["v(a)", "ab_c"])


# RUNS
def test_run_divider(tmp_path):
    netlist = ["Vdd vdd 0 {vdd}", "R1 vdd a 2k", "R2 a 0 1k"]
    values = spice.run(netlist, ["op", "print v(a)"], TT, tmp_path / "run", ["v(a)"])
    assert values["v(a)"] == pytest.approx(0.4, rel=1e-9)
    deck = (tmp_path / "run" / "deck.sp").read_text()
    assert "set num_threads=1" in deck and ".lib cornerMOSlv.lib mos_tt" in deck
    assert (tmp_path / "run" / ".spiceinit").is_file()


def test_run_that_cannot_solve_fails(tmp_path):
    netlist = ["V1 a 0 1", "V2 a 0 2"]
    with pytest.raises(SimulationError):
        spice.run(netlist, ["op", "print v(a)"], TT, tmp_path / "run", ["v(a)"])


def test_run_with_unknown_model_fails(tmp_path):
    netlist = ["Vdd vdd 0 {vdd}", "XM1 vdd vdd 0 0 nokit_nmos w=1u l=1u"]
    with pytest.raises(SimulationError):
        spice.run(netlist, ["op", "print v(vdd)"], TT, tmp_path / "run", ["v(vdd)"])


def test_missing_kit_fails():
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit")


def test_unknown_device_kind_fails():
    with pytest.raises(ParameterError, match="kind must be one of"):
        spice.op_probes({"xm1": "nokit"})


# OPERATING POINTS
def pmos_deck(vg=0.6, vd=0.6):
    return ["Vdd vdd 0 {vdd}", f"Vd d 0 {vd}", f"Vg g 0 {vg}",
            "XM1 d g vdd vdd sg13_lv_pmos w=1.2u l=2.5u ng=1 m=1"]


def test_pmos_figures_against_finite_differences(tmp_path):
    """gm and gds from the operating point against 2 mV steps of the drain current."""
    figures = spice.operating_points(pmos_deck(), PMOS, TT, tmp_path / "op")["xm1"]
    step = 0.002
    currents = {}
    for name, vg, vd in (("g+", 0.6 + step / 2, 0.6), ("g-", 0.6 - step / 2, 0.6),
                         ("d+", 0.6, 0.6 + step / 2), ("d-", 0.6, 0.6 - step / 2)):
        values = spice.run(pmos_deck(vg, vd), ["op", "print i(vd)"], TT, tmp_path / name,
                           ["i(vd)"])
        currents[name] = values["i(vd)"]
    gm = abs(currents["g+"] - currents["g-"]) / step
    gds = abs(currents["d+"] - currents["d-"]) / step
    assert figures.gm == pytest.approx(gm, rel=0.01)
    assert figures.gds == pytest.approx(gds, rel=0.01)
    assert figures.ids == pytest.approx(abs(currents["g+"] + currents["g-"]) / 2, rel=0.01)
    assert figures.vds == pytest.approx(0.6, rel=1e-6)
    assert 0 < figures.vdsat < figures.vds
    assert figures.ro == pytest.approx(1 / figures.gds)
    assert figures.margin == pytest.approx(figures.vds - figures.vdsat)


@pytest.mark.parametrize("field", ["gds", "gm", "ids"])
def test_device_without_conductance_fails(field):
    values = {spice.probe("xm1", "pmos", name): 1e-6 for name in spice.FIELDS}
    values[spice.probe("xm1", "pmos", field)] = 0.0
    with pytest.raises(SimulationError, match="not conducting"):
        spice.op_figures(values, PMOS)


def test_missing_device_fails(tmp_path):
    with pytest.raises(SimulationError):
        spice.operating_points(pmos_deck(), {"xm9": "pmos"}, TT, tmp_path / "op")
