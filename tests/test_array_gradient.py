import json
import math
import os
import subprocess
from pathlib import Path

import pytest

from santile import idac6
from santile.errors import ParameterError
from santile.idac6 import array_gradient
from santile.layout import place
from santile.layout.place import Pattern

ROOT = Path(__file__).resolve().parent.parent
KLAYOUT_PATH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
BITS = ("B0", "B1", "B2", "B3", "B4", "B5")
ARRAY = array_gradient.pattern()

# the drawn arrangement, as the KLayout run of idac6.array_cell returns it
DRAWN = """\
D D D D D D
D B5 B5 B3 B4 D
D B4 B5 B2 B5 D
D B5 B3 B5 B4 D
D B4 B1 B5 B5 D
D B5 B5 B3 B4 D
D B4 B2 B5 B5 D
D B5 B3 B5 B4 D
D B4 B0 B5 B5 D
D B5 B5 REF B4 D
D B4 B5 B3 B5 D
D B5 B5 B2 B4 D
D B4 B3 B5 B5 D
D B5 B5 B1 B4 D
D B4 B5 B3 B5 D
D B5 B2 B5 B4 D
D B4 B3 B5 B5 D
D D D D D D"""


def errors(**given):
    return {bit: given.get(bit, 0.0) for bit in BITS}


# TRANSFER BY HAND
def test_one_unit_doubled_at_bit_0():
    # B0 carries 2 units, so I(code) = code + (code & 1) and I(63) = 64: the endpoint LSB is
    # 64/63 units, not 1. The step to code 1 is 2 units, +1 LSB of the nominal unit, and
    # against the endpoint LSB DNL(1) = 2 * 63/64 - 1 = +31/32. Every step to an even code is
    # 0 units, DNL = -1. INL(odd c) = (c + 1) 63/64 - c = (63 - c)/64, so INL(1) = +62/64;
    # INL(even c) = -c/64, so INL(62) = -62/64, a tie that goes to the lower code.
    result = array_gradient.linearity(errors(B0=1.0))
    assert result.currents[:4] == (0.0, 2.0, 2.0, 4.0) and result.currents[63] == 64.0
    assert result.lsb == pytest.approx(64 / 63, rel=1e-15)
    assert result.currents[1] - result.currents[0] == 2.0
    assert result.dnl[1] == pytest.approx(31 / 32, abs=1e-12)
    assert result.dnl[2] == pytest.approx(-1.0, abs=1e-12)
    assert result.dnl[63] == pytest.approx(31 / 32, abs=1e-12)
    assert result.inl[1] == pytest.approx(62 / 64, abs=1e-12)
    assert result.inl[62] == pytest.approx(-62 / 64, abs=1e-12)
    assert result.inl[0] == 0.0 and result.inl[63] == pytest.approx(0.0, abs=1e-12)
    assert result.worst_dnl == (2, pytest.approx(-1.0, abs=1e-12))
    assert result.worst_inl == (1, pytest.approx(62 / 64, abs=1e-12))


@pytest.mark.parametrize("low, dnl, inl", [
    # MSB half a unit low: I(63) = 62.5, the step 31 -> 32 is 0.5 units, so DNL(32) =
    # 0.5 * 63/62.5 - 1 = -0.496; INL(31) = 31 * 63/62.5 - 31 = +0.248 and INL(32) =
    # 31.5 * 63/62.5 - 32 = -0.248
    pytest.param(1 / 64, -0.496, 0.248, id="half a unit"),
    # one unit low: a flat step, DNL(32) = -1 exactly; INL(31) = 31 * 63/62 - 31 = +0.5
    pytest.param(1 / 32, -1.0, 0.5, id="one unit"),
])
def test_msb_low_at_mid_scale(low, dnl, inl):
    result = array_gradient.linearity(errors(B5=-low))
    assert result.dnl[32] == pytest.approx(dnl, abs=1e-12)
    assert result.inl[31] == pytest.approx(inl, abs=1e-12)
    assert result.inl[32] == pytest.approx(-inl, abs=1e-12)
    others = [value for code, value in result.dnl.items() if code != 32]
    assert others == pytest.approx([63 / (63 - 32 * low) - 1] * 62, abs=1e-12)
    assert result.worst_dnl == (32, pytest.approx(dnl, abs=1e-12))
    assert result.worst_inl == (31, pytest.approx(inl, abs=1e-12))


def test_no_error_is_no_dnl():
    result = array_gradient.linearity(errors())
    assert result.lsb == 1.0
    assert set(result.dnl.values()) == {0.0} and set(result.inl.values()) == {0.0}


def test_a_common_error_is_gain_only():
    result = array_gradient.linearity({bit: -0.01 for bit in BITS})
    assert result.lsb == pytest.approx(0.99)
    assert max(abs(value) for value in result.dnl.values()) < 1e-12
    assert max(abs(value) for value in result.inl.values()) < 1e-12


def test_reference_does_not_enter():
    plain = array_gradient.linearity(errors(B0=0.01, B3=-0.002))
    with_reference = array_gradient.linearity({**errors(B0=0.01, B3=-0.002), "REF": 0.3})
    assert with_reference == plain


# SIGN
def test_signs_of_dnl_and_inl():
    # B0 high: the first step is long and code 1 lies above the line
    high = array_gradient.linearity(errors(B0=0.1))
    assert high.dnl[1] > 0 and high.inl[1] > 0
    # B0 low: the first step is short
    low = array_gradient.linearity(errors(B0=-0.1))
    assert low.dnl[1] < 0 and low.inl[1] < 0
    # MSB high: a long step at mid-scale, and the codes below lie under the line
    msb = array_gradient.linearity(errors(B5=0.01))
    assert msb.worst_dnl[0] == 32 and msb.dnl[32] > 0
    assert msb.inl[31] < 0 and msb.inl[32] > 0


def test_threshold_rise_lowers_the_current():
    pattern = Pattern((("A", "B"),), (2.0, 1.0))
    # A at x = -1 um, B at +1 um; 1 mV/um and gm/ID 5 /V: A falls 1 mV, B rises 1 mV
    found = array_gradient.threshold_errors(pattern, place.linear(1e-3), 5.0)
    assert found == pytest.approx({"A": +5e-3, "B": -5e-3}, rel=1e-12)
    assert array_gradient.threshold_errors(pattern, place.linear(-1e-3), 5.0) == pytest.approx(
        {"A": -5e-3, "B": +5e-3}, rel=1e-12)


def test_array_under_a_gradient_along_x_by_hand():
    # B0 sits at x = -1.945 um: 0.1 mV/um lowers its |Vth| by 0.1945 mV, and with gm/ID 5 /V
    # its current rises by 972.5 ppm. Every other bit has its centroid on the centre.
    found = array_gradient.report(ARRAY, place.linear(1e-4), 5.0)
    assert found.errors() == pytest.approx({**errors(B0=9.725e-4), "REF": -9.725e-4},
                                           rel=1e-9, abs=1e-15)
    assert [bit.name for bit in found.bits] == [*BITS, "REF"]
    # I(63) = 63 + 9.725e-4, DNL(1) = (1 + 9.725e-4) 63 / (63 + 9.725e-4) - 1
    assert found.linearity.dnl[1] == pytest.approx(9.725e-4 * 62 / (63 + 9.725e-4), rel=1e-9)
    assert found.linearity.worst_dnl[0] == 2 and found.linearity.worst_dnl[1] < 0
    assert found.linearity.worst_inl[0] == 1 and found.linearity.worst_inl[1] > 0


def test_report_text():
    lines = array_gradient.report(ARRAY, place.linear(1e-4), 5.0).text().splitlines()
    assert lines[0].split() == ["bit", "units", "dx", "(um)", "dy", "(um)", "dVth", "(mV)",
                                "error", "(ppm)"]
    assert lines[1].split() == ["B0", "1", "-1.945", "+5.000", "-0.1945", "+972.5"]
    assert lines[7].split()[0] == "REF"
    assert lines[8].startswith("worst DNL -") and "at code 2, worst INL +" in lines[8]
    assert lines[8].endswith("at code 1")


# WORST FIGURES
def test_worst_dnl_in_both_orders():
    # B0 +30 % and the MSB half a unit low: I(63) = 62.8. DNL(1) = 1.3 * 63/62.8 - 1 = +0.304,
    # and the step to 32 is 31.5 - 31.3 units, DNL(32) = 0.2 * 63/62.8 - 1 = -0.799: the later
    # code is the worst
    later = array_gradient.linearity(errors(B0=0.3, B5=-0.5 / 32))
    assert later.dnl[1] == pytest.approx(1.3 * 63 / 62.8 - 1, abs=1e-12)
    assert later.worst_dnl == (32, pytest.approx(0.2 * 63 / 62.8 - 1, abs=1e-12))
    # B0 +60 % and the MSB 0.9 unit high: I(63) = 64.5. DNL(2) = 0.4 * 63/64.5 - 1 = -0.609,
    # and the step to 32 is 32.9 - 31.6 units, DNL(32) = 1.3 * 63/64.5 - 1 = +0.270: the
    # earlier code is the worst
    earlier = array_gradient.linearity(errors(B0=0.6, B5=0.9 / 32))
    assert earlier.dnl[32] == pytest.approx(1.3 * 63 / 64.5 - 1, abs=1e-12)
    assert earlier.worst_dnl == (2, pytest.approx(0.4 * 63 / 64.5 - 1, abs=1e-12))


def test_worst_inl_in_both_orders():
    # B1 half a unit low and B4 0.1 unit high: I(63) = 62.6. INL(2) = 1.5 * 63/62.6 - 2 =
    # -30.7/62.6 = -0.490 and INL(16) = 16.1 * 63/62.6 - 16 = +0.203: the earlier code
    early = array_gradient.linearity(errors(B1=-0.5 / 2, B4=0.1 / 16))
    assert early.inl[16] == pytest.approx(16.1 * 63 / 62.6 - 16, abs=1e-12)
    assert early.worst_inl == (2, pytest.approx(-30.7 / 62.6, abs=1e-12))
    # B1 0.1 unit low and B4 half a unit high: I(63) = 63.4. INL(2) = 1.9 * 63/63.4 - 2 =
    # -0.112 and INL(16) = 16.5 * 63/63.4 - 16 = 25.1/63.4 = +0.396: the later code
    late = array_gradient.linearity(errors(B1=-0.1 / 2, B4=0.5 / 16))
    assert late.inl[2] == pytest.approx(1.9 * 63 / 63.4 - 2, abs=1e-12)
    assert late.worst_inl == (16, pytest.approx(25.1 / 63.4, abs=1e-12))


def test_endpoint_inl_is_odd_about_mid_scale():
    # I(63 - c) = I(63) - I(c) for binary weights, so INL(63 - c) = -INL(c): the worst INL is
    # always a tie with its complement, and the lower code is the one reported
    result = array_gradient.linearity(errors(B0=0.013, B2=-0.004, B3=0.002, B5=-0.001))
    for code in range(64):
        assert result.inl[63 - code] == pytest.approx(-result.inl[code], abs=1e-12)
    code, value = result.worst_inl
    assert code < 32 and result.inl[63 - code] == pytest.approx(-value, abs=1e-12)


# LIMITS AND BAD INPUT
def test_a_dead_bit_is_allowed():
    result = array_gradient.linearity(errors(B0=-1.0))
    assert result.currents[63] == 62.0
    assert result.dnl[1] == pytest.approx(-1.0, abs=1e-12)


@pytest.mark.parametrize("given, words", [
    pytest.param({"B0": 0.0, "B1": 0.0, "B2": 0.0, "B4": 0.0, "B5": 0.0},
                 "no error given for bit B3", id="missing bit"),
    pytest.param({**errors(), "B6": 0.0}, "unknown bit 'B6'", id="unknown bit"),
    pytest.param(errors(B2=float("nan")), r"errors\['B2'\] must be a finite number", id="nan"),
    pytest.param(errors(B2=float("inf")), r"errors\['B2'\] must be a finite number", id="inf"),
    pytest.param(errors(B2="0.01"), r"errors\['B2'\] must be a finite number", id="text"),
    pytest.param(errors(B2=True), r"errors\['B2'\] must be a finite number", id="bool"),
    pytest.param(errors(B5=-1.000001), r"errors\['B5'\] = -1 is under -1", id="just under -1"),
    pytest.param([0.0] * 6, "errors must be a dict", id="list"),
    pytest.param({bit: -1.0 for bit in BITS}, "full-scale current of 0", id="every bit dead"),
])
def test_bad_errors_fail(given, words):
    with pytest.raises(ParameterError, match=words):
        array_gradient.linearity(given)


@pytest.mark.parametrize("weights, words", [
    pytest.param({}, "weights must be a non-empty dict", id="empty"),
    pytest.param(None, "weights must be a non-empty dict", id="none"),
    pytest.param({"REF": 1}, "no bit besides the reference", id="reference only"),
    pytest.param({"B0": 1, "B1": 3}, "must be 1, 2 units", id="not binary"),
    pytest.param({"B0": 1, "B1": 1}, "must be 1, 2 units", id="twice 1"),
    pytest.param({"B0": 1, "B1": 2, "B2": 8}, "must be 1, 2, 4 units", id="missing weight"),
    pytest.param({"B0": 0, "B1": 2}, r"weights\['B0'\] must be a whole number of at least 1, "
                                     r"got 0", id="zero"),
    pytest.param({"B0": 1, "B1": -2}, r"weights\['B1'\].*got -2", id="negative"),
    pytest.param({"B0": 1, "B1": 2.0}, r"weights\['B1'\]", id="float"),
    pytest.param({"B0": True, "B1": 2}, r"weights\['B0'\]", id="bool"),
    pytest.param({"B 0": 1}, "without spaces", id="bad name"),
])
def test_bad_weights_fail(weights, words):
    with pytest.raises(ParameterError, match=words):
        array_gradient.linearity({"B0": 0.0, "B1": 0.0}, weights)


def test_smallest_weights():
    result = array_gradient.linearity({"B0": 0.5}, {"B0": 1})
    assert result.currents == (0.0, 1.5) and result.dnl == {1: 0.0}


@pytest.mark.parametrize("value, words", [
    (0.0, "above 0"), (-5.0, "above 0"), (float("nan"), "above 0"), ("6", "above 0"),
    (50.001, "over 50 /V"),
])
def test_bad_gm_over_id_fails(value, words):
    with pytest.raises(ParameterError, match=words):
        array_gradient.threshold_errors(ARRAY, place.linear(1e-4), value)


def test_gm_over_id_at_the_limit():
    found = array_gradient.threshold_errors(ARRAY, place.linear(1e-4), 50.0)
    assert found["B0"] == pytest.approx(50 * 1.945e-4)


def test_pattern_must_hold_the_weights():
    with pytest.raises(ParameterError, match="pattern holds A:1, B:1, not the weights"):
        array_gradient.report(Pattern((("A", "B"),)), place.linear(1e-4), 5.0)
    with pytest.raises(ParameterError, match="pattern must be a Pattern"):
        array_gradient.report(DRAWN, place.linear(1e-4), 5.0)


# PATTERN
def test_pattern_of_the_array():
    assert ARRAY.render() == DRAWN
    assert ARRAY.pitch == array_gradient.PITCH == (3.89, 10.0)
    for bit in ("B1", "B2", "B3", "B4", "B5"):
        assert ARRAY.centroid_offset(bit) == (0.0, 0.0)
    # the two single units share the pair of sites next to the centre
    assert ARRAY.centroid_offset("B0") == pytest.approx((-1.945, 5.0), abs=1e-12)
    assert ARRAY.centroid_offset("REF") == pytest.approx((1.945, -5.0), abs=1e-12)


def test_bowl_size_gives_about_2_mv_at_the_farthest_active_site():
    farthest = max(array_gradient.gradients()["bowl"](*ARRAY.position(column, row))
                   for label in ARRAY.labels() for column, row in ARRAY.sites(label))
    assert 1.9e-3 < farthest < 2.1e-3


def test_drawn_pitch_and_pattern(tmp_path):
    script = tmp_path / "pitch.py"
    script.write_text(f"""import json, sys
sys.path.insert(0, {str(ROOT)!r})
from santile import idac6, kit as kits
from santile.idac6 import array
from santile.layout.draw import Drawer

drawer = Drawer(kits.load("ihp-sg13g2"))
cell, info = array.array_cell(drawer)
units = info["routed"]["units"]
centre = lambda box: ((box.left + box.right) / 2000, (box.bottom + box.top) / 2000)
# two device rows a site row, M1 over M2
gates = [[centre(unit.gate) for unit in row] for row in units[0::2]]
print("FACTS", json.dumps({{"pitch": info["pattern"].pitch,
                           "rows": [list(row) for row in info["pattern"].rows],
                           "gates": gates}}))
""")
    environment = dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_PATH), TMPDIR=str(tmp_path))
    result = subprocess.run(["klayout", "-zz", "-r", str(script)], capture_output=True,
                            text=True, env=environment, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith("FACTS ")]
    assert lines, result.stdout + result.stderr
    facts = json.loads(lines[0][len("FACTS "):])
    assert tuple(facts["pitch"]) == array_gradient.PITCH
    assert [tuple(row) for row in facts["rows"]] == list(ARRAY.rows)
    gates = facts["gates"]
    assert len(gates) == len(ARRAY.rows) and len(gates[0]) == ARRAY.columns
    steps_x = {round(right[0] - left[0], 3) for row in gates for left, right in zip(row, row[1:])}
    steps_y = {round(upper[0][1] - lower[0][1], 3) for upper, lower in zip(gates, gates[1:])}
    assert steps_x == {array_gradient.PITCH[0]} and steps_y == {array_gradient.PITCH[1]}


# NETLIST
def test_units_of_the_schematic_netlist():
    pins, devices = array_gradient.read_array()
    assert pins == ["VDD", "VSS", "VBP", "VBC", *idac6.WEIGHTS]
    units = array_gradient.units_by_bit(devices)
    assert {bit: len(pairs) for bit, pairs in units.items()} == idac6.WEIGHTS
    for bit, pairs in units.items():
        for source, cascode in pairs:
            assert source.gate == "VBP" and source.source == "VDD"
            assert cascode.source == source.drain and cascode.drain == bit


def test_gate_offsets_follow_the_sites():
    _, devices = array_gradient.read_array()
    units = array_gradient.units_by_bit(devices)
    slope = 1e-4
    offsets = array_gradient.gate_offsets(ARRAY, units, place.linear(slope, 90.0))
    assert len(offsets) == 64
    for bit, pairs in units.items():
        mean = math.fsum(offsets[source.name] for source, _ in pairs) / len(pairs)
        assert mean == pytest.approx(slope * ARRAY.centroid_offset(bit)[1], abs=1e-15)
    # B5's units span the active rows, 75 um either side of the centre
    top = max(offsets[source.name] for source, _ in units["B5"])
    assert top == pytest.approx(7.5e-3)
    lines = array_gradient.array_lines(devices, offsets, idac6.WEIGHTS, 2)
    gate = [line for line in lines if line.startswith("Vg_mm1b0_0_2 ")]
    assert gate == [f"Vg_mm1b0_0_2 g_mm1b0_0_2 bias dc {slope * 5.0:.9g}"]
    device = [line for line in lines if line.startswith("xmm1b0_0_2 ")]
    assert device == ["xmm1b0_0_2 s_b0_0_2 g_mm1b0_0_2 vdd vdd sg13_lv_pmos w=0.7u l=3u "
                      "ng=1 m=1"]
    assert "Vd_b0_2 b0_2 h_b0_2 0" in lines and "Ed_b0_2 h_b0_2 0 bias 0 1" in lines


UNIT = """\
.subckt idac6_array VDD VSS VBP VBC B0 REF
MM1B0_0 S_B0_0 VBP VDD VDD sg13_lv_pmos w={w1} l=3u ng=1 m=1
MM2B0_0 {drain} VBC S_B0_0 VDD sg13_lv_pmos w=2.1u l=0.3u ng=1 m={m}
MM1REF_0 S_REF_0 VBP VDD VDD sg13_lv_pmos w=0.7u l=3u ng=1 m=1
MM2REF_0 REF VBC S_REF_0 VDD sg13_lv_pmos w=2.1u l=0.3u ng=1 m=1
{extra}
.ends
"""


@pytest.mark.parametrize("changes, words", [
    pytest.param({"w1": "1.4u"}, "MM1B0_0 is sg13_lv_pmos 1.4/3 um; M1 of the reference is "
                                 "sg13_lv_pmos 0.7/3 um", id="wide M1"),
    pytest.param({"w1": "0.7"}, "not a length in um", id="no unit"),
    pytest.param({"m": "2"}, "MM2B0_0 has m=2", id="m=2"),
    pytest.param({"drain": "B7"}, "drains into B7, which is no bit", id="wrong drain"),
    pytest.param({"extra": "R1 B0 VSS 1k"}, "R1, which is not a MOS", id="resistor"),
    pytest.param({"extra": "MM3 B0 VBC VDD sg13_lv_pmos w=0.7u l=3u"}, "MM3 has 4 nodes",
                 id="three nodes"),
    pytest.param({"extra": "MM1B0_1 S_B0_1 VBP VDD VDD sg13_lv_pmos w=0.7u l=3u"},
                 "no cascode on VBC has its source on S_B0_1", id="lone M1"),
])
def test_garbled_netlists_fail(tmp_path, changes, words):
    values = {"w1": "0.7u", "m": "1", "drain": "B0", "extra": "", **changes}
    path = tmp_path / "array.spice"
    path.write_text(UNIT.format(**values))
    with pytest.raises(ParameterError, match=words):
        _, devices = array_gradient.read_array(path)
        array_gradient.units_by_bit(devices, {"B0": 1, "REF": 1})


def test_unit_counts_must_match_the_weights(tmp_path):
    path = tmp_path / "array.spice"
    path.write_text(UNIT.format(w1="0.7u", m="1", drain="B0", extra=""))
    _, devices = array_gradient.read_array(path)
    with pytest.raises(ParameterError, match="the netlist holds 0 units of B1, not 2"):
        array_gradient.units_by_bit(devices, {"B0": 1, "B1": 2, "REF": 1})


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ParameterError, match="cannot read the array netlist .*make netlist"):
        array_gradient.read_array(tmp_path / "none.spice")
    (tmp_path / "other.spice").write_text(".subckt other A B\n.ends\n")
    with pytest.raises(ParameterError, match="holds no .subckt idac6_array"):
        array_gradient.read_array(tmp_path / "other.spice")


@pytest.mark.parametrize("thresholds, words", [
    pytest.param({}, "non-empty dict", id="empty"),
    pytest.param({"x": 1e-4}, r"thresholds\['x'\] must be a function", id="number"),
    pytest.param([place.linear(1e-4)], "non-empty dict", id="list"),
])
def test_bad_thresholds_fail_before_a_run(tmp_path, thresholds, words):
    with pytest.raises(ParameterError, match=words):
        array_gradient.compare(ARRAY, thresholds, tmp_path / "run")
    assert not any(tmp_path.iterdir())


# AGREEMENT LIMITS
def by_hand(placer, ngspice, odd):
    """A comparison of given errors; the reversed run is set so that the odd part is odd."""
    bits = tuple(array_gradient.Bit(bit, idac6.WEIGHTS[bit], (0.0, 0.0), 0.0, placer[bit])
                 for bit in [*BITS, "REF"])
    report = array_gradient.Report(bits, array_gradient.linearity(placer))
    return array_gradient.Comparison("hand", report, ngspice,
                                 {bit: ngspice[bit] - 2 * odd[bit] for bit in ngspice})


def single(b0, ref):
    return {**errors(B0=b0), "REF": ref}


@pytest.mark.parametrize("change, missed", [(0.1499, False), (0.1501, True)])
def test_bit_spread_limit(change, missed):
    # REF alone differs, which enters neither DNL nor INL
    placer = single(1e-3, -1e-3)
    ngspice = single(1e-3, -1e-3 * (1 + change))
    found = by_hand(placer, ngspice, placer).misses()
    assert bool(found) == missed and all("a bit differs" in line for line in found)


@pytest.mark.parametrize("ratio, missed", [
    (1.2499, False), (1.2501, True), (0.8001, False), (0.7999, True)])
def test_worst_ratio_limits(ratio, missed):
    # B0 alone off by e gives worst DNL(2) = -64 e/(63 + e) and INL(1) = 62 e/(63 + e), so
    # placer over ngspice is r = p (63 + n) / (n (63 + p)) and n = 63 p / (r (63 + p) - p).
    # A large REF error holds the bit spread inside its limit.
    p = 1e-3
    n = 63 * p / (ratio * (63 + p) - p)
    placer, ngspice = single(p, 1e-2), single(n, 1e-2)
    comparison = by_hand(placer, ngspice, placer)
    assert comparison.ratios() == pytest.approx((ratio, ratio), rel=1e-9)
    found = comparison.misses()
    assert len(found) == (2 if missed else 0), found
    assert all("worst" in line for line in found)


@pytest.mark.parametrize("change, missed", [(0.0199, False), (0.0201, True)])
def test_odd_spread_limit(change, missed):
    placer = single(1e-3, -1e-3)
    odd = single(1e-3 * (1 + change), -1e-3)
    found = by_hand(placer, placer, odd).misses()
    assert bool(found) == missed and all("odd part" in line for line in found)


# NGSPICE AGAINST THE PLACER
@pytest.fixture(scope="module")
def checked(tmp_path_factory):
    return array_gradient.compare(ARRAY, array_gradient.gradients(),
                              tmp_path_factory.mktemp("systematic") / "run")


def test_every_unit_copies_the_reference(checked):
    simulated, _ = checked
    unit = simulated.baseline["B0"]
    assert unit == pytest.approx(array_gradient.UNIT_CURRENT, rel=1e-4)
    assert simulated.baseline == pytest.approx(
        {bit: count * unit for bit, count in idac6.WEIGHTS.items()}, rel=1e-8)
    assert 2 < simulated.gm_over_id < 20


def test_placer_agrees_with_ngspice(checked):
    _, comparisons = checked
    assert [item.name for item in comparisons] == list(array_gradient.gradients())
    for item in comparisons:
        assert item.misses() == [], item.name


def test_odd_part_falls_short_by_the_cascode(checked):
    # the unit's transconductance is gm1 / (1 + gds1 / (gm2 + gmb2 + gds2)), so ngspice's
    # first-order part lies under the placer's by that factor
    simulated, comparisons = checked
    factor = 1 / (1 + simulated.cascode_loss)
    assert 0.001 < simulated.cascode_loss < 0.02
    for item in comparisons:
        placer, odd = item.placer.errors(), item.odd()
        largest = max(placer, key=lambda bit: abs(placer[bit]))
        assert odd[largest] / placer[largest] == pytest.approx(factor, abs=5e-4), item.name


def test_signs_under_the_gradients(checked):
    _, comparisons = checked
    found = {item.name: item for item in comparisons}
    # B0 on the left of the centre and above it: a |Vth| rise along +x misses it, along +y
    # hits it
    assert found["linear x"].ngspice["B0"] > 0 and found["linear x"].placer.errors()["B0"] > 0
    assert found["linear y"].ngspice["B0"] < 0 and found["linear y"].placer.errors()["B0"] < 0
    assert found["linear x"].reversed["B0"] < 0 and found["linear y"].reversed["B0"] > 0
    # the bowl raises |Vth| everywhere, so every bit falls
    assert all(value < 0 for value in found["bowl"].ngspice.values())
    assert all(value < 0 for value in found["bowl"].placer.errors().values())


def test_b0_dominates_the_linear_gradients(checked):
    _, comparisons = checked
    for item in comparisons:
        if not item.name.startswith("linear"):
            continue
        placer, odd = item.placer.errors(), item.odd()
        assert all(placer[bit] == 0 for bit in BITS[1:]), item.name
        assert all(abs(odd[bit]) < 0.01 * abs(odd["B0"]) for bit in BITS[1:]), item.name
        assert odd["REF"] == pytest.approx(-odd["B0"], rel=1e-3)


@pytest.mark.parametrize("scale", [2.0, 0.5, -1.0])
def test_agreement_catches_a_factor_of_2_and_a_swapped_sign(checked, scale):
    simulated, comparisons = checked
    gradients = array_gradient.gradients()
    for item in comparisons:
        threshold = gradients[item.name]
        scaled = (lambda x, y: scale * threshold(x, y))
        wrong = array_gradient.report(ARRAY, scaled, simulated.gm_over_id)
        changed = array_gradient.Comparison(item.name, wrong, item.ngspice, item.reversed)
        assert changed.misses(), item.name
