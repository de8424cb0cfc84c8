"""The primitives' benches run on stand-in cells whose figure is known by hand, so that a
wrong sign, a factor or a swapped pin in a deck shows before signoff runs it."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from santile import kit as kits
from santile.analysis import spice
from santile.layout.primitives import PAIR_UNIT

ROOT = Path(__file__).resolve().parent.parent


def run_bench(tmp_path, bench, cells, expect):
    """The deck as signoff would take it, with the cells given here in place of the library's."""
    kit = kits.load()
    tmp_path.mkdir(parents=True, exist_ok=True)
    deck = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    end = max(index for index, line in enumerate(deck) if line.strip().lower() == ".end")
    deck[end:end] = cells.strip().splitlines()
    (tmp_path / "deck.sp").write_text("\n".join(deck) + "\n")
    shutil.copy(kit.path("ngspice") / ".spiceinit", tmp_path / ".spiceinit")
    environment = {**os.environ, "PDK_ROOT": str(kit.root.parent), "PDK": kit.name}
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=120)
    return spice.parse(result.returncode, result.stdout, result.stderr, expect, bench)


# MIRROR RATIO
IDEAL_MIRROR = """
.subckt current_mirror_1x4 VDD VSS IN OUT
Vsense VDD x 0
Rin x IN 100k
Fout VDD OUT Vsense {gain}
.ends
"""


@pytest.mark.parametrize("gain, error", [(4.04, 1.0), (3.96, -1.0), (8.0, 100.0)])
def test_mirror_ratio_of_a_known_gain(tmp_path, gain, error):
    values = run_bench(tmp_path, "mirror_ratio", IDEAL_MIRROR.replace("{gain}", f"{gain}"),
                       ["ratio_error_pct"])
    assert values["ratio_error_pct"] == pytest.approx(error, abs=1e-6)


# CASCODED MIRROR
IDEAL_CASCODED = """
.subckt cascoded_mirror_1x4 VDD VSS VBC IN OUT
Vsense VDD x 0
Rin x IN 100k
Fout VDD OUT Vsense 4.02
Rout VDD OUT {rout}
Rvbc VBC VSS 1e12
.ends
"""


@pytest.mark.parametrize("rout", [50e6, 200e6])
def test_cascoded_mirror_rout_of_a_known_resistor(tmp_path, rout):
    values = run_bench(tmp_path, "cascoded_mirror_rout", IDEAL_CASCODED.replace("{rout}", f"{rout:g}"),
                       ["rout_mohm", "ratio_error_pct"])
    assert values["rout_mohm"] == pytest.approx(rout / 1e6, rel=1e-6)
    # the resistor adds (VDD - OUT) / rout to the 4.02 uA of the source
    extra = (1.2 - 0.4) / rout / 4e-6 * 100
    assert values["ratio_error_pct"] == pytest.approx(0.5 + extra, abs=1e-3)


# PAIR OFFSET
PAIR = """
.subckt matched_pair_n VSS S GA GB DA DB
Va GA ga_in {shift_a}
Vb GB gb_in {shift_b}
XA DA ga_in S VSS sg13_lv_nmos w={w}u l={l}u ng=1 m=1
XB DB gb_in S VSS sg13_lv_nmos w={w}u l={l}u ng=1 m=1
.ends
"""


@pytest.mark.parametrize("shift_a, shift_b, offset_mv", [
    pytest.param(0.0, 0.0, 0.0, id="matched"),
    pytest.param(-2e-3, 0.0, -2.0, id="A gate 2 mV low"),
    pytest.param(0.0, -2e-3, 2.0, id="B gate 2 mV low"),
    pytest.param(0.0, -20e-3, 20.0, id="B gate 20 mV low"),
])
def test_pair_offset_of_a_known_gate_shift(tmp_path, shift_a, shift_b, offset_mv):
    # A source of 'shift' in series with a gate makes that device see GA + shift, so the two
    # currents balance when GB - GA = shift_a - shift_b
    cells = (PAIR.replace("{shift_a}", f"{-shift_a:g}").replace("{shift_b}", f"{-shift_b:g}")
             .replace("{w}", f"{PAIR_UNIT.w:g}").replace("{l}", f"{PAIR_UNIT.l:g}"))
    values = run_bench(tmp_path, "pair_offset", cells, ["offset_mv"])
    assert values["offset_mv"] == pytest.approx(offset_mv, abs=0.01)
