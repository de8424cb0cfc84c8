import inspect
import itertools
import math
from fractions import Fraction

import numpy
import pytest

from santile.analysis import expressions
from santile.errors import ParameterError
from santile.analysis.expressions import (OPEN, base_resistance, cb_gain, cc_gain, cd_gain,
                                          ce_gain, cg_gain, collector_resistance, cs_gain,
                                          drain_resistance, emitter_resistance, gate_resistance,
                                          source_resistance)

SEED = 20240611
DRAWS = 30
GROUND = "ground"

# where each element sits, by family: (node, node)
PLACES = {
    "mos": {"ro": ("d", "s"), "rd": ("d", GROUND), "rs": ("s", GROUND), "rg": ("g", GROUND),
            "rf": ("g", "d")},
    "bipolar": {"ro": ("c", "e"), "rc": ("c", GROUND), "re": ("e", GROUND), "rb": ("b", GROUND),
                "rf": ("b", "c")},
}

# function, family, driven node (voltage or test current), probed node, resistors of the row
ROWS = [
    (cs_gain, "mos", ("voltage", "g"), "d", ("rd", "rs", "rf")),
    (cg_gain, "mos", ("voltage", "s"), "d", ("rd", "rg", "rf")),
    (cd_gain, "mos", ("voltage", "g"), "s", ("rd", "rs", "rf")),
    (gate_resistance, "mos", ("current", "g"), "g", ("rd", "rs", "rf")),
    (source_resistance, "mos", ("current", "s"), "s", ("rd", "rg", "rf")),
    (drain_resistance, "mos", ("current", "d"), "d", ("rs", "rg", "rf")),
    (ce_gain, "bipolar", ("voltage", "b"), "c", ("rc", "re", "rf")),
    (cb_gain, "bipolar", ("voltage", "e"), "c", ("rc", "rb", "rf")),
    (cc_gain, "bipolar", ("voltage", "b"), "e", ("rc", "re", "rf")),
    (base_resistance, "bipolar", ("current", "b"), "b", ("rc", "re", "rf")),
    (emitter_resistance, "bipolar", ("current", "e"), "e", ("rb", "rc", "rf")),
    (collector_resistance, "bipolar", ("current", "c"), "c", ("rb", "re", "rf")),
]
ROW = {row[0].__name__: row for row in ROWS}


def parallel(*resistances):
    return 1.0 / sum(1.0 / r for r in resistances)


def shorted(value):
    return value is not OPEN and value == 0


# NODAL SOLVE
def nodal_solve(resistors, sources, drive, probe):
    """Probe voltage for a unit input; None when the nodal equations have no unique solution.

    A floating node counts as no solution even when the probe sits on a known node: the
    circuit then has no meaning, whatever the probe reads.

    resistors are (node, node, value), value OPEN, 0 or positive; sources are (node, node,
    plus, minus, g), a current g (v_plus - v_minus) from the first node to the second through
    the source; drive is ("voltage", node) for 1 V there or ("current", node) for 1 A into it.
    """
    # shorted elements merge their nodes
    merged = {}

    def find(node):
        while merged.get(node, node) != node:
            node = merged[node]
        return node

    for first, second, value in resistors:
        if shorted(value):
            merged[find(first)] = find(second)
    kind, driven = drive
    ground, driven = find(GROUND), find(driven)
    if kind == "voltage" and driven == ground:
        return None

    nodes = {find(node) for first, second, _ in resistors for node in (first, second)}
    nodes |= {find(node) for source in sources for node in source[:4]}
    known = {ground: 0.0}
    if kind == "voltage":
        known[driven] = 1.0
    unknown = sorted(nodes - set(known))
    index = {node: i for i, node in enumerate(unknown)}
    admittance = numpy.zeros((len(unknown), len(unknown)))
    injected = numpy.zeros(len(unknown))

    def stamp(row, column, value):
        if row not in index:
            return
        if column in index:
            admittance[index[row], index[column]] += value
        else:
            injected[index[row]] -= value * known[column]

    # stamps
    for first, second, value in resistors:
        if value is OPEN or shorted(value):
            continue
        first, second, g = find(first), find(second), 1.0 / value
        stamp(first, first, g)
        stamp(first, second, -g)
        stamp(second, second, g)
        stamp(second, first, -g)
    for leaving, entering, plus, minus, g in sources:
        leaving, entering, plus, minus = (find(node) for node in (leaving, entering, plus, minus))
        stamp(leaving, plus, g)
        stamp(leaving, minus, -g)
        stamp(entering, plus, -g)
        stamp(entering, minus, g)
    if kind == "current" and driven in index:
        injected[index[driven]] += 1.0

    # solve
    probe = find(probe)
    if numpy.linalg.matrix_rank(admittance) < len(unknown):
        return None
    if probe in known:
        return known[probe]
    voltages = numpy.linalg.solve(admittance, injected)

    # An output far below the 1 V input loses digits in a single solve; a refinement step on
    # the exact residual gets them back.
    residual = [Fraction(injected[i]) - sum(Fraction(admittance[i, j]) * Fraction(voltages[j])
                                            for j in range(len(unknown)))
                for i in range(len(unknown))]
    voltages += numpy.linalg.solve(admittance, numpy.array([float(value) for value in residual]))
    return voltages[index[probe]]


def small_signal(family, values):
    """Resistors and controlled sources of the row's circuit."""
    resistors = [(*PLACES[family][name], value) for name, value in values.items()
                 if name in PLACES[family]]
    if family == "mos":
        sources = [("d", "s", "g", "s", values["gm"]), ("d", "s", GROUND, "s", values["gmb"])]
    else:
        resistors.append(("b", "e", values["beta"] / values["gm"]))
        sources = [("c", "e", "b", "e", values["gm"])]
    return resistors, sources


def expected_value(name, values):
    _, family, drive, probe, _ = ROW[name]
    resistors, sources = small_signal(family, values)
    return nodal_solve(resistors, sources, drive, probe)


def draw(rng, family, resistors, body=True):
    values = {"gm": 10 ** rng.uniform(-4, -1.3), "ro": 10 ** rng.uniform(3, 6)}
    if family == "mos":
        values["gmb"] = rng.uniform(0, 0.3) * values["gm"] if body else 0.0
    else:
        values["beta"] = 10 ** rng.uniform(1, 3)
    for name in resistors:
        values[name] = 10 ** rng.uniform(1, 6)
    return values


def draws(name, **limits):
    """Random element values for a row, with the given elements open or shorted."""
    _, family, _, _, resistors = ROW[name]
    rng = numpy.random.default_rng(SEED)
    for i in range(DRAWS):
        values = draw(rng, family, resistors, body=i % 4 != 0)
        values.update(limits)
        yield values


def close(actual, expected):
    return math.isclose(actual, expected, rel_tol=1e-9, abs_tol=1e-12)


def fails(call, *words):
    with pytest.raises(ParameterError) as error:
        call()
    for word in words:
        assert word in str(error.value)
    return str(error.value)


# COVERAGE
# Besides the general row and every single open or shorted element, the MOS rows take every mix
# of feedback open, drain open and source or gate shorted, and a few rows take a named extra.
MOS_MIX = {"rf": OPEN, "rd": OPEN, "rs": 0, "rg": 0}
EXTRAS = {
    "cd_gain": [{"rd": 0, "rf": OPEN}],
    "source_resistance": [{"rd": 0, "rf": OPEN}],
    "cc_gain": [{"rc": 0, "rf": OPEN}],
    "collector_resistance": [{"rb": 0, "rf": OPEN}],
}


def coded(name):
    _, family, _, _, resistors = ROW[name]
    wanted = {frozenset(), frozenset({("ro", OPEN)})}
    wanted |= {frozenset({(resistor, state)}) for resistor in resistors for state in (0, OPEN)}
    if family == "mos":
        mix = [(resistor, MOS_MIX[resistor]) for resistor in resistors]
        for size in (2, 3):
            wanted |= {frozenset(chosen) for chosen in itertools.combinations(mix, size)}
    wanted |= {frozenset(extra.items()) for extra in EXTRAS.get(name, ())}
    return wanted


def label(name, limits):
    order = inspect.signature(ROW[name][0]).parameters
    return ", ".join(f"{key}={limits[key]!r}" for key in order if key in limits)


# EVERY ROW AND LIMIT AGAINST THE NODAL SOLVE
def limit_cases():
    for function, family, _, _, resistors in ROWS:
        for states in itertools.product(("value", 0, OPEN), repeat=len(resistors)):
            for ro in ("value", OPEN):
                limits = {name: state for name, state in zip(resistors, states) if state != "value"}
                if ro is OPEN:
                    limits["ro"] = OPEN
                text = ",".join(f"{name}={value}" for name, value in limits.items()) or "general"
                yield pytest.param(function.__name__, limits, id=f"{function.__name__}:{text}")


@pytest.mark.parametrize("name, limits", list(limit_cases()))
def test_row_matches_nodal_solve(name, limits):
    function = ROW[name][0]
    for values in draws(name, **limits):
        expected = expected_value(name, values)
        if expected is None:
            message = fails(lambda: function(**values), "no finite value with")
            assert message.startswith(f"{name}: no finite value with {label(name, limits)}: that ")
        elif frozenset(limits.items()) in coded(name):
            assert close(function(**values), expected), values
        else:
            message = fails(lambda: function(**values))
            assert message == f"{name}: no limit is coded for {label(name, limits)}"


@pytest.mark.parametrize("name", ROW)
def test_every_form_in_the_table_is_reached(name):
    # a form shadowed by a combination with no finite value would never run
    for key in expressions._FORMS[name]:
        limits = {part.split("=")[0]: OPEN if part.endswith("OPEN") else 0
                  for part in key.split(", ") if part}
        assert frozenset(limits.items()) in coded(name), key
        assert math.isfinite(ROW[name][0](**{**good(name), **limits})), key


# FEEDBACK OPEN AND SOURCE SHORTED
def degenerated(values):
    return values["ro"] + values["rs"] + (values["gm"] + values["gmb"]) * values["ro"] * values["rs"]


@pytest.mark.parametrize("name, limits, closed_form", [
    pytest.param("cs_gain", {"rf": OPEN},
                 lambda v: -v["gm"] * v["ro"] / degenerated(v) * parallel(v["rd"], degenerated(v)),
                 id="cs_gain rf open"),
    pytest.param("cs_gain", {"rs": 0},
                 lambda v: -(v["gm"] - 1 / v["rf"]) * parallel(v["rd"], v["rf"], v["ro"]),
                 id="cs_gain rs shorted"),
    pytest.param("cs_gain", {"rf": OPEN, "rs": 0},
                 lambda v: -v["gm"] * parallel(v["rd"], v["ro"]), id="cs_gain rf open rs shorted"),
    pytest.param("cs_gain", {"rf": OPEN, "rd": OPEN}, lambda v: -v["gm"] * v["ro"],
                 id="cs_gain rf open rd open"),
    pytest.param("cd_gain", {"rf": OPEN, "rd": 0},
                 lambda v: v["gm"] * v["ro"] * v["rs"] / degenerated(v), id="cd_gain rf open"),
    pytest.param("cd_gain", {"rs": 0}, lambda v: 0.0, id="cd_gain rs shorted"),
    pytest.param("cg_gain", {"rf": OPEN},
                 lambda v: (v["gm"] + v["gmb"] + 1 / v["ro"]) * parallel(v["rd"], v["ro"]),
                 id="cg_gain rf open"),
    pytest.param("cg_gain", {"rg": 0, "rf": OPEN},
                 lambda v: (v["gm"] + v["gmb"] + 1 / v["ro"]) * parallel(v["rd"], v["ro"]),
                 id="cg_gain rg shorted rf open"),
    pytest.param("cg_gain", {"rg": 0, "rf": OPEN, "rd": OPEN},
                 lambda v: 1 + (v["gm"] + v["gmb"]) * v["ro"], id="cg_gain rf open rd open"),
    pytest.param("gate_resistance", {"rs": 0, "rd": OPEN},
                 lambda v: (v["rf"] + v["ro"]) / (1 + v["gm"] * v["ro"]),
                 id="gate_resistance rs shorted rd open"),
    pytest.param("source_resistance", {"rf": OPEN, "rd": 0},
                 lambda v: 1 / (v["gm"] + v["gmb"] + 1 / v["ro"]),
                 id="source_resistance rf open"),
    pytest.param("source_resistance", {"rg": 0, "rf": OPEN},
                 lambda v: (v["ro"] + v["rd"]) / (1 + (v["gm"] + v["gmb"]) * v["ro"]),
                 id="source_resistance rg shorted rf open"),
    pytest.param("drain_resistance", {"rf": OPEN}, degenerated, id="drain_resistance rf open"),
    pytest.param("drain_resistance", {"rg": 0, "rf": OPEN}, degenerated,
                 id="drain_resistance rg shorted rf open"),
    pytest.param("drain_resistance", {"rs": 0, "rg": 0, "rf": OPEN}, lambda v: v["ro"],
                 id="drain_resistance rs rg shorted rf open"),
    pytest.param("drain_resistance", {"rs": 0},
                 lambda v: parallel(v["rg"] + v["rf"],
                                    v["ro"] / (1 + v["gm"] * v["ro"] * v["rg"] / (v["rg"] + v["rf"]))),
                 id="drain_resistance rs shorted"),
])
def test_feedback_open_and_source_shorted(name, limits, closed_form):
    function = ROW[name][0]
    for values in draws(name, **limits):
        assert close(function(**values), closed_form(values))
        assert close(function(**values), expected_value(name, values))


def test_drain_resistance_limits_are_exact():
    values = {"gm": 9.36e-3, "gmb": 83.1e-6, "ro": 14.4e3, "rs": 100.0}
    ro, rs, gm, gmb = values["ro"], values["rs"], values["gm"], values["gmb"]
    assert drain_resistance(**values, rg=0, rf=OPEN) == ro + rs + (gm + gmb) * ro * rs
    assert drain_resistance(**{**values, "rs": 0}, rg=0, rf=OPEN) == ro


# SECOND PRINTED FORMS
# The document prints some rows twice, or restates them in the text; the module evaluates one
# form, these check the other.
def alpha(v):
    return v["beta"] / (v["beta"] + 1)


def r_pi(v):
    return v["beta"] / v["gm"]


SECOND_FORMS = [
    ("base_resistance", {"re": 0},
     lambda v: parallel(alpha(v) / v["gm"], (v["rf"] + parallel(v["rc"], v["ro"]))
                        / (1 - v["gm"] * v["rf"]))),
    ("base_resistance", {"ro": OPEN},
     lambda v: parallel(alpha(v) / v["gm"] + v["re"],
                        (v["rc"] + v["rf"])
                        / (1 - v["gm"] * v["rf"] / (1 + v["gm"] * v["re"] / alpha(v))))),
    ("base_resistance", {"rc": OPEN},
     lambda v: parallel(alpha(v) / v["gm"], (v["rf"] + v["ro"]) / (1 - v["gm"] * v["rf"])) + v["re"]),
    ("emitter_resistance", {"rb": 0},
     lambda v: parallel(alpha(v) / v["gm"], (v["ro"] + parallel(v["rc"], v["rf"]))
                        / (1 - v["gm"] * parallel(v["rc"], v["rf"])))),
    ("emitter_resistance", {"rf": OPEN},
     lambda v: parallel(alpha(v) / v["gm"] + v["rb"] / (v["beta"] + 1),
                        (v["rc"] + v["ro"])
                        / (1 - v["gm"] * v["rc"] / (1 + v["gm"] * v["rb"] / v["beta"])))),
    ("emitter_resistance", {"rc": OPEN},
     lambda v: parallel(alpha(v) / v["gm"], (v["rf"] + v["ro"]) / (1 - v["gm"] * v["rf"])) + v["rb"]),
    ("cc_gain", {"rf": 0},
     lambda v: v["re"] / (v["re"] + parallel(alpha(v) / v["gm"], v["ro"]))),
    ("collector_resistance", {"rb": 0, "rf": OPEN},
     lambda v: v["ro"] + (1 + v["gm"] * v["ro"]) * parallel(v["re"], r_pi(v))),
    ("source_resistance", {}, lambda v: (1 / (v["gm"] + 1 / v["ro"])
                                         + v["rd"] * (v["rg"] + v["rf"] / (1 + v["gm"] * v["ro"]))
                                         / (v["rg"] + v["rd"] + v["rf"]))
     / (1 + v["gmb"] / (v["gm"] + 1 / v["ro"]))),
]


@pytest.mark.parametrize("name, limits, printed", [
    pytest.param(name, limits, printed,
                 id=f"{name}:{','.join(f'{k}={v}' for k, v in limits.items()) or 'general'}")
    for name, limits, printed in SECOND_FORMS
])
def test_second_printed_form(name, limits, printed):
    function = ROW[name][0]
    for values in draws(name, **limits):
        assert close(function(**values), printed(values))


# OPEN TERMINALS
def renamed(values, old, new):
    values = dict(values)
    values[new] = values.pop(old)
    return values


def test_open_collector_gives_one_base_emitter_resistance():
    for v in draws("base_resistance", rc=OPEN):
        rbe = parallel(r_pi(v), (v["rf"] + v["ro"]) / (1 + v["gm"] * v["ro"]))
        assert close(base_resistance(**v) - v["re"], rbe)
        assert close(emitter_resistance(**renamed(v, "re", "rb")) - v["re"], rbe)


def test_open_emitter_gives_one_base_collector_resistance():
    for v in draws("base_resistance", re=OPEN):
        rbc = parallel(r_pi(v) + (v["beta"] + 1) * v["ro"], v["rf"])
        assert close(base_resistance(**v) - v["rc"], rbc)
        assert close(collector_resistance(**renamed(v, "rc", "rb")) - v["rc"], rbc)


def test_open_drain_without_body_effect_gives_one_gate_source_resistance():
    for v in draws("gate_resistance", rd=OPEN, gmb=0.0):
        rgs = (v["rf"] + v["ro"]) / (1 + v["gm"] * v["ro"])
        assert close(gate_resistance(**v) - v["rs"], rgs)
        assert close(source_resistance(**renamed(v, "rs", "rg")) - v["rs"], rgs)


def test_open_source_leaves_only_the_feedback_resistor():
    for v in draws("gate_resistance", rs=OPEN):
        assert close(gate_resistance(**v) - v["rd"], v["rf"])
    for v in draws("drain_resistance", rs=OPEN):
        assert close(drain_resistance(**v) - v["rg"], v["rf"])


# BASE-EMITTER RECIPROCITY
def swapped(v, **loads):
    """Values after gm -> -gm, alpha -> -beta and ro <-> rf, each load renamed as given."""
    values = {"gm": -v["gm"], "beta": -alpha(v), "ro": v["rf"], "rf": v["ro"]}
    values.update({new: v[old] for old, new in loads.items()})
    return values


RECIPROCAL_LIMITS = [
    pytest.param({}, {}, id="general"),
    pytest.param({"re": 0}, {"rb": 0}, id="re shorted, rb shorted"),
    pytest.param({"rf": OPEN}, {"ro": OPEN}, id="rf open, ro open"),
    pytest.param({"ro": OPEN}, {"rf": OPEN}, id="ro open, rf open"),
    pytest.param({"re": OPEN}, {"rb": OPEN}, id="re open, rb open"),
]


@pytest.mark.parametrize("ce_limits, cb_limits", RECIPROCAL_LIMITS + [
    pytest.param({"rc": OPEN}, {"rc": OPEN}, id="rc open, rc open"),
])
def test_common_emitter_and_common_base_gains_are_reciprocal(ce_limits, cb_limits):
    for v in draws("ce_gain", **ce_limits):
        other = expressions._evaluate("cb_gain", swapped(v, rc="rc", re="rb"))
        assert close(other, ce_gain(**v))
    for v in draws("cb_gain", **cb_limits):
        other = expressions._evaluate("ce_gain", swapped(v, rc="rc", rb="re"))
        assert close(other, cb_gain(**v))


@pytest.mark.parametrize("base_limits, emitter_limits", RECIPROCAL_LIMITS + [
    pytest.param({"rc": OPEN}, {"rc": OPEN}, id="rc open, rc open"),
    pytest.param({"rc": 0}, {"rc": 0}, id="rc shorted, rc shorted"),
])
def test_base_and_emitter_resistances_are_reciprocal(base_limits, emitter_limits):
    for v in draws("base_resistance", **base_limits):
        other = expressions._evaluate("emitter_resistance", swapped(v, rc="rc", re="rb"))
        assert close(other, base_resistance(**v))
    for v in draws("emitter_resistance", **emitter_limits):
        other = expressions._evaluate("base_resistance", swapped(v, rc="rc", rb="re"))
        assert close(other, emitter_resistance(**v))


@pytest.mark.parametrize("limits, swapped_limits", [
    pytest.param({}, {}, id="general"),
    pytest.param({"rb": 0}, {"re": 0}, id="rb shorted, re shorted"),
    pytest.param({"rf": OPEN}, {"ro": OPEN}, id="rf open, ro open"),
    pytest.param({"re": OPEN}, {"rb": OPEN}, id="re open, rb open"),
])
def test_collector_resistance_is_its_own_reciprocal(limits, swapped_limits):
    for first in (limits, swapped_limits):
        for v in draws("collector_resistance", **first):
            other = expressions._evaluate("collector_resistance", swapped(v, re="rb", rb="re"))
            assert close(other, collector_resistance(**v))


def test_swapped_values_stay_internal():
    swapped = {"gm": -10e-3, "beta": -100 / 101, "ro": 5e3, "rc": 1e3, "re": 100, "rf": 10e3}
    fails(lambda: ce_gain(**swapped), "gm must be positive")
    fails(lambda: ce_gain(**{**swapped, "gm": 10e-3}), "beta must be positive")


# EMITTER FOLLOWER EXAMPLE
def test_emitter_follower_example():
    # gm = 10 mS, beta = 100, ro = 10 kOhm, RC = 1 kOhm, RE = 100 Ohm: gm / alpha = 10.1 mS,
    # alpha / gm = 99.0099 Ohm, r_pi = 10 kOhm
    # gain, RF -> inf (general row, RC || RF = RC, RC / (RC + RF) = 0):
    #   gm ro / alpha = 101, gm RC / beta = 0.1, (ro + RC) / RE = 110
    #   (101 + 0.1) / (101 + 0.1 + 110 + 1) = 101.1 / 212.1 = 0.4767, quoted 0.48
    # gain, RF = 0 (diode-connected row), RE || ro = 99.0099 Ohm:
    #   gm (RE || ro) / alpha = 1.0, RE / (RE + ro) = 100 / 10100 = 0.0099
    #   (1.0 + 0.0099) / (1.0 + 1) = 0.50495, quoted 0.5
    # input resistance, RF -> inf: r_pi + RE ((beta + 1) ro + RC) / (ro + RC + RE)
    #   10 kOhm + 100 Ohm * 1011 kOhm / 11.1 kOhm = 10 kOhm + 9.108 kOhm = 19.108 kOhm, quoted 19.1 kOhm
    # input resistance, RF = 0: RC || (RE + (alpha / gm || ro))
    #   99.0099 Ohm || 10 kOhm = 98.0392 Ohm, + RE = 198.0392 Ohm, || 1 kOhm = 165.30 Ohm, quoted 165
    values = {"gm": 10e-3, "beta": 100, "ro": 10e3, "rc": 1e3, "re": 100}
    gain_open, gain_diode = cc_gain(**values, rf=OPEN), cc_gain(**values, rf=0)
    input_open, input_diode = base_resistance(**values, rf=OPEN), base_resistance(**values, rf=0)

    assert gain_open == pytest.approx(101.1 / 212.1, rel=1e-12)
    assert gain_diode == pytest.approx((1.0 + 100 / 10100) / 2, rel=1e-12)
    assert input_open == pytest.approx(10e3 + 100 * 1011e3 / 11.1e3, rel=1e-12)
    assert input_diode == pytest.approx(parallel(1e3, 100 + 1 / (10.1e-3 + 1 / 10e3)), rel=1e-12)
    assert (round(gain_open, 2), round(gain_diode, 1)) == (0.48, 0.5)
    assert (round(input_open / 1e3, 1), round(input_diode)) == (19.1, 165)


# BAD INPUT
GOOD = {
    "mos": {"gm": 9.36e-3, "gmb": 83.1e-6, "ro": 14.4e3, "rd": 2e3, "rs": 100.0, "rg": 100.0,
            "rf": 5e3},
    "bipolar": {"gm": 10e-3, "beta": 100, "ro": 10e3, "rc": 1e3, "re": 100.0, "rb": 100.0,
                "rf": 5e3},
}


def good(name):
    _, family, _, _, resistors = ROW[name]
    return {key: value for key, value in GOOD[family].items()
            if key in ("gm", "gmb", "beta", "ro") or key in resistors}


def bad_value_cases():
    for name in ROW:
        for parameter in good(name):
            for value, words in ((None, "is missing"), ("1k", "must be a number"),
                                 (True, "must be a number"), (math.nan, "is NaN")):
                yield pytest.param(name, parameter, value, words, id=f"{name}:{parameter}={value!r}")
            if parameter in ("gm", "gmb", "beta"):
                yield pytest.param(name, parameter, math.inf, "must be finite",
                                   id=f"{name}:{parameter}=inf")
                yield pytest.param(name, parameter, OPEN, "cannot be OPEN",
                                   id=f"{name}:{parameter}=OPEN")
            else:
                yield pytest.param(name, parameter, math.inf, "use OPEN", id=f"{name}:{parameter}=inf")
                yield pytest.param(name, parameter, -1e3, "must not be negative",
                                   id=f"{name}:{parameter}<0")


@pytest.mark.parametrize("name, parameter, value, words", list(bad_value_cases()))
def test_bad_value_fails(name, parameter, value, words):
    function = ROW[name][0]
    message = fails(lambda: function(**{**good(name), parameter: value}), words)
    assert message.startswith(f"{name}: {parameter} ")


@pytest.mark.parametrize("name, changes, words", [
    pytest.param("cs_gain", {"gm": 0}, ("gm must be positive",), id="cs gm zero"),
    pytest.param("drain_resistance", {"gm": -1e-3}, ("gm must be positive",), id="drain gm negative"),
    pytest.param("ce_gain", {"gm": 0}, ("gm must be positive",), id="ce gm zero"),
    pytest.param("base_resistance", {"gm": -1e-3}, ("gm must be positive",), id="base gm negative"),
    pytest.param("cc_gain", {"beta": 0}, ("beta must be positive",), id="beta zero"),
    pytest.param("cb_gain", {"beta": -50}, ("beta must be positive",), id="beta negative"),
    pytest.param("cg_gain", {"gmb": -1e-6}, ("gmb must not be negative",), id="gmb negative"),
    pytest.param("cd_gain", {"ro": 0}, ("ro must be positive or OPEN",), id="ro zero"),
    pytest.param("collector_resistance", {"ro": 0}, ("ro must be positive or OPEN",),
                 id="bipolar ro zero"),
    pytest.param("gate_resistance", {"rf": OPEN}, ("no finite value with rf=OPEN", "no path"),
                 id="gate rf open"),
    pytest.param("cs_gain", {"rd": 0, "rf": 0}, ("rd=0, rf=0", "shorts the input"),
                 id="cs input shorted"),
    pytest.param("cd_gain", {"rd": 0, "rf": 0}, ("rd=0", "rf=0", "shorts the input"),
                 id="cd input shorted"),
    pytest.param("ce_gain", {"rc": 0, "rf": 0}, ("rc=0", "rf=0", "shorts the input"),
                 id="ce input shorted"),
    pytest.param("cc_gain", {"rc": 0, "rf": 0}, ("rc=0", "rf=0", "shorts the input"),
                 id="cc input shorted"),
    pytest.param("cs_gain", {"rd": OPEN, "rf": OPEN, "ro": OPEN}, ("rd=OPEN", "rf=OPEN", "ro=OPEN"),
                 id="cs drain unloaded"),
    pytest.param("cg_gain", {"rg": OPEN, "rf": OPEN}, ("rg=OPEN", "rf=OPEN", "no defined voltage"),
                 id="cg gate floating"),
    pytest.param("source_resistance", {"rd": OPEN, "rf": OPEN}, ("rd=OPEN", "rf=OPEN"),
                 id="source with drain open"),
    pytest.param("drain_resistance", {"rg": OPEN, "rf": OPEN}, ("rg=OPEN", "rf=OPEN"),
                 id="drain with gate floating"),
    pytest.param("base_resistance", {"rc": OPEN, "re": OPEN}, ("rc=OPEN", "re=OPEN"),
                 id="base with no path"),
    pytest.param("collector_resistance", {"rb": 0, "rf": OPEN, "ro": OPEN},
                 ("ro=OPEN, rb=0, rf=OPEN", "ideal current source"),
                 id="collector on a current source"),
    pytest.param("cs_gain", {"rd": 0, "rs": 0}, ("no limit is coded for rd=0, rs=0",),
                 id="cs drain and source shorted"),
    pytest.param("ce_gain", {"re": 0, "rf": OPEN}, ("no limit is coded for re=0, rf=OPEN",),
                 id="ce two bipolar limits"),
    pytest.param("drain_resistance", {"ro": OPEN, "rs": 0},
                 ("no limit is coded for ro=OPEN, rs=0",), id="drain ro open with rs shorted"),
])
def test_bad_combination_fails(name, changes, words):
    function = ROW[name][0]
    message = fails(lambda: function(**{**good(name), **changes}), *words)
    assert message.startswith(f"{name}: ")


def test_open_sentinel():
    assert repr(OPEN) == "OPEN"
    assert OPEN != 0


# EDGES OF THE CHECKS
@pytest.mark.parametrize("name, resistor", [
    pytest.param(name, resistor, id=f"{name}:{resistor}")
    for name, row in ROW.items() for resistor in row[4]
])
def test_resistance_zero_is_a_short_and_below_zero_fails(name, resistor):
    function = ROW[name][0]
    values = {**good(name), resistor: 0}
    assert close(function(**values), expected_value(name, values))
    fails(lambda: function(**{**good(name), resistor: -1e-12}), f"{resistor} must not be negative")


def large_resistance_cases():
    for name, row in ROW.items():
        for resistor in row[4]:
            marks = []
            if (name, resistor) == ("gate_resistance", "rf"):
                # with rf far above rd, X of the printed row tends to -rd: rd || X grows huge and
                # rf cancels it, which leaves about 7 digits at rf = 1e12
                marks = [pytest.mark.xfail(reason="the printed gate row loses digits to "
                                                  "cancellation at rf = 1e12", strict=True)]
            yield pytest.param(name, resistor, marks=marks, id=f"{name}:{resistor}")


@pytest.mark.parametrize("name, resistor", list(large_resistance_cases()))
def test_large_resistance_is_finite_and_infinity_needs_open(name, resistor):
    function = ROW[name][0]
    fails(lambda: function(**{**good(name), resistor: math.inf}),
          f"{resistor} is infinite", "use OPEN")
    values = {**good(name), resistor: 1e12}
    assert close(function(**values), expected_value(name, values))


@pytest.mark.parametrize("name", ROW)
def test_transistor_parameters_at_their_limits(name):
    function = ROW[name][0]
    body = "gmb" in good(name)
    inside = {"gm": 1e-12, "ro": 1e-3, **({"gmb": 0.0} if body else {"beta": 1e-3})}
    for parameter, value in inside.items():
        values = {**good(name), parameter: value}
        assert close(function(**values), expected_value(name, values)), parameter
    past = [("gm", 0.0, "gm must be positive"), ("ro", 0.0, "ro must be positive or OPEN"),
            ("gmb", -1e-12, "gmb must not be negative") if body
            else ("beta", 0.0, "beta must be positive")]
    for parameter, value, words in past:
        fails(lambda: function(**{**good(name), parameter: value}), words)
