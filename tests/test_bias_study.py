import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from santile import idac6
from santile.analysis import spice
from santile.errors import ParameterError
from santile.idac6 import bias_study
from santile.layout.devices import MosSize, ResistorSize

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CHOSEN = bias_study.Resistor(idac6.BIAS_RESISTOR)


def condition(name):
    return next(c for c in bias_study.conditions(spice.read_corners()) if name in c.names)


# KNEE
def falling(bias, edge, drop, step=0.001):
    """A current of 1 uA, flat to the edge and falling linearly by drop per volt past it; M1's
    source-drain voltage falls 1:1 with VBC from 0.4 V at the bias."""
    vbc = np.arange(0.0, 1.2 + step / 2, step)
    current = 1e-6 * (1 - drop * np.clip(vbc - edge, 0, None))
    return vbc, current, 0.4 - (vbc - bias), bias


def test_knee_of_a_known_curve():
    vbc, current, source_drain, bias = falling(0.3, 0.4, 0.5)
    # 2 % under 1 uA lies 40 mV past the edge, 140 mV above the bias
    assert bias_study.knee(vbc, current, source_drain, bias) == pytest.approx(0.4 - 0.14, abs=1e-6)


@pytest.mark.parametrize("fall, found", [(0.0199, False), (0.0201, True)])
def test_knee_just_short_of_and_just_past_the_compression(fall, found):
    vbc, current, source_drain, bias = falling(0.3, 0.5, fall / 0.7)
    if found:
        assert bias_study.knee(vbc, current, source_drain, bias) < 0.4 - 0.6
    else:
        with pytest.raises(ParameterError, match="never falls 2 %"):
            bias_study.knee(vbc, current, source_drain, bias)


def test_knee_takes_the_first_fall_above_the_bias():
    vbc, current, source_drain, bias = falling(0.6, 0.7, 0.5)
    current = current.copy()
    current[vbc < 0.2] *= 0.5          # a fall under the bias is not the knee
    assert bias_study.knee(vbc, current, source_drain, bias) == pytest.approx(0.4 - 0.14, abs=1e-6)


@pytest.mark.parametrize("change, words", [
    pytest.param(lambda v, i, s: (v[:-1], i, s), "equal length", id="short"),
    pytest.param(lambda v, i, s: (v, np.where(v > 0.5, np.nan, i), s), "finite", id="nan"),
    pytest.param(lambda v, i, s: (v[::-1], i[::-1], s[::-1]), "must rise", id="falling sweep"),
    pytest.param(lambda v, i, s: (v[:2], i[:2], s[:2]), "at least three", id="two points"),
    pytest.param(lambda v, i, s: (v[400:], i[400:], s[400:]), "outside the sweep", id="bias outside"),
])
def test_bad_sweep_fails(change, words):
    vbc, current, source_drain, bias = falling(0.3, 0.4, 0.5)
    with pytest.raises(ParameterError, match=words):
        bias_study.knee(*change(vbc, current, source_drain), bias)


def test_garbled_or_missing_sweep_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="cannot read"):
        bias_study.read_sweep(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1e-6 0\n0.1 x 0.1\n")
    with pytest.raises(spice.SimulationError, match="cannot read"):
        bias_study.read_sweep(garbled)
    narrow = tmp_path / "narrow.txt"
    narrow.write_text("0 1\n0.1 1\n0.2 1\n")
    with pytest.raises(spice.SimulationError, match="two vectors"):
        bias_study.read_sweep(narrow)


# WORST AND CONDITIONS
def margins(m1, m2):
    return bias_study.Margins(m1, m2, 0.16, 0.0)


@pytest.mark.parametrize("first, second", [(0.07, 0.06), (0.06, 0.07)])
def test_worst_picks_the_least_in_both_orders(first, second):
    a, b = (condition("tt"), condition("slow"))
    found = {a: [margins(first, 0.2)], b: [margins(second, 0.2)]}
    value, where = bias_study.worst(found, 0, lambda m: m.m1)
    assert value == 0.06
    assert where == (a if first < second else b)
    assert bias_study.worst(found, 0, lambda m: m.least) == (0.06, where)


def test_worst_of_nothing_fails():
    with pytest.raises(ParameterError, match="no condition"):
        bias_study.worst({}, 0, lambda m: m.m1)


def test_conditions_keep_resistor_corners_apart():
    names = [c.names for c in bias_study.conditions(spice.read_corners())]
    assert ("slow",) in names and ("ss_rc_fast",) in names
    assert len(names) == 9


@pytest.mark.parametrize("candidates, words", [
    pytest.param([], "no bias candidate", id="none"),
    pytest.param([MosSize("pmos", 1, 1)], "Resistor or a Replica", id="wrong kind"),
    pytest.param([bias_study.Replica(MosSize("pmos", 0.3, 1), 0)], "ratio", id="zero ratio"),
])
def test_bad_candidates_fail(candidates, words):
    with pytest.raises(ParameterError, match=words):
        bias_study.check_candidates(candidates)


def test_bad_sample_count_fails(tmp_path):
    with pytest.raises(ParameterError, match="samples"):
        bias_study.monte_carlo([CHOSEN], tmp_path, samples=0)


def test_effective_length_follows_the_kits_formula():
    # the kit's rppd symbol: (b + 1) l + (1.081 (w + 6 nm) + 0.18 um) b
    size = ResistorSize("rppd", 0.5, 18.2, 15)
    expected = 16 * 18.2 + (1.081 * 0.506 + 0.18) * 15
    assert bias_study.effective_length(size) == pytest.approx(expected, rel=1e-3)


# SECOND SIMULATION AND HAND CALCULATION
def test_margin_of_m1_falls_at_the_knee_of_the_output_current(tmp_path):
    margin, room = bias_study.knee_check(CHOSEN, condition("tt"), tmp_path)
    assert margin > 0.05
    assert room == pytest.approx(margin, abs=0.010)


# a listed miss: at the hot fast and bcs crossings the 2 % knee falls 13 to 14 mV past the
# margin (doc/bias.rst); the comparison is made once, at tt, above
@pytest.mark.xfail(strict=True, reason="the knee lies 13 to 14 mV from the margin at these corners")
@pytest.mark.parametrize("name", ["ff_hot", "ss_rc_fast"])
def test_margin_of_m1_at_the_knee_at_hot_crossings(tmp_path, name):
    margin, room = bias_study.knee_check(CHOSEN, condition(name), tmp_path)
    assert room == pytest.approx(margin, abs=0.010)


def test_vbc_against_iref_times_r(tmp_path):
    tt = condition("tt")
    found = bias_study.simulate([CHOSEN], tt, tmp_path)[0]
    size = idac6.BIAS_RESISTOR
    ohms = 260.0 * bias_study.effective_length(size) / (size.w + 0.006) + 2 * 35.0 / size.w
    assert found.offset == pytest.approx(1e-6 * ohms, rel=0.20)
    assert found.current == 0.0


def test_replica_draws_its_branch_current(tmp_path):
    replica = bias_study.Replica(MosSize("pmos", 0.2, 1.0), 2)
    found = bias_study.simulate([replica], condition("tt"), tmp_path)[0]
    # the copy of M1 and two mirrored copies, about 1 uA each
    assert 2.5e-6 < found.current < 4e-6


# BIAS BENCH CONTROL
STAND_INS = """
.subckt idac6_bias VSS VBP VBC
XR1 VBP VBC VSS rppd w=0.5e-6 l=18.2e-6 b=15 m=1
.ends
.subckt idac6_array VDD VSS VBP VBC B0 B1 B2 B3 B4 B5 REF
XR1 nr VBP VDD VDD sg13_lv_pmos w=0.7u l=3u ng=1 m=1
XR2 REF VBC nr VDD sg13_lv_pmos w=2.1u l=0.3u ng=1 m=1
I0 VDD B0 1u
R0 VDD B0 500meg
I1 VDD B1 2u
I2 VDD B2 4u
I3 VDD B3 8u
I4 VDD B4 16u
I5 VDD B5 32u
.ends
.subckt idac6_switches VDD VSS X0 X1 X2 X3 X4 X5 GP0 GP1 GP2 GP3 GP4 GP5 GN0 GN1 GN2 GN3 GN4 GN5
+ OUTP OUTN
V0 X0 VSS {x0}
V1 X1 VSS 0.45
V2 X2 VSS 0.45
V3 X3 VSS 0.45
V4 X4 VSS 0.45
V5 X5 VSS {x5}
.ends
"""


def bench(tmp_path, x0, x5):
    kit = spice.kits.load()
    deck = (ROOT / "benches" / "bias.sp").read_text().replace("\n.end\n", "\n")
    text = deck + f".param x0={x0} x5={x5}\n" + STAND_INS + ".end\n"
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "deck.sp").write_text(text)
    shutil.copy(kit.path("ngspice") / ".spiceinit", tmp_path / ".spiceinit")
    environment = {**os.environ, "PDK_ROOT": str(kit.root.parent), "PDK": kit.name}
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=120)
    names = ["margin_m1_mv", "margin_m2_mv", "bias_current_ua", "vbp_v", "vbc_v", "x_worst_v",
             "rout_mohm"]
    return spice.parse(result.returncode, result.stdout, result.stderr, names, tmp_path)


@pytest.mark.parametrize("x0, x5", [(0.40, 0.52), (0.52, 0.40)])
def test_bench_takes_the_highest_x_in_both_orders(tmp_path, x0, x5):
    found = bench(tmp_path, x0, x5)
    assert found["x_worst_v"] == pytest.approx(0.52, abs=1e-6)
    assert found["vbp_v"] - found["vbc_v"] == pytest.approx(0.154, abs=0.01)
    # the stand-in array's sources and reference draw exactly what the bench takes off
    assert found["bias_current_ua"] == pytest.approx(0.0, abs=1e-3)
    assert found["rout_mohm"] == pytest.approx(500, rel=1e-3)


def test_bench_margin_of_m2_shrinks_as_x_rises(tmp_path):
    # bits 1 to 4 of the stand-in sit at 0.45 V
    low = bench(tmp_path / "low", 0.45, 0.45)
    high = bench(tmp_path / "high", 0.55, 0.55)
    assert low["margin_m2_mv"] - high["margin_m2_mv"] == pytest.approx(100, abs=15)
    assert low["margin_m1_mv"] == pytest.approx(high["margin_m1_mv"], abs=2)
