import importlib.util
import math
import re
from pathlib import Path

import pytest

from santile import idac6
from santile.analysis import sizing, spice
from santile.analysis.sizing import Figures, Outcome, Rules, Unit
from santile.analysis.spice import OperatingPoint
from santile.errors import ParameterError
from santile.layout.devices import MosSize

ROOT = Path(__file__).resolve().parent.parent
RULES = Rules(rout=250e6)
MISMATCH = sizing.Mismatch(vt=0.0022, beta=0.0033, w=0.004, l=0.002)
GOOD = Unit(MosSize("pmos", 1.2, 2.5), MosSize("pmos", 2.4, 2.0), 2.0, 0.28)


def device(margin=0.2, gm=1e-5, gds=1e-9, gjd=0.0, gjs=0.0, ids=1e-6):
    return OperatingPoint(ids=ids, vds=0.1 + margin, gm=gm, gmb=0.2 * gm, gds=gds, vth=0.4,
                          vdsat=0.1, gjd=gjd, gjs=gjs)


def figures(m1=0.2, m2=0.2, sink=0.1, rout=1e9, gm_over_id=8.0):
    item = Figures(m1=device(m1, gm=gm_over_id * 1e-6), m2=device(m2), switch=device(),
                   sink=device(), x=0.5, vbc=0.1 + sink)
    item.rout = rout
    return item


def judged(**changes):
    points = {"tt": figures(), "slow": figures()}
    point = changes.pop("point", "slow")
    points[point] = figures(**changes)
    return sizing.judge(GOOD, points, RULES, MISMATCH)


# MISMATCH
def test_kit_mismatch_parameters():
    assert sizing.read_mismatch("pmos") == pytest.approx(MISMATCH)
    nmos = sizing.read_mismatch("nmos")
    assert nmos.vt == pytest.approx(0.0039) and nmos.beta == pytest.approx(0.005)


@pytest.mark.parametrize("text, words", [
    pytest.param("", "has no sg13g2_lv_pmos_delvto_mm", id="empty"),
    pytest.param(".param sg13g2_lv_pmos_delvto_mm = 2.2m?\n.param sg13g2_lv_pmos_factuo_mm = 1\n"
                 ".param sg13g2_lv_pmos_dw_mm = 1\n.param sg13g2_lv_pmos_dl_mm = 1\n",
                 "is not a number", id="garbled"),
])
def test_bad_mismatch_file_fails(tmp_path, text, words):
    path = tmp_path / "mismatch.lib"
    path.write_text(text)
    with pytest.raises(ParameterError, match=words):
        sizing.read_mismatch("pmos", path)


def test_missing_mismatch_file_fails(tmp_path):
    with pytest.raises(ParameterError, match="cannot read"):
        sizing.read_mismatch("pmos", tmp_path / "none.lib")


def test_unit_sigma_by_hand():
    # 1.2 by 2.5 um at gm/ID 8.68 /V: threshold 8.68 x 2.2 mV / sqrt(3) = 1.1025 %,
    # current factor 0.33 % / sqrt(3) = 0.1905 %, width 4 nm / 1.2 um = 0.3333 %,
    # length 2 nm / 2.5 um = 0.08 %; root of the sum of squares 1.1702 %
    sigma = sizing.unit_sigma(MosSize("pmos", 1.2, 2.5), 8.68, MISMATCH)
    assert sigma == pytest.approx(0.011702, abs=2e-6)


@pytest.mark.parametrize("ratio", [0.0, -1.0, math.nan])
def test_unit_sigma_refuses_bad_gm_over_id(ratio):
    with pytest.raises(ParameterError, match="gm/ID"):
        sizing.unit_sigma(MosSize("pmos", 1.2, 2.5), ratio, MISMATCH)


# RULES
def test_rules_from_the_specification():
    assert sizing.rules_from_spec().rout == pytest.approx(250e6)


@pytest.mark.parametrize("row, words", [
    pytest.param('[[spec]]\nname = "gain"\nmin = 1\n', "no \\[\\[spec\\]\\] row 'rout'",
                 id="no rout row"),
    pytest.param('[[spec]]\nname = "rout"\nmin = "50"\n', "positive number", id="string"),
    pytest.param('[[spec]]\nname = "rout"\nmax = 50\n', "positive number", id="no min"),
    pytest.param('[[spec]]\nname = "rout"\nmin = -50\n', "positive number", id="negative"),
])
def test_bad_rout_row_fails(tmp_path, row, words):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "x.limits.toml").write_text(row)
    config = tmp_path / "signoff" / "x.toml"
    config.write_text('include = "signoff/x.limits.toml"\n')
    with pytest.raises(ParameterError, match=words):
        sizing.rules_from_spec(config)


def test_sound_unit_has_no_misses():
    assert judged().misses == []


@pytest.mark.parametrize("changes, words", [
    pytest.param({"m1": 0.0499}, "M1 50 mV above saturation at slow", id="M1 margin"),
    pytest.param({"m2": 0.0499}, "M2 50 mV above saturation at slow", id="M2 margin"),
    pytest.param({"m2": 0.0499, "point": "tt"}, "M2 50 mV above saturation at tt",
                 id="M2 margin at tt"),
    pytest.param({"rout": 249.9e6}, "Rout 250 MOhm at slow", id="Rout"),
    pytest.param({"sink": -0.0001}, "under the sink's saturation voltage at slow", id="sink"),
])
def test_just_past_each_limit(changes, words):
    assert any(words in miss for miss in judged(**changes).misses)


@pytest.mark.parametrize("changes", [
    pytest.param({"m1": 0.0501}, id="M1 margin"),
    pytest.param({"m2": 0.0501}, id="M2 margin"),
    pytest.param({"rout": 250.1e6}, id="Rout"),
    pytest.param({"sink": 0.0001}, id="sink"),
    pytest.param({"sink": -0.0001, "point": "tt"}, id="sink below at tt only"),
])
def test_just_inside_each_limit(changes):
    assert judged(**changes).misses == []


def sigma_ratio(sigma):
    """gm/ID that gives the unit sigma asked for, for the 1.2 by 2.5 um source"""
    area = 1.2 * 2.5
    rest = MISMATCH.beta ** 2 / area + (MISMATCH.w / 1.2) ** 2 + (MISMATCH.l / 2.5) ** 2
    return math.sqrt((sigma ** 2 - rest) * area) / MISMATCH.vt


@pytest.mark.parametrize("sigma, fails", [(0.01199, False), (0.01201, True)])
def test_sigma_limit(sigma, fails):
    points = {"tt": figures(gm_over_id=sigma_ratio(sigma)), "slow": figures()}
    outcome = sizing.judge(GOOD, points, RULES, MISMATCH)
    assert outcome.sigma == pytest.approx(sigma, rel=1e-9)
    assert bool(outcome.misses) is fails


def test_narrow_cascode_misses():
    unit = Unit(MosSize("pmos", 1.2, 2.5), MosSize("pmos", 1.15, 2.0), 2.0, 0.28)
    outcome = sizing.judge(unit, {"tt": figures(), "slow": figures()}, RULES, MISMATCH)
    assert outcome.misses == ["W2 1.15 um under W1 1.2 um"]


def test_missing_point_fails():
    with pytest.raises(ParameterError, match="'slow'"):
        sizing.judge(GOOD, {"tt": figures()}, RULES, MISMATCH)


# PICKING
def outcome(w1, rout=1e9, m2=0.2):
    unit = Unit(MosSize("pmos", w1, 2.0), MosSize("pmos", 2 * w1, 1.0), 2.0, 0.28)
    return Outcome(unit, {"tt": figures(m2=m2, rout=rout)}, 0.01, [])


@pytest.mark.parametrize("attempt, better, worse", [
    ("least area", outcome(1.0), outcome(1.1)),
    ("most Rout", outcome(1.1, rout=2e9), outcome(1.0, rout=1e9)),
    ("widest swing", outcome(1.1, m2=0.3), outcome(1.0, m2=0.2)),
])
def test_pick_in_both_orders(attempt, better, worse):
    for order in ([better, worse], [worse, better]):
        study = sizing.Study([], {MosSize("pmos", 1.0, 2.0): order})
        assert sizing.pick(study, attempt) is better


def test_pick_skips_units_with_misses():
    small, large = outcome(1.0), outcome(1.1)
    small.misses = ["M1 40 mV above saturation at slow"]
    study = sizing.Study([], {MosSize("pmos", 1.0, 2.0): [small, large]})
    assert sizing.pick(study, "least area") is large
    large.misses = ["Rout 100 MOhm at slow"]
    assert sizing.pick(study, "least area") is None


# SEARCH
def test_search_on_a_grid_of_one(tmp_path):
    grid = sizing.Grid(source_widths=(idac6.SOURCE.w,), source_lengths=(idac6.SOURCE.l,),
                       cascode_ratios=(idac6.CASCODE.w / idac6.SOURCE.w,),
                       cascode_lengths=(idac6.CASCODE.l,), switches=(idac6.SWITCH.w,),
                       offsets=(idac6.VBC_OFFSET,))
    study = sizing.search(spice.points(), tmp_path, grid, workers=2, log=lambda text: None)
    for name in sizing.ATTEMPTS:
        assert study.attempts[name].unit == chosen()
    assert not study.capped


def test_search_with_no_source_meeting_sigma_fails(tmp_path):
    grid = sizing.Grid(source_widths=(0.4,), source_lengths=(1.0,), cascode_ratios=(1.0,),
                       cascode_lengths=(1.0,), switches=(2.0,), offsets=(0.2,))
    with pytest.raises(ParameterError, match="no source size on the grid"):
        sizing.search(spice.points(), tmp_path, grid, workers=2, log=lambda text: None)


def test_search_needs_the_typical_point(tmp_path):
    slow = [point for point in spice.points() if point.name == "slow"]
    with pytest.raises(ParameterError, match="'tt'"):
        sizing.search(slow, tmp_path, workers=2, log=lambda text: None)


def study_page():
    spec = importlib.util.spec_from_file_location("sizing_study", ROOT / "doc" / "sizing_study.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("order", [("tt", "slow"), ("slow", "tt")])
def test_page_names_the_worst_point_in_both_orders(order):
    margins = {"tt": 0.2, "slow": 0.06}
    item = Outcome(GOOD, {name: figures(m2=margins[name]) for name in order}, 0.01, [])
    value, where = study_page().worst(item, lambda f: f.m2.margin)
    assert (value, where) == (pytest.approx(0.06), "slow")


# EXPRESSIONS IN CIRCUIT
def test_rout_without_junctions_by_hand():
    m1, m2 = device(gds=1 / 5e6), device(gm=1e-5, gds=1 / 50e6)
    # ro2 + ro1 + (gm + gmb) ro2 ro1 = 50M + 5M + 1.2e-5 x 50M x 5M = 3055 MOhm
    assert sizing.rout(m1, m2) == pytest.approx(3055e6, rel=1e-12)


def test_drain_junction_shunts_rout():
    m1 = device(gds=1 / 5e6)
    bare = sizing.rout(m1, device(gds=1 / 50e6))
    shunted = sizing.rout(m1, device(gds=1 / 50e6, gjd=1 / bare))
    assert shunted == pytest.approx(bare / 2, rel=1e-2)


def chosen():
    return Unit(idac6.SOURCE, idac6.CASCODE, idac6.SWITCH.w, idac6.VBC_OFFSET)


def test_expressions_against_ac_at_every_point(tmp_path):
    """Rout and the gains from VBC and VBP to the output, expression against .ac, within 5 %."""
    points = spice.points()
    results = sizing.sweep([chosen()], points, tmp_path, workers=2, checked=True)
    assert set(results) == {point.name for point in points}
    for point in points:
        item = results[point.name][0]
        for figure in ("rout", "vbc", "vbp"):
            predicted, measured = item.predicted[figure], item.measured[figure]
            assert predicted == pytest.approx(measured, rel=0.05), (point.name, figure)
        assert item.measured["vbc"] < 0 < -item.measured["vbp"]


def test_unit_sigma_against_monte_carlo(tmp_path):
    """The hand figure of the chosen source against 400 mismatch samples, within 15 %."""
    typical = spice.points()[0]
    item = sizing.sweep([chosen()], [typical], tmp_path / "op")[typical.name][0]
    hand = sizing.unit_sigma(idac6.SOURCE, item.gm_over_id, sizing.read_mismatch("pmos"))
    samples = sizing.monte_carlo_sigma(idac6.SOURCE, typical, tmp_path / "mc", 400, 11)
    assert samples == pytest.approx(hand, rel=0.15)


@pytest.mark.parametrize("samples", [1, 0, 2.5])
def test_monte_carlo_refuses_too_few_samples(tmp_path, samples):
    with pytest.raises(ParameterError, match="samples"):
        sizing.monte_carlo_sigma(idac6.SOURCE, spice.points()[0], tmp_path, samples)


# CHOSEN SIZES EVERYWHERE
def test_bench_uses_the_chosen_switch_and_offset():
    deck = (ROOT / "benches" / "rout.sp").read_text()
    switch = re.search(r"^XMSW .* w=(\S+)u l=(\S+)u", deck, re.MULTILINE)
    assert (float(switch.group(1)), float(switch.group(2))) == (idac6.SWITCH.w, idac6.SWITCH.l)
    offset = re.search(r"^Vbc vbc vbp (\S+)", deck, re.MULTILINE)
    assert float(offset.group(1)) == pytest.approx(-idac6.VBC_OFFSET)


def test_schematic_uses_the_chosen_sizes():
    text = (ROOT / "xschem" / "idac6_unit.sch").read_text()
    for name, size in (("M1", idac6.SOURCE), ("M2", idac6.CASCODE)):
        block = re.search(rf"name={name}\nl=(\S+)u\nw=(\S+)u\n", text)
        assert (float(block.group(2)), float(block.group(1))) == (size.w, size.l), name



def test_study_page_names_the_chosen_cell():
    text = (ROOT / "doc" / "sizing_study.rst").read_text()
    assert f".. chosen: {chosen().describe()}\n" in text
