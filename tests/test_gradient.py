import re

import pytest

from santile.analysis import gradient
from santile.errors import ParameterError
from santile.layout.place import Pattern

PATTERNS = gradient.patterns()
INTERDIGITATED = PATTERNS["interdigitated"]
AT_AN_END = PATTERNS["input at an end"]


@pytest.fixture(scope="module")
def checked(tmp_path_factory):
    """Both patterns at the check's slope and at the slope reversed."""
    folder = tmp_path_factory.mktemp("gradient")
    slopes = [gradient.SLOPE, -gradient.SLOPE]
    return {name: gradient.compare(pattern, slopes, folder / name.replace(" ", "_"))
            for name, pattern in PATTERNS.items()}


# NETLIST
def test_patterns_of_the_check():
    assert INTERDIGITATED.render() == "D B B A B B D"
    assert AT_AN_END.render() == "D A B B B B D"
    assert INTERDIGITATED.pitch == AT_AN_END.pitch == (6.89, 1.0)


def test_every_unit_has_its_own_device_and_gate_offset():
    lines = gradient.mirror_lines(AT_AN_END, 1e-4, 3)
    devices = [line for line in lines if line.startswith("X")]
    assert len(devices) == 5
    assert all(line.endswith("sg13_lv_pmos w=0.8u l=6u ng=1 m=1") for line in devices)
    assert all(" vdd vdd " in line for line in devices)
    offsets = {line.split()[1]: float(line.split()[-1]) for line in lines
               if line.startswith("Vg_")}
    # A at -2 pitches, B at -1, 0, +1, +2 pitches of 6.89 um
    assert offsets == pytest.approx({"g_a0_3": -1.378e-3, "g_b0_3": -6.89e-4, "g_b1_3": 0.0,
                                     "g_b2_3": 6.89e-4, "g_b3_3": 1.378e-3}, abs=1e-12)
    assert all(re.match(r"Vg_\w+ g_\w+ g_3 dc ", line) for line in lines if line.startswith("Vg_"))
    assert "Iin_3 g_3 0 1e-06" in lines and "Vout_3 dout_3 0 0.6" in lines
    drains = {line.split()[0]: line.split()[1] for line in devices}
    assert drains["Xa0_3"] == "din_3"
    assert {drains[f"Xb{number}_3"] for number in range(4)} == {"dout_3"}


def test_placer_figure_by_hand():
    # gm/ID 5 /V and 1e-4 V/um: A at -13.78 um rises by 6.89e-3, the four B units at a mean
    # of +3.445 um fall by 1.7225e-3, so the ratio error is -8.6125e-3
    assert gradient.placer_error(AT_AN_END, 1e-4, 5.0) == pytest.approx(-8.6125e-3, rel=1e-12)
    assert gradient.placer_error(AT_AN_END, -1e-4, 5.0) == pytest.approx(8.6125e-3, rel=1e-12)
    assert gradient.placer_error(INTERDIGITATED, 1e-4, 5.0) == 0.0


@pytest.mark.parametrize("pattern, words", [
    pytest.param(Pattern((("A", "C", "C"),)), "exactly the devices 'A' .input. and 'B'",
                 id="wrong output"),
    pytest.param(Pattern((("B", "B"),)), "exactly the devices", id="no input"),
    pytest.param(Pattern((("A", "B", "C"),)), "exactly the devices", id="third device"),
    pytest.param("D B B A B B D", "pattern must be a Pattern", id="text"),
])
def test_bad_mirror_patterns_fail(tmp_path, pattern, words):
    with pytest.raises(ParameterError, match=words):
        gradient.placer_error(pattern, 1e-4, 5.0)
    with pytest.raises(ParameterError, match=words):
        gradient.simulate(pattern, [1e-4], tmp_path)
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("slope, words", [
    (1.01e-2, "over 10 mV/um"),
    (-1.01e-2, "over 10 mV/um"),
    (float("nan"), "finite number"),
    ("1e-4", "finite number"),
    (True, "finite number"),
])
def test_bad_slopes_fail(slope, words):
    with pytest.raises(ParameterError, match=words):
        gradient.placer_error(AT_AN_END, slope, 5.0)


def test_slope_at_the_limit():
    assert gradient.placer_error(AT_AN_END, 1e-2, 5.0) == pytest.approx(-0.86125)


# NGSPICE AGAINST THE PLACER
def test_gm_over_id_of_the_unit(checked):
    for gm_over_id, _ in checked.values():
        assert 2 < gm_over_id < 20


def test_uncancelled_pattern_agrees(checked):
    _, (forward, reverse) = checked["input at an end"]
    for item in (forward, reverse):
        assert 0.005 < abs(item.ngspice) < 0.02
        assert abs(item.difference) < 0.10, item
    # a raised |Vth| on the output side lowers the output
    assert forward.ngspice < 0 and forward.placer < 0
    assert reverse.ngspice > 0 and reverse.placer > 0


def test_interdigitated_pattern_cancels(checked):
    _, (forward_end, reverse_end) = checked["input at an end"]
    _, (forward, reverse) = checked["interdigitated"]
    assert forward.placer == 0.0 and reverse.placer == 0.0
    for item, reference in ((forward, forward_end), (reverse, reverse_end)):
        assert abs(item.ngspice) < 0.1 * abs(reference.ngspice), item


def test_baseline_is_the_same_in_every_copy(checked):
    baselines = [item.baseline for _, items in checked.values() for item in items]
    assert baselines == pytest.approx([baselines[0]] * len(baselines), rel=1e-6)
    # A at VDS = VGS, the outputs at 0.6 V: a small error of its own, under the gradient's
    assert abs(baselines[0]) < 0.01
