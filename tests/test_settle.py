import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from santile import kit as kits
from santile.analysis import spice
from santile.errors import SimulationError
from santile.idac6.benches import CARRY
from santile.measure import settle

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "settle.sp"

VDD = 1.2
RAMP = 100e-12
UP = 2e-9                       # D ramps start
DOWN = 73e-9
END = 144e-9
STEP = 0.1e-9
MV = 1e-3
LOW = 155 * MV                  # code 31
HIGH = 160 * MV                 # code 32
RISE = 8e-9                     # OUTP's linear rise after the up edge
FALL = 12e-9                    # and fall after the down edge
GATE = 200e-12                  # a gate's ramp


# SYNTHETIC WAVEFORMS
def middle(start):
    return start + RAMP / 2


def d_pin(bit, skew=0.0, stuck=False):
    """D of one bit: D5 rises on the up edge and falls on the down edge, the others the reverse;
    skew moves both edges."""
    high, low = (0, VDD) if bit == 5 else (VDD, 0)
    if stuck:
        return [(0, high)]
    up, down = UP + skew, DOWN + skew
    return [(0, high), (up, high), (up + RAMP, low), (down, low), (down + RAMP, high)]


def gates(cross=(0.3, 0.3)):
    """GP5 and GN5 crossing at the given voltages on the up and the down edge: the making gate
    falls over GATE from 0.1 ns after the D edge, and the breaking gate rises over GATE from where
    it meets the falling one at the crossing."""
    def handover(start, level):
        fall = middle(start) + 100e-12
        rise = fall + GATE * (1 - 2 * level / VDD)
        return [(fall, VDD), (fall + GATE, 0)], [(rise, 0), (rise + GATE, VDD)]

    make_up, break_up = handover(UP, cross[0])
    make_down, break_down = handover(DOWN, cross[1])
    gp = [(0, VDD), *make_up, *break_down]
    gn = [(0, 0), *break_up, *make_down]
    return sorted(gp), sorted(gn)


def outp(low=LOW, high=HIGH, start=None, end=None, rise=RISE, fall=FALL, extra=()):
    """OUTP at low, rising linearly to high over rise from the up edge and falling back to end
    over fall from the down edge; start is its value at time zero, and extra adds corners."""
    start = low if start is None else start
    end = low if end is None else end
    up, down = middle(UP), middle(DOWN)
    corners = [(0, start), (up, low), (up + rise, high), (down, high), (down + fall, end), *extra]
    return sorted(corners)


def waves(output=None, cross=(0.3, 0.3), skews=None, stuck=()):
    gp, gn = gates(cross)
    skews = skews or {}
    columns = {"v(vdd)": [(0, VDD)]}
    for bit in range(6):
        columns[f"v(d{bit})"] = d_pin(bit, skews.get(bit, 0.0), bit in stuck)
    columns["v(outp)"] = output or outp()
    columns["v(outn)"] = [(0, 160 * MV), (UP, 160 * MV), (UP + RISE, 155 * MV)]
    columns["v(xdac.gp5)"] = gp
    columns["v(xdac.gn5)"] = gn
    return columns


def write(path, columns=None, drop=(), end=END):
    """A table as wrdata writes it, sampled every STEP and at every corner."""
    columns = {name: corners for name, corners in (columns or waves()).items() if name not in drop}
    corners = [t for points in columns.values() for t, _ in points if t <= end]
    time = np.unique(np.round([*np.arange(0, end, STEP), end, *corners], 15))
    table = [time, *(np.interp(time, *zip(*points)) for points in columns.values())]
    np.savetxt(path, np.column_stack(table), fmt="%.10e",
               header=" ".join(["time", *columns]), comments="")
    return path


def figures(tmp_path, **options):
    end = options.pop("end", END)
    return settle.figures(write(tmp_path / "settle.txt", waves(**options), end=end), CARRY)


def glitch(step, span):
    """Charge in fC into the load of a linear step over span, beyond an ideal step."""
    resistance, capacitance = CARRY.load
    return (capacitance * step - step * span / 2 / resistance) * 1e15


# FIGURES
def test_nominal_edges(tmp_path):
    values = figures(tmp_path)
    assert values["settle_ns_up"] == pytest.approx(RISE / 2 * 1e9, abs=1e-6)
    assert values["settle_ns_down"] == pytest.approx(FALL / 2 * 1e9, abs=1e-6)
    assert values["settle_ns"] == pytest.approx(FALL / 2 * 1e9, abs=1e-6)
    assert values["settle_edge"] == 2
    assert values["cross_mv_up"] == pytest.approx(300, abs=1e-6)
    assert values["cross_mv_down"] == pytest.approx(300, abs=1e-6)
    assert values["outp_mv_up"] == pytest.approx(160, abs=1e-9)
    assert values["outp_mv_down"] == pytest.approx(155, abs=1e-9)
    assert values["step_lsb"] == pytest.approx(1, abs=1e-9)
    assert values["peak_mv_up"] == pytest.approx(-5, abs=1e-9)
    assert values["peak_mv_down"] == pytest.approx(5, abs=1e-9)
    assert values["glitch_fc_up"] == pytest.approx(glitch(5 * MV, RISE), abs=1e-6)
    assert values["glitch_fc_down"] == pytest.approx(glitch(-5 * MV, FALL), abs=1e-6)


@pytest.mark.parametrize("height, counted", [(2.45, False), (2.55, True)])
def test_a_late_bump_just_inside_and_just_outside_the_band(tmp_path, height, counted):
    # a triangle 0.4 ns wide on the settled output peaks 30 ns after the up edge
    top = middle(UP) + 30e-9
    bump = [(top - 0.2e-9, HIGH), (top, HIGH + height * MV), (top + 0.2e-9, HIGH)]
    values = figures(tmp_path, output=outp(extra=bump))
    back = 30e-9 + 0.2e-9 * (1 - 2.5 / height)
    expected = back if counted else RISE / 2
    assert values["settle_ns_up"] == pytest.approx(expected * 1e9, abs=1e-6)


@pytest.mark.parametrize("depth, counted", [(2.45, False), (2.55, True)])
def test_a_late_dip_just_inside_and_just_outside_the_band(tmp_path, depth, counted):
    bottom = middle(DOWN) + 40e-9
    dip = [(bottom - 0.2e-9, LOW), (bottom, LOW - depth * MV), (bottom + 0.2e-9, LOW)]
    values = figures(tmp_path, output=outp(extra=dip))
    back = 40e-9 + 0.2e-9 * (1 - 2.5 / depth)
    expected = back if counted else FALL / 2
    assert values["settle_ns_down"] == pytest.approx(expected * 1e9, abs=1e-6)


@pytest.mark.parametrize("rise, fall, edge", [(14e-9, 10e-9, 1), (10e-9, 14e-9, 2)])
def test_the_slower_edge_is_the_figure(tmp_path, rise, fall, edge):
    values = figures(tmp_path, output=outp(rise=rise, fall=fall))
    assert values["settle_edge"] == edge
    assert values["settle_ns"] == pytest.approx(7, abs=1e-6)
    assert values["settle_ns_up"] == pytest.approx(rise / 2 * 1e9, abs=1e-6)
    assert values["settle_ns_down"] == pytest.approx(fall / 2 * 1e9, abs=1e-6)


@pytest.mark.parametrize("cross, highest", [((0.2, 0.45), 450), ((0.45, 0.2), 450)])
def test_the_higher_gate_crossing_is_printed(tmp_path, cross, highest):
    values = figures(tmp_path, cross=cross)
    assert values["cross_mv_up"] == pytest.approx(cross[0] * 1e3, abs=1e-6)
    assert values["cross_mv_down"] == pytest.approx(cross[1] * 1e3, abs=1e-6)
    assert values["cross_mv"] == pytest.approx(highest, abs=1e-6)


def test_a_glitch_sets_the_peak_and_the_charge(tmp_path):
    # OUTP falls 45 mV in 0.2 ns after the up edge and is back on its ramp 0.2 ns later
    up = middle(UP)
    dip = [(up + 0.2e-9, LOW + 5 * MV * 0.2e-9 / RISE - 45 * MV),
           (up + 0.4e-9, LOW + 5 * MV * 0.4e-9 / RISE)]
    values = figures(tmp_path, output=outp(extra=dip))
    assert values["peak_mv_up"] == pytest.approx(-45 - HIGH / MV + LOW / MV
                                                 + 5 * 0.2e-9 / RISE, abs=1e-6)
    # the triangle of 45 mV and 0.4 ns, 9 pV s, takes 1.8 fC more from the load
    expected = glitch(5 * MV, RISE) - 45 * MV * 0.4e-9 / 2 / CARRY.load[0] * 1e15
    assert values["glitch_fc_up"] == pytest.approx(expected, abs=1e-6)
    assert values["settle_ns_up"] == pytest.approx(RISE / 2 * 1e9, abs=1e-6)


@pytest.mark.parametrize("tau", [5e-9, 7e-9])
def test_a_slow_tail_leaving_the_band_at_the_limit_reads_late(tmp_path, tau):
    # OUTP holds at code 31 until t1 after the up edge and then rises 5 mV with time constant
    # tau, so it leaves the band at 50 ns. The record ends with the tail's remainder still to
    # come, and the band, narrowed by the tail's movement over the hold, is left later.
    t1 = 50e-9 - tau * math.log(2)
    up, stop = middle(UP), middle(DOWN) - settle.GUARD
    tail = [(up + t1 + t, HIGH - 5 * MV * math.exp(-t / tau))
            for t in np.arange(0, DOWN - up - t1, 0.1e-9)]
    output = [(0, LOW), (up, LOW), *tail, (middle(DOWN), HIGH), (middle(DOWN) + FALL, LOW)]

    def departure(t):
        return 5 * MV * math.exp(-(t - t1) / tau)

    remainder = departure(stop - up)
    drift = departure(stop - up - settle.HOLD) - remainder
    expected = t1 + tau * math.log(5 * MV / (2.5 * MV - drift + remainder))
    values = figures(tmp_path, output=output)
    assert values["settle_ns_up"] == pytest.approx(expected * 1e9, abs=0.01)
    assert values["settle_ns_up"] > 50


def test_a_slower_tail_at_the_limit_is_refused(tmp_path):
    # as above with a 10 ns time constant, which moves 0.58 mV over the hold
    tau = 10e-9
    t1 = 50e-9 - tau * math.log(2)
    up = middle(UP)
    tail = [(up + t1 + t, HIGH - 5 * MV * math.exp(-t / tau))
            for t in np.arange(0, DOWN - up - t1, 0.1e-9)]
    output = [(0, LOW), (up, LOW), *tail, (middle(DOWN), HIGH), (middle(DOWN) + FALL, LOW)]
    with pytest.raises(SimulationError, match="the up edge: OUTP does not settle, it moves 0.581"):
        figures(tmp_path, output=output)


# OTHER BIT COUNTS
@pytest.mark.parametrize("bits, up, down", [(4, 8, 7), (6, 32, 31)])
def test_the_carry_codes_follow_the_bit_count(bits, up, down):
    carry = settle.Carry(bits=bits, load=CARRY.load, lsb=CARRY.lsb,
                         full_scale=CARRY.full_scale, gates=("gp", "gn"))
    assert carry.codes == {"up": up, "down": down} and carry.start == down
    assert [column for column in carry.columns if column.startswith("d")] == \
        [f"d{bit}" for bit in range(bits)]


def five_bits():
    """A 5-bit carry, 15 to 16 and back, on the same load with its MSB's gates named gp4, gn4."""
    gp, gn = gates()
    columns = {"v(vdd)": [(0, VDD)]}
    for bit in range(5):
        columns[f"v(d{bit})"] = d_pin(5 if bit == 4 else bit)
    columns["v(outp)"] = outp(low=75 * MV, high=80 * MV)
    columns["v(outn)"] = [(0, 80 * MV)]
    columns["v(gp4)"], columns["v(gn4)"] = gp, gn
    return columns


def test_a_five_bit_carry(tmp_path):
    carry = settle.Carry(bits=5, load=CARRY.load, lsb=CARRY.lsb,
                         full_scale=tuple(limit / 2 for limit in CARRY.full_scale),
                         gates=("gp4", "gn4"))
    values = settle.figures(write(tmp_path / "settle.txt", five_bits()), carry)
    assert values["settle_ns_up"] == pytest.approx(RISE / 2 * 1e9, abs=1e-6)
    assert values["settle_ns_down"] == pytest.approx(FALL / 2 * 1e9, abs=1e-6)
    assert values["outp_mv_up"] == pytest.approx(80, abs=1e-9)
    assert values["step_lsb"] == pytest.approx(1, abs=1e-9)


def test_a_five_bit_carry_read_as_six_bits_is_an_error(tmp_path):
    with pytest.raises(SimulationError, match="no column d5"):
        settle.figures(write(tmp_path / "settle.txt", five_bits()), CARRY)


# ERRORS
def test_an_output_that_never_settles_is_an_error(tmp_path):
    # still rising about 0.9 mV over the last 10 ns before the down edge
    creep = [(DOWN - 11.05e-9, HIGH - 1 * MV)]
    with pytest.raises(SimulationError, match="the up edge: OUTP does not settle"):
        figures(tmp_path, output=outp(extra=creep))


@pytest.mark.parametrize("amplitude, settles", [(0.24, True), (0.26, False)])
def test_a_ringing_output_just_inside_and_outside_the_hold(tmp_path, amplitude, settles):
    # a ring of the given amplitude every 0.5 ns through the down edge's hold; the final value
    # is the last sample's, so the drift is twice the amplitude
    ring = [(t, LOW + amplitude * MV * (-1) ** k)
            for k, t in enumerate(np.arange(END - 12e-9, END + 1e-12, 0.5e-9))]
    output = outp(extra=ring)
    if settles:
        figures(tmp_path, output=output)
    else:
        with pytest.raises(SimulationError, match="the down edge: OUTP does not settle"):
            figures(tmp_path, output=output)


def test_an_output_that_rings_for_the_whole_record_is_an_error(tmp_path):
    ring = [(t, HIGH + 3 * MV * (-1) ** k)
            for k, t in enumerate(np.arange(middle(UP) + 1e-9, DOWN - 0.5e-9, 1e-9))]
    with pytest.raises(SimulationError, match="the up edge: OUTP does not settle"):
        figures(tmp_path, output=outp(extra=ring))


def test_an_output_moving_before_the_first_edge_is_an_error(tmp_path):
    # 2 mV low at time zero, and on the code's level at the up edge
    with pytest.raises(SimulationError, match="before the up edge: OUTP does not settle"):
        figures(tmp_path, output=outp(start=LOW - 2 * MV))


def test_an_output_that_does_not_come_back_is_an_error(tmp_path):
    with pytest.raises(SimulationError, match="OUTP ends 0.600 mV away from where it started"):
        figures(tmp_path, output=outp(end=LOW + 0.6 * MV))


@pytest.mark.parametrize("step, passes", [(0.49, False), (0.51, True), (1.49, True),
                                          (1.51, False)])
def test_a_step_just_inside_and_outside_one_lsb_of_dnl(tmp_path, step, passes):
    output = outp(high=LOW + step * 5 * MV)
    if passes:
        assert figures(tmp_path, output=output)["step_lsb"] == pytest.approx(step, abs=1e-9)
    else:
        with pytest.raises(SimulationError, match=f"the up edge: OUTP steps {step:.3f} LSB"):
            figures(tmp_path, output=output)


def test_an_output_that_ignores_the_code_is_an_error(tmp_path):
    with pytest.raises(SimulationError, match="the up edge: OUTP steps 0.000 LSB"):
        figures(tmp_path, output=outp(high=LOW))


@pytest.mark.parametrize("low, passes", [(147.2, False), (147.3, True), (162.7, True),
                                         (162.8, False)])
def test_code_31_just_inside_and_outside_the_full_scale_range(tmp_path, low, passes):
    output = outp(low=low * MV, high=(low + 5) * MV)
    if passes:
        assert figures(tmp_path, output=output)["outp_mv_down"] == pytest.approx(low, abs=1e-9)
    else:
        with pytest.raises(SimulationError, match="before the up edge: OUTP is at .* outside "
                                                  "147.25 to 162.75 mV"):
            figures(tmp_path, output=output)


def test_code_32_outside_the_full_scale_range_is_an_error(tmp_path):
    # a 1.3 LSB step from the top of code 31's range
    output = outp(low=162.5 * MV, high=169 * MV)
    with pytest.raises(SimulationError, match="the up edge: OUTP ends at 169.000 mV, outside "
                                              "152.00 to 168.00 mV"):
        figures(tmp_path, output=output)


def test_a_record_short_of_the_hold_is_an_error(tmp_path):
    with pytest.raises(SimulationError, match="the down edge: the record ends 9.95 ns after"):
        figures(tmp_path, output=outp(fall=2e-9), end=DOWN + 10e-9)


def test_a_record_that_starts_at_the_first_edge_is_an_error(tmp_path):
    path = write(tmp_path / "settle.txt")
    lines = path.read_text().splitlines()
    kept = [line for line in lines[1:] if float(line.split()[0]) > 1.25e-9]
    path.write_text("\n".join([lines[0], *kept]) + "\n")
    with pytest.raises(SimulationError, match="the record starts 0.75 ns before the first D edge"):
        settle.figures(path, CARRY)


def test_a_missing_gate_crossing_is_an_error(tmp_path):
    columns = waves()
    columns["v(xdac.gn5)"] = [(0, 0)]
    columns["v(xdac.gp5)"] = [(0, VDD)]
    with pytest.raises(SimulationError, match="the up edge: xdac.gp5 and xdac.gn5 do not cross"):
        settle.figures(write(tmp_path / "settle.txt", columns), CARRY)


@pytest.mark.parametrize("skew, passes", [(9e-12, True), (11e-12, False)])
def test_a_d_pin_just_inside_and_outside_the_skew(tmp_path, skew, passes):
    if passes:
        figures(tmp_path, skews={2: skew})
    else:
        with pytest.raises(SimulationError, match="D2 switches 11 ps away from D5"):
            figures(tmp_path, skews={2: skew})


@pytest.mark.parametrize("bit, message", [(3, "D3 crosses VDD/2 0 times"),
                                          (5, "D5 crosses VDD/2 0 times")])
def test_a_stuck_d_pin_is_an_error(tmp_path, bit, message):
    with pytest.raises(SimulationError, match=message):
        figures(tmp_path, stuck=(bit,))


def test_the_carry_in_the_wrong_order_is_an_error(tmp_path):
    columns = waves()
    columns["v(d5)"] = [(t, VDD - v) for t, v in columns["v(d5)"]]
    with pytest.raises(SimulationError, match="D5 crosses VDD/2 2 times, where the bench raises"):
        settle.figures(write(tmp_path / "settle.txt", columns), CARRY)


def garble(path, line, change):
    lines = path.read_text().splitlines()
    lines[line] = " ".join(change(lines[line].split()))
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("change, message", [
    (lambda fields: [*fields[:8], "1.5e-1x", *fields[9:]], "not a number"),
    (lambda fields: fields[:-1], "fields where"),
    (lambda fields: [*fields[:8], "nan", *fields[9:]], "outp is nan"),
    (lambda fields: ["0", *fields[1:]], "time does not rise")])
def test_a_broken_row_is_an_error(tmp_path, change, message):
    path = write(tmp_path / "settle.txt")
    garble(path, 300, change)
    with pytest.raises(SimulationError, match=message):
        settle.figures(path, CARRY)


def test_a_missing_file_is_an_error(tmp_path):
    with pytest.raises(SimulationError, match="cannot read the settle waveforms"):
        settle.figures(tmp_path / "settle.txt", CARRY)


@pytest.mark.parametrize("column", ["v(outp)", "v(xdac.gn5)", "v(d4)"])
def test_a_missing_column_is_an_error(tmp_path, column):
    path = write(tmp_path / "settle.txt", drop=(column,))
    bare = column[2:-1]
    with pytest.raises(SimulationError, match=f"no column {bare}"):
        settle.figures(path, CARRY)


def test_an_empty_file_is_an_error(tmp_path):
    path = tmp_path / "settle.txt"
    path.write_text("")
    with pytest.raises(SimulationError, match="holds no header and rows"):
        settle.figures(path, CARRY)


# COMMAND
def test_command_prints_every_figure(tmp_path):
    write(tmp_path / "settle.txt")
    result = subprocess.run([sys.executable, "benches/settle_post.py"], cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 2 * 5 + 4
    assert "settle_ns = 6.000" in lines
    assert "settle_edge = 2" in lines


def test_command_fails_on_an_error(tmp_path):
    result = subprocess.run([sys.executable, "benches/settle_post.py",
                             str(tmp_path / "settle.txt")],
                            cwd=ROOT, capture_output=True, text=True)
    assert (result.returncode, result.stdout) == (1, "")
    assert "cannot read" in result.stderr


# NGSPICE
PIN = 1e-12
STAND_IN = """
.subckt idac6 vdd vss iref d0 d1 d2 d3 d4 d5 outp outn
Rref vdd iref 600k
Bcode code vss V = (v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3) + 16*v(d4) + 32*v(d5))/v(vdd)
Bp vdd outp I = {current}
Bn vdd outn I = 1u*(63 - v(code))
Cpin outp vss {pin}
Bgp sp vss V = v(vdd) - v(d5)
Rgp sp gp5 1k
Cgp gp5 vss 100f
Bgn sn vss V = v(d5)
Rgn sn gn5 1k
Cgn gn5 vss 100f
.ends
"""


def stand_in(current="1u*v(code)"):
    return STAND_IN.replace("{current}", current).replace("{pin}", f"{PIN:g}")


def run_deck(tmp_path, cells):
    """The bench as signoff would take it, with a stand-in macro in place of the extracted one."""
    kit = kits.load()
    deck = DECK.read_text().splitlines()
    end = max(index for index, line in enumerate(deck) if line.strip().lower() == ".end")
    deck[end:end] = cells.strip().splitlines()
    (tmp_path / "settle.sp").write_text("\n".join(deck) + "\n")
    shutil.copy(kit.path("ngspice") / ".spiceinit", tmp_path / ".spiceinit")
    environment = {**os.environ, "PDK_ROOT": str(kit.root.parent), "PDK": kit.name,
                   "OMP_NUM_THREADS": "1"}
    result = subprocess.run(["ngspice", "-b", "settle.sp"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=300)
    spice.parse(result.returncode, result.stdout, result.stderr, [], "settle bench")


def test_figures_agree_with_a_hand_calculation_on_the_bench(tmp_path):
    # The stand-in steps its OUTP current by 1 uA as the D pins switch, into its own 1 pF beside
    # the bench's 5 kOhm and 1 pF, so OUTP moves 5 mV with a time constant of 10 ns and enters the
    # 2.5 mV band 10 ns ln(5 / 2.5) = 6.93 ns after the D edge, on both edges. The load receives
    # 1 pF times 5 mV, 5 fC, less than an ideal step on the way up and as much more on the way
    # down. The gates follow D5 and its complement through 100 ps, so they cross at VDD/2.
    run_deck(tmp_path, stand_in())
    values = settle.figures(tmp_path / "settle.txt", CARRY)
    resistance, capacitance = CARRY.load
    tau = resistance * (capacitance + PIN)
    hand = tau * math.log(5 / 2.5) * 1e9
    assert 6.9 < hand < 7.0
    assert values["settle_ns_up"] == pytest.approx(hand, abs=0.1)
    assert values["settle_ns_down"] == pytest.approx(hand, abs=0.1)
    assert values["glitch_fc_up"] == pytest.approx(-5, abs=0.1)
    assert values["glitch_fc_down"] == pytest.approx(5, abs=0.1)
    assert values["cross_mv"] == pytest.approx(600, abs=1)
    assert values["step_lsb"] == pytest.approx(1, abs=1e-3)


def test_a_macro_that_ignores_the_code_fails_on_the_bench(tmp_path):
    run_deck(tmp_path, stand_in("31u"))
    with pytest.raises(SimulationError, match="the up edge: OUTP steps 0.000 LSB"):
        settle.figures(tmp_path / "settle.txt", CARRY)
