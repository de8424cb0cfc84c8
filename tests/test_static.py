import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from santile.analysis import spice
from santile.errors import SimulationError
from santile.measure import static

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "static.sp"
BITS = 6
UA = 1e-6
CODE = np.arange(64)


# SYNTHETIC SWEEPS
def write(path, outp=None, outn=None, idd=None, code=CODE):
    """A static sweep as ngspice writes it; currents in LSB of 1 uA, ideal where not given."""
    outp = CODE * 1.0 if outp is None else np.asarray(outp, float)
    outn = 63 - outp if outn is None else np.asarray(outn, float)
    idd = np.full(len(code), 65.0) if idd is None else np.asarray(idd, float)
    columns = [code, code, outp * UA, outn * UA, idd * UA]
    np.savetxt(path, np.column_stack(columns), fmt="%.8e",
               header="v-sweep v(code) ioutp ioutn idd", comments="")
    return path


def figures(tmp_path, **currents):
    return static.figures(write(tmp_path / "static.txt", **currents), BITS)


def shifted(code, lsb):
    outp = CODE * 1.0
    outp[code] += lsb
    return outp


def bowed(height):
    return CODE + height * np.minimum(CODE, 63 - CODE) / 31


# WORST CODE
@pytest.mark.parametrize("values, expected", [
    ({1: 0.5, 2: -0.7}, (2, -0.7)),
    ({1: -0.7, 2: 0.5}, (1, -0.7)),
    ({1: 0.5, 2: -0.5}, (1, 0.5)),
    ({1: 0.5, 2: -0.5 - 1e-9}, (2, -0.5 - 1e-9)),
    ({1: 0.5 + 1e-9, 2: -0.5}, (1, 0.5 + 1e-9)),
    ({1: 0.5, 2: -0.5 - 1e-13}, (1, 0.5)),
])
def test_worst_of_unequal_values_in_both_orders(values, expected):
    assert static.worst(values, 1e-12) == expected


# FIGURES
def test_ideal_dac(tmp_path):
    idd = np.full(64, 65.0)
    idd[17] = 66.5
    values = figures(tmp_path, idd=idd)
    assert values["dnl_max_lsb"] == pytest.approx(0, abs=1e-6)
    assert values["full_scale_ua"] == pytest.approx(64, abs=1e-6)
    assert values["idd_max_ua"] == pytest.approx(66.5, abs=1e-6)
    assert values["sum_departure_lsb"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("step", [0.49, 0.51])
def test_dnl_just_under_and_past_half_an_lsb(tmp_path, step):
    # code 30 stands step high, so DNL is +step at 30 and -step at 31; the tie goes to 30
    values = figures(tmp_path, outp=shifted(30, step))
    assert values["dnl_max_lsb"] == pytest.approx(step, abs=1e-6)
    assert values["dnl_code"] == 30


@pytest.mark.parametrize("height", [0.49, 0.51])
def test_inl_just_under_and_past_half_an_lsb(tmp_path, height):
    values = figures(tmp_path, outp=bowed(height))
    assert values["inl_max_lsb"] == pytest.approx(height, abs=1e-6)
    assert values["inl_code"] == 31
    assert values["dnl_max_lsb"] == pytest.approx(height / 31, abs=1e-6)


def test_worst_codes_at_the_first_end(tmp_path):
    # code 1 jumps 0.3 LSB high and the rest creep back to code 63
    outp = CODE + np.where(CODE == 0, 0, 0.3 - 0.3 * (CODE - 1) / 62)
    values = figures(tmp_path, outp=outp)
    assert (values["dnl_code"], values["inl_code"]) == (1, 1)
    assert values["dnl_max_lsb"] == pytest.approx(0.3, abs=1e-6)
    assert values["inl_max_lsb"] == pytest.approx(0.3, abs=1e-6)


def test_worst_codes_at_the_last_end(tmp_path):
    # codes 1 to 62 sag to 0.3 LSB low and code 63 jumps back
    outp = CODE - np.where(CODE == 63, 0, 0.3 * CODE / 62)
    values = figures(tmp_path, outp=outp)
    assert (values["dnl_code"], values["inl_code"]) == (63, 62)
    assert values["dnl_max_lsb"] == pytest.approx(0.3, abs=1e-6)
    assert values["inl_max_lsb"] == pytest.approx(0.3, abs=1e-6)


def test_sum_departure_takes_the_worst_code(tmp_path):
    outn = 63.0 - CODE
    outn[10] += 0.2
    outn[50] -= 0.3
    values = figures(tmp_path, outn=outn)
    assert values["sum_departure_lsb"] == pytest.approx(0.3, abs=1e-6)


# ERRORS
def edit(path, code, change):
    lines = path.read_text().splitlines()
    change(lines, code + 1)
    path.write_text("\n".join(lines) + "\n")
    return path


def set_field(column, text):
    def change(lines, line):
        fields = lines[line].split()
        fields[column] = text
        lines[line] = " ".join(fields)
    return change


@pytest.mark.parametrize("bits", [5, 7])
def test_another_bit_count_reads_its_own_codes(tmp_path, bits):
    codes = np.arange(2 ** bits)
    outp = codes * 1.0
    outp[3] += 0.3
    path = write(tmp_path / "static.txt", outp=outp, outn=codes[-1] - outp, code=codes)
    values = static.figures(path, bits)
    assert values["full_scale_ua"] == pytest.approx(2 ** bits, abs=1e-6)
    # code 3 stands 0.3 LSB high, so DNL is +0.3 at 3 and -0.3 at 4; the tie goes to 3
    assert (values["dnl_code"], values["dnl_max_lsb"]) == (3, pytest.approx(0.3, abs=1e-6))


@pytest.mark.parametrize("bits, message", [(5, "code 32 lies outside 0 to 31"),
                                           (7, "codes 64, 65, 66, 67, 68 and more are missing")])
def test_a_sweep_of_another_bit_count_is_an_error(tmp_path, bits, message):
    with pytest.raises(SimulationError, match=message):
        static.figures(write(tmp_path / "static.txt"), bits)


def test_a_reversed_dac_is_an_error(tmp_path):
    with pytest.raises(SimulationError, match="endpoint LSB is not positive"):
        figures(tmp_path, outp=63.0 - CODE, outn=CODE * 1.0)


@pytest.mark.parametrize("code, message", [
    (np.delete(CODE, 17), "code 17 is missing"),
    (np.where(CODE == 18, 17, CODE), "code 17 stands 2 times"),
    (np.where(CODE == 20, 21, np.where(CODE == 21, 20, CODE)), "code 21 stands where code 20"),
    (np.where(CODE == 5, 5.01, CODE), "code 5.01 is not a whole number"),
    (np.where(CODE == 63, 64, CODE), "code 64 lies outside")])
def test_a_wrong_code_is_an_error(tmp_path, code, message):
    path = write(tmp_path / "static.txt", outp=np.resize(CODE * 1.0, len(code)), code=code)
    with pytest.raises(SimulationError, match=message):
        static.figures(path, BITS)


@pytest.mark.parametrize("change, message", [
    (set_field(2, "2.0e-5x"), "ioutp is '2.0e-5x', not a number"),
    (set_field(3, "nan"), "ioutn is nan"),
    (set_field(4, "inf"), "idd is inf"),
    (lambda lines, line: lines.__setitem__(line, " ".join(lines[line].split()[:-1])),
     "4 fields where the header names 5")])
def test_a_broken_row_is_an_error(tmp_path, change, message):
    path = edit(write(tmp_path / "static.txt"), 20, change)
    with pytest.raises(SimulationError, match=message):
        static.figures(path, BITS)


def test_a_missing_column_is_an_error(tmp_path):
    path = write(tmp_path / "static.txt")
    path.write_text(path.read_text().replace("idd", "isup", 1))
    with pytest.raises(SimulationError, match="no column idd"):
        static.figures(path, BITS)


def test_a_missing_file_is_an_error(tmp_path):
    with pytest.raises(SimulationError, match="cannot read the static sweep"):
        static.figures(tmp_path / "static.txt", BITS)


# COMMAND
def test_command_prints_every_figure(tmp_path):
    write(tmp_path / "static.txt", outp=shifted(30, 0.49))
    result = subprocess.run([sys.executable, "benches/static_post.py"], cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "dnl_max_lsb = 0.4900", "dnl_code = 30", "inl_max_lsb = 0.4900", "inl_code = 30",
        "full_scale_ua = 64.0000", "idd_max_ua = 65.0000", "sum_departure_lsb = 0.0000"]


def test_command_fails_on_an_error(tmp_path):
    result = subprocess.run([sys.executable, "benches/static_post.py", str(tmp_path / "none.txt")],
                            cwd=ROOT, capture_output=True, text=True)
    assert (result.returncode, result.stdout) == (1, "")
    assert "cannot read" in result.stderr


# NGSPICE
BITS_UA = (1, 2, 5, 8, 16, 32)      # one unit of bit 2 doubled


def stand_in():
    lines = [".subckt idac6 vdd vss iref d0 d1 d2 d3 d4 d5 outp outn", "Rref iref vss 100k"]
    for bit, current in enumerate(BITS_UA):
        lines += [f"Bp{bit} vdd outp I = v(d{bit}) > 0.6 ? {current}u : 0",
                  f"Bn{bit} vdd outn I = v(d{bit}) > 0.6 ? 0 : {current}u"]
    return [*lines, ".ends"]


def test_figures_agree_with_hand_values_on_the_bench(tmp_path):
    executable = shutil.which("ngspice")
    assert executable, "ngspice is not on PATH"
    lines = DECK.read_text().splitlines()
    kept = [line for line in lines if not line.lower().startswith(".lib")]
    assert len(kept) < len(lines), "the bench has no .lib line to drop"
    control = kept.index(".control")
    deck = [*kept[:control], *stand_in(), *kept[control:]]
    (tmp_path / "static.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run([executable, "-b", "static.sp"], cwd=tmp_path,
                            env={**os.environ, "OMP_NUM_THREADS": "1"},
                            capture_output=True, text=True, timeout=120)
    spice.parse(result.returncode, result.stdout, result.stderr, [], "static bench")

    path = tmp_path / "static.txt"
    values = static.figures(path, BITS)
    _, dnl, inl = static.linearity(static.read_sweep(path, BITS)["ioutp"], path)
    # by hand: I(k) is k uA plus 1 uA while bit 2 is set, so I(3) = 3, I(4) = 5, I(7) = I(8) = 8,
    # I(59) = 59 and I(63) = 64 uA
    lsb = 64 / 63
    assert dnl[4] == pytest.approx((5 - 3) / lsb - 1, abs=1e-3)         # 0.96875
    assert dnl[8] == pytest.approx((8 - 8) / lsb - 1, abs=1e-3)         # -1, and at 16 to 56
    assert inl[4] == pytest.approx((5 - 4 * lsb) / lsb, abs=1e-3)           # 0.921875
    assert inl[59] == pytest.approx((59 - 59 * lsb) / lsb, abs=1e-3)        # -0.921875
    assert values["dnl_max_lsb"] == pytest.approx(1, abs=1e-3)
    assert values["dnl_code"] == 8
    assert values["inl_max_lsb"] == pytest.approx(59 / 64, abs=1e-3)
    assert values["inl_code"] == 4
    assert values["full_scale_ua"] == pytest.approx(64 / 63 * 64, abs=1e-3)
    assert values["idd_max_ua"] == pytest.approx(64, abs=1e-3)
    assert values["sum_departure_lsb"] == pytest.approx(0, abs=1e-3)
