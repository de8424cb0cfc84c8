"""The buffer bench on a two-pole stand-in whose figures follow by hand, and its post's reading."""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from santile import kit as kits
from santile.errors import SimulationError
from santile.measure import amplifier
from santile.r2r6 import benches

ROOT = Path(__file__).resolve().parent.parent
GAIN = 1000.0
POLE1 = 10e3                    # Hz
SUPPLY = 9e-6                   # A of the stand-in's own, beside the 1 uA of IREF
FIRST = 1e3                     # Hz, the sweep's first point


# HAND FIGURES OF THE STAND-IN
def loop(frequency, pole2):
    s = 2j * math.pi * frequency
    return GAIN / ((1 + s / (2 * math.pi * POLE1)) * (1 + s / (2 * math.pi * pole2)))


def unity(pole2):
    low, high = POLE1, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle, pole2)) > 1 else (low, middle)
    return low


def margin(pole2):
    return 180 + math.degrees(np.angle(loop(unity(pole2), pole2)))


def pole_for(margin_deg):
    """The second pole that gives the stand-in's loop this phase margin."""
    low, high = 1e5, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if margin(middle) < margin_deg else (low, middle)
    return low


def closed_loop(pole2):
    """Natural frequency (rad/s), damping and DC gain of the follower, exactly second order."""
    a, b = 2 * math.pi * POLE1, 2 * math.pi * pole2
    natural = math.sqrt(a * b * (1 + GAIN))
    return natural, (a + b) / (2 * natural), GAIN / (1 + GAIN)


def step(time, pole2):
    """Unit step response of the follower, normalised to its final value."""
    natural, damping, _ = closed_loop(pole2)
    damped = natural * math.sqrt(1 - damping ** 2)
    phase = math.acos(damping)
    return 1 - np.exp(-damping * natural * time) * np.sin(damped * time + phase) / math.sqrt(1 - damping ** 2)


def hand_figures(pole2):
    natural, damping, dc = closed_loop(pole2)
    frequencies = np.logspace(3, 9, 200001)
    response = np.abs(1 / (1 + 1 / loop(frequencies, pole2)))
    three_db = frequencies[np.argmax(response < response[0] / math.sqrt(2))]
    time = np.linspace(0, 500e-9, 500001)
    wave = step(time, pole2)
    settle_at = time[np.flatnonzero(np.abs(wave - 1) > 0.5)[-1]]
    ten, ninety = (time[np.argmax(wave >= level)] for level in (0.1, 0.9))
    return {"pm_deg": margin(pole2), "unity_mhz": unity(pole2) / 1e6,
            "gain_db": 20 * math.log10(abs(loop(FIRST, pole2))),
            "bandwidth_mhz": three_db / 1e6,
            "overshoot_pct": 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2)),
            "settle_ns": settle_at * 1e9, "slew_v_per_us": 0.8 * 0.32 * dc / (ninety - ten) / 1e6,
            "zero_mv": -20 / (1 + GAIN), "supply_ua": 1e6 * SUPPLY + 1}


def run_bench(tmp_path, pole2):
    kit = kits.load()
    tmp_path.mkdir(parents=True, exist_ok=True)
    values = {"gm": "1m", "r1": f"{GAIN / 1e-3:.6e}", "c1": f"{1e-3 / (2 * math.pi * POLE1 * GAIN):.6e}",
              "c2": f"{1 / (2 * math.pi * pole2 * 1e3):.6e}", "rsupply": f"{1.2 / SUPPLY:.6e}"}
    cells = (ROOT / "tests" / "cases" / "buffer_two_pole.spice").read_text()
    for name, value in values.items():
        cells = cells.replace("{" + name + "}", value)
    deck = (ROOT / "benches" / "buffer.sp").read_text().splitlines()
    end = max(index for index, line in enumerate(deck) if line.strip().lower() == ".end")
    deck[end:end] = cells.splitlines()
    (tmp_path / "deck.sp").write_text("\n".join(deck) + "\n")
    shutil.copy(kit.path("ngspice") / ".spiceinit", tmp_path / ".spiceinit")
    environment = {**os.environ, "PDK_ROOT": str(kit.root.parent), "PDK": kit.name}
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    post = subprocess.run([sys.executable, str(ROOT / "benches" / "buffer_post.py"),
                           str(tmp_path / "steps.txt")], capture_output=True, text=True, timeout=60)
    assert post.returncode == 0, post.stderr
    figures = {}
    for line in post.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# BENCH AGAINST THE HAND FIGURES
# 45 degrees, and just under and just over the 60-degree row
@pytest.mark.parametrize("target", [45.0, 59.5, 60.5])
def test_buffer_bench_reads_a_two_pole_stand_in(tmp_path, target):
    pole2 = pole_for(target)
    hand = hand_figures(pole2)
    figures = run_bench(tmp_path, pole2)
    assert figures["pm_deg"] == pytest.approx(hand["pm_deg"], abs=0.3)
    assert (figures["pm_deg"] >= 60) == (target >= 60)
    for load in benches.LOADS:
        assert figures[f"pm_{load}_deg"] == pytest.approx(hand["pm_deg"], abs=0.3)
        assert figures[f"unity_{load}_mhz"] == pytest.approx(hand["unity_mhz"], rel=0.01)
        assert figures[f"gain_{load}_db"] == pytest.approx(hand["gain_db"], abs=0.02)
    assert figures["bandwidth_mhz"] == pytest.approx(hand["bandwidth_mhz"], rel=0.02)
    assert figures["overshoot_pct"] == pytest.approx(hand["overshoot_pct"], abs=0.5)
    assert figures["settle_ns"] == pytest.approx(hand["settle_ns"], abs=0.5)
    assert figures["slew_v_per_us"] == pytest.approx(hand["slew_v_per_us"], rel=0.02)
    assert figures["zero_mv"] == pytest.approx(hand["zero_mv"], abs=0.002)
    assert figures["supply_ua"] == pytest.approx(hand["supply_ua"], abs=0.01)


def test_overshoot_tells_45_from_60_degrees():
    low, high = (hand_figures(pole_for(target))["overshoot_pct"] for target in (45.0, 60.0))
    assert low > 2 * high


# POST
def response(frequency, gain_db, phase_deg):
    return frequency, np.asarray(gain_db, float), np.asarray(phase_deg, float)


def test_loop_figures_of_a_falling_gain():
    frequency = np.logspace(3, 9, 61)
    gain = 60 - 20 * np.log10(frequency / 1e3)
    figures = amplifier.loop_figures(frequency, gain, np.full(61, -80.0))
    assert figures["gain_db"] == pytest.approx(60.0)
    assert figures["unity_hz"] == pytest.approx(1e6, rel=1e-6)
    assert figures["margin_deg"] == pytest.approx(100.0)


def test_a_gain_that_never_crosses_fails():
    frequency = np.logspace(3, 9, 61)
    with pytest.raises(SimulationError, match="does not cross"):
        amplifier.loop_figures(frequency, np.full(61, 10.0), np.zeros(61))


def test_a_gain_that_crosses_twice_fails():
    frequency = np.logspace(3, 9, 7)
    with pytest.raises(SimulationError, match="crosses 3 times"):
        amplifier.loop_figures(frequency, np.array([20.0, 5, -5, 3, -3, -10, -20]), np.zeros(7))


def test_a_loop_of_the_wrong_sense_fails():
    frequency = np.logspace(3, 9, 61)
    gain = 60 - 20 * np.log10(frequency / 1e3)
    with pytest.raises(SimulationError, match="not negative feedback"):
        amplifier.loop_figures(frequency, gain, np.full(61, 180.0))


@pytest.mark.parametrize("values, pick, name", [({"low": 61.0, "high": 59.0}, min, "high"),
                                                ({"low": 59.0, "high": 61.0}, min, "low"),
                                                ({"low": 9.2, "high": 9.6}, max, "high"),
                                                ({"low": 9.6, "high": 9.2}, max, "low")])
def test_worst_of_unequal_values_in_both_orders(values, pick, name):
    assert benches.worst(values, pick) == (name, values[name])


def test_slew_of_a_falling_ramp():
    time = np.linspace(0, 100e-9, 1001)
    wave = np.clip(0.34 - 10e6 * (time - 10e-9), 0.02, 0.34)
    assert amplifier.slew_rate(time, wave, 0, 100e-9, 0.34, 0.02) == pytest.approx(10e6, rel=1e-3)


def test_a_step_that_never_arrives_has_no_slew():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(SimulationError, match="does not pass"):
        amplifier.slew_rate(time, np.full(1001, 0.02), 0, 100e-9, 0.02, 0.34)


def test_settling_just_inside_and_just_past_the_band():
    time = np.linspace(0, 500e-9, 5001)
    for excursion, settled in ((2.4e-3, True), (2.6e-3, False)):
        wave = np.full(5001, 0.185)
        wave[(time > 150e-9) & (time < 160e-9)] += excursion
        settle, _ = amplifier.settling(time, wave, 100e-9, 500e-9, benches.BAND)
        assert (settle == 0) == settled


def test_a_wave_still_ringing_at_the_end_has_no_settling():
    time = np.linspace(0, 500e-9, 5001)
    wave = 0.185 + 5e-3 * np.cos(2 * np.pi * 50e6 * time)
    with pytest.raises(SimulationError, match="still outside the band"):
        amplifier.settling(time, wave, 100e-9, 500e-9, benches.BAND)


def test_a_garbled_table_fails(tmp_path):
    path = tmp_path / "ac_low.txt"
    path.write_text(" frequency loop_db loop_deg closed_db\n 1e3 60 0 0\n 2e3 x 0 0\n")
    with pytest.raises(SimulationError, match="not a number"):
        amplifier.read_response(path, "ac response", ("loop_db", "loop_deg", "closed_db"))


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(SimulationError, match="cannot read"):
        benches.buffer_figures(tmp_path)


def test_an_operating_point_of_two_rows_fails(tmp_path):
    path = tmp_path / "op_low.txt"
    path.write_text(" input output supply load\n 0.02 0.02 1e-5 4e-6\n 0.02 0.02 1e-5 4e-6\n")
    with pytest.raises(SimulationError, match="not one"):
        benches.operating_point(path)


# OFFSET BENCH
# A follower of open-loop gain A whose non-inverting input sits V under INP:
# OUT - IN = -(IN + A V) / (1 + A)
FOLLOWER = """
.subckt r2r6_buffer VDD VSS IREF INP INN OUT
Vos INP shifted {offset}
Eout OUT VSS shifted INN {gain}
Riref VDD IREF 100k
.ends
"""


@pytest.mark.parametrize("offset, gain", [(2e-3, 1e6), (-3e-3, 1e6), (0.0, 100.0)])
def test_offset_bench_reads_a_known_follower(tmp_path, offset, gain):
    from test_benches import run_bench as run_deck_bench

    cells = FOLLOWER.replace("{offset}", f"{offset:g}").replace("{gain}", f"{gain:g}")
    values = run_deck_bench(tmp_path, "buffer_offset", cells, ["offset_mv", "zero_mv"])
    for name, level in (("offset_mv", 0.18), ("zero_mv", 0.02)):
        hand = -1000 * (level + gain * offset) / (1 + gain)
        assert values[name] == pytest.approx(hand, rel=1e-5)
