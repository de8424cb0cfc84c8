from pathlib import Path

import pytest
from test_edges import bit, write

from santile.analysis.spice import Corner
from santile.errors import ParameterError, SimulationError
from santile.idac6 import handover

CASES = Path(__file__).resolve().parent / "cases"
DRIVERS = (CASES / "handover_drivers.spice").read_text()
SWITCHES = (CASES / "handover_switches.spice").read_text()


# NETLIST EDITS
def test_every_pullup_moves_to_the_rail_in_either_order():
    text = handover.pullups_on_rail(DRIVERS, bits=2)
    assert ".subckt idac6_drivers VGH VDD VSS" in text
    assert "X0 am0 GN0 VGH VDD" in text and "X2 bm0 GP0 VGH VDD" in text
    assert "X4 VGH GN1 am1 VDD" in text and "X6 bm1 GP1 VGH VDD" in text
    # the series device and the input stage keep VDD
    assert "X1 GP0 dt0 am0 VDD" in text and "X8 dt0 dn0 VDD VDD" in text


def test_a_bit_without_its_pullups_is_an_error():
    text = DRIVERS.replace("X4 VDD GN1 am1 VDD", "X4 VDD GN1 other VDD")
    with pytest.raises(ParameterError, match="bit 1"):
        handover.pullups_on_rail(text, bits=2)
    with pytest.raises(ParameterError, match="bit 2"):
        handover.pullups_on_rail(DRIVERS, bits=3)


def test_a_drivers_netlist_without_its_subcircuit_line_is_an_error():
    with pytest.raises(ParameterError, match="no .subckt idac6_drivers"):
        handover.pullups_on_rail(DRIVERS.replace(".subckt idac6_drivers", "* idac6_drivers"),
                                 bits=2)


def test_pullups_are_scaled_and_nothing_else():
    text = handover.scale_pullups(DRIVERS, 0.5)
    assert "X0 am0 GN0 VDD VDD sg13_lv_pmos w=0.45u" in text
    assert "X4 VDD GN1 am1 VDD sg13_lv_pmos w=0.6u" in text
    assert "X1 GP0 dt0 am0 VDD sg13_lv_pmos w=0.9u" in text
    with pytest.raises(ParameterError, match="no NOR pull-up"):
        handover.scale_pullups(SWITCHES, 0.5)


def test_switch_edits_leave_the_dummy():
    narrow = handover.switch_width(SWITCHES, 2.0)
    assert narrow.count(" w=2u ") == 4 and "X4 VDD VDD VDD VDD sg13_lv_pmos" in narrow
    assert "X4 VDD VDD VDD VDD sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u" in narrow
    wells = handover.wells_on_x(SWITCHES)
    assert "X1 OUTN GN0 X0 X0 sg13_lv_pmos" in wells and "X3 OUTN GN1 X1 X1 sg13_lv_pmos" in wells
    assert "X4 VDD VDD VDD VDD" in wells
    for edit in (handover.wells_on_x, lambda text: handover.switch_width(text, 2.0)):
        with pytest.raises(ParameterError, match="no switch device"):
            edit(DRIVERS)


def test_missing_or_wrong_extracted_cells_are_errors(tmp_path):
    with pytest.raises(ParameterError, match="no extracted idac6_array"):
        handover.read_cells(tmp_path)
    for name in handover.CELLS:
        (tmp_path / f"{name}.spice").write_text(f".subckt {name} A B\n.ends\n")
    (tmp_path / "idac6_bias.spice").write_text(".subckt other A B\n.ends\n")
    with pytest.raises(ParameterError, match="holds no .subckt idac6_bias"):
        handover.read_cells(tmp_path)


# DECKS
def test_header_names_the_mismatch_models_and_the_seed():
    corner = Corner("slow", "ss", 1.08, 125, "wcs")
    lines = handover.header(corner, "/models", mismatch=True, seed=7)
    assert ".lib /models/cornerMOSlv.lib mos_ss_mismatch" in lines
    assert ".lib /models/cornerRES.lib res_wcs_mismatch" in lines
    assert ".option seed=7" in lines and ".temp 125" in lines and ".param vdd=1.08" in lines
    assert ".lib /models/cornerMOSlv.lib mos_ss" in handover.header(corner, "/models")


def test_replicas_follow_the_candidate(tmp_path):
    deck = ("* title\n.lib cornerMOSlv.lib mos_tt\n.param vdd=1.2\n"
            "xdrivers vdd vss d0 gp0 gn0 idac6_drivers\n"
            "XRP0 out rgp0 rx0 vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1\n")
    cells = {name: f".subckt {name} A\n.ends\n" for name in handover.CELLS}
    corner = Corner("tt", "tt", 1.2, 27)
    candidate = handover.Candidate("test", "test", unit_width=2.0, wells_on_x=True, rail=True)
    lines = handover.driver_deck(candidate, cells, corner, "/models", deck)
    assert "XRP0 out rgp0 rx0 rx0 sg13_lv_pmos w=2u l=0.13u ng=1 m=1" in lines
    assert "xdrivers vgh vdd vss d0 gp0 gn0 idac6_drivers" in lines
    assert "Vrail vgh 0 0.75" in lines
    assert not any(line.startswith(".lib cornerMOSlv") for line in lines)
    with pytest.raises(ParameterError, match="no replica switches"):
        handover.driver_deck(candidate, cells, corner, "/models", deck.replace("XRP0", "* XRP0"))


def test_added_devices_take_each_decks_names():
    bench = handover.vbc_capacitor(handover.bench_nets)
    macro = handover.vbc_capacitor(handover.macro_nets)
    assert bench[0].startswith("XCV vss vbc vss vss sg13_lv_nmos")
    assert macro[0].startswith("XCV VSS IREF VSS VSS sg13_lv_nmos")
    dummies = handover.cancelling_dummies(handover.macro_nets, bits=2)
    assert "XIGP1 GP1_inverted GP1 VDD VSS handover_inverter1" in dummies
    assert sum(line.startswith("XDGN1_") for line in dummies) == 2
    assert len(handover.x_capacitors(handover.bench_nets, bits=3)) == 7


# FIGURES
@pytest.mark.parametrize("worse", ["rise", "fall"])
def test_driver_figures_take_the_worse_edge_of_each_bit(tmp_path, worse):
    drops = (0.115, 0.03) if worse == "rise" else (0.03, 0.115)
    dips = (0.4, 0.6) if worse == "rise" else (0.6, 0.4)
    bits = {5: bit(5, drop=drops, dip=dips), 0: bit(0, drop=(0.01, 0.02))}
    values = handover.driver_figures(write(tmp_path / "drivers.txt", bits))
    assert values["x_dip_mv_b5"] == pytest.approx(115, abs=1e-3)
    assert values["pair_pct_b5"] == pytest.approx(40, abs=1e-3)
    assert values["x_dip_mv_b0"] == pytest.approx(20, abs=1e-3)
    assert values["pair_pct_b0"] == pytest.approx(60, abs=1e-3)


def test_a_missing_driver_table_is_an_error(tmp_path):
    with pytest.raises(SimulationError):
        handover.driver_figures(tmp_path / "drivers.txt")


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_names_its_sample(order):
    samples = [("1", {"margin_m1_mv": 60.0, "margin_m2_mv": 52.6}),
               ("2", {"margin_m1_mv": 55.7, "margin_m2_mv": 70.0})][::order]
    found = handover.least(samples)
    assert found == {"margin_m1_mv": (55.7, "2"), "margin_m2_mv": (52.6, "1")}


def test_no_samples_is_an_error():
    with pytest.raises(SimulationError, match="no mismatch samples"):
        handover.least([])


@pytest.mark.parametrize("edge", ["up", "down"])
def test_carry_figures_take_the_larger_excursion(tmp_path, edge):
    from test_settle import DOWN, LOW, MV, RISE, UP, middle, outp, waves
    from test_settle import write as write_settle

    start = middle(UP if edge == "up" else DOWN)
    level = LOW + 5 * MV * 0.2e-9 / RISE if edge == "up" else LOW + 5 * MV
    dip = [(start + 0.2e-9, level - 45 * MV), (start + 0.4e-9, level)]
    if edge == "down":
        dip = [(start + 0.1e-9, LOW + 5 * MV), (start + 0.2e-9, LOW + 5 * MV - 45 * MV),
               (start + 0.4e-9, LOW + 5 * MV)]
    path = write_settle(tmp_path / "settle.txt", waves(output=outp(extra=dip)))
    values = handover.settle.figures(path, handover.benches.CARRY)
    found = handover.carry_figures(path)
    other = "down" if edge == "up" else "up"
    assert abs(values[f"peak_mv_{edge}"]) > abs(values[f"peak_mv_{other}"])
    assert found["peak_mv"] == values[f"peak_mv_{edge}"]
    assert found["settle_ns"] == values["settle_ns"]


# STUDY TABLES
def study_script():
    import importlib.util

    path = Path(__file__).resolve().parent.parent / "doc" / "handover.py"
    spec = importlib.util.spec_from_file_location("handover_study", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("order", [1, -1])
def test_study_tables_take_the_worst_run_and_count_failures(order):
    study = study_script()
    entries = dict(list({"tt": {"pair": 2.4}, "fast": {"pair": 0.4},
                         "slow": {"error": "no edge"}}.items())[::order])
    assert study.worst(entries, "pair", min) == "0.4 (fast), 1 failed"
    assert study.worst(entries, "pair", max) == "2.4 (tt), 1 failed"
    assert study.worst({"slow": {"error": "no edge"}}, "pair", min) == "no run"


@pytest.mark.parametrize("order", [1, -1])
def test_study_margins_read_only_their_corner(order):
    study = study_script()
    entries = dict(list({"slow 1": {"margin_m2_mv": 52.6}, "slow 2": {"margin_m2_mv": 61.0},
                         "ff_hot 1": {"margin_m2_mv": 10.0}}.items())[::order])
    assert study.margins(entries, "margin_m2_mv", "slow") == "52.6 (sample 1)"
    assert study.margins({"slow 1": {"error": "x"}}, "margin_m2_mv", "slow") == "no run"


ROWS = {"driver_pair_current": {"min": 50}, "driver_crossing": {"min": 0},
        "driver_x_rise": {"max": 50}, "driver_skew": {"max": 30}, "driver_spread": {"max": 45},
        "settling": {"max": 50}, "bias_margin_m1_mc_ff_hot": {"min": 50, "corners": ["ff_hot"]},
        "bias_margin_m2_mc_slow": {"min": 50, "corners": ["slow"]}, "sfdr": {"min": 45}}


def found(pair=(50.01, 60.0), x_rise=(49.99, 10.0), m2=(50.01, 70.0), failed=False):
    drivers = {corner: {"pair_pct": p, "cross_margin_mv": 1.0, "x_rise_mv": x, "skew_ps": 1.0,
                        "spread_ps": 1.0} for corner, p, x in zip(("tt", "fast"), pair, x_rise)}
    if failed:
        drivers["slow"] = {"error": "no edge"}
    bias = {"slow 1": {"margin_m1_mv": 10.0, "margin_m2_mv": m2[0]},
            "slow 2": {"margin_m1_mv": 10.0, "margin_m2_mv": m2[1]},
            "ff_hot 1": {"margin_m1_mv": 60.0, "margin_m2_mv": 10.0}}
    return {"drivers": drivers, "settle": {"tt": {"settle_ns": 8.0}}, "bias": bias,
            "sine": {"tt": {"sfdr_dbc": 49.2}}}


def verdicts(values):
    return {name: (value, where, holds)
            for name, value, where, holds in study_script().judge(values, ROWS)}


@pytest.mark.parametrize("order", [1, -1])
def test_judged_rows_just_inside_their_limits_hold(order):
    judged = verdicts(found(pair=(50.01, 60.0)[::order], x_rise=(49.99, 10.0)[::order],
                            m2=(50.01, 70.0)[::order]))
    assert all(holds for _, _, holds in judged.values())
    assert judged["driver_pair_current"][0] == 50.01
    assert judged["driver_x_rise"][0] == 49.99
    # the ff_hot sample of M2 is not the slow row's
    assert judged["bias_margin_m2_mc_slow"][0] == 50.01


@pytest.mark.parametrize("order", [1, -1])
def test_judged_rows_just_past_their_limits_miss(order):
    judged = verdicts(found(pair=(49.99, 60.0)[::order], x_rise=(50.01, 10.0)[::order],
                            m2=(49.99, 70.0)[::order]))
    for name in ("driver_pair_current", "driver_x_rise", "bias_margin_m2_mc_slow"):
        assert not judged[name][2], name
    assert judged["driver_skew"][2]


def test_a_failed_or_missing_run_misses_the_row():
    judged = verdicts(found(failed=True))
    assert not judged["driver_pair_current"][2]
    assert "no figure at 1 of 3 runs" in judged["driver_pair_current"][1]
    values = found()
    del values["sine"]
    assert verdicts(values)["sfdr"] == (None, "no run", False)


TOP = """* macro
.subckt idac6 VDD VSS IREF D0 OUTP OUTN
xbias VSS VBP IREF idac6_bias
xdrivers VDD VSS D0 GP0 GN0 idac6_drivers
.ends
.subckt idac6_bias VSS VBP VBC
.ends
"""


def test_the_macro_takes_the_schematics_wiring_and_the_candidates_devices():
    top = handover.schematic_top(TOP)
    assert top[0].startswith(".subckt idac6 ") and top[-1] == ".ends" and len(top) == 4
    candidate = handover.Candidate("test", "test", rail=True, added=(handover.vbc_capacitor,))
    lines = handover.macro_subcircuit(candidate, top)
    assert "xdrivers VGH VDD VSS D0 GP0 GN0 idac6_drivers" in lines
    assert lines[-3].startswith("XCV VSS IREF VSS VSS") and lines[-2] == "Vrail VGH 0 0.75"
    assert lines[-1] == ".ends"
    plain = handover.macro_subcircuit(handover.Candidate("plain", "plain"), top)
    assert plain == top


def test_a_schematic_without_the_macro_or_its_drivers_is_an_error():
    with pytest.raises(ParameterError, match="no .subckt idac6"):
        handover.schematic_top(TOP.replace(".subckt idac6 ", ".subckt other "))
    with pytest.raises(ParameterError, match="no xdrivers VDD"):
        handover.schematic_top(TOP.replace("xdrivers VDD", "xdrivers VSS"))


def test_the_built_schematic_gives_the_macro():
    path = Path(__file__).resolve().parent.parent / "build" / "netlist" / "idac6.spice"
    top = handover.schematic_top(path.read_text())
    assert sum(line.split()[-1] in handover.CELLS for line in top) == 4


def test_the_margin_runs_take_their_rows_corners():
    assert study_script().margin_corners(ROWS) == {"margin_m1_mv": "ff_hot",
                                                   "margin_m2_mv": "slow"}
