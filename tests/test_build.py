import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KLAYOUT_PATH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"


def build(tmp_path, lines):
    """Runs santile.build.main under KLayout with its cells made by the given lines."""
    cells = "\n".join("    " + line for line in lines)
    script = tmp_path / "script.py"
    script.write_text(f"""import sys
sys.path.insert(0, {str(ROOT)!r})
from santile import idac6
import santile.build as build
from santile.idac6 import array
from santile.layout import rings
from santile.layout.devices import MosSize


def cells(drawer):
{cells}


build.cells = cells
try:
    build.main({str(tmp_path / "out")!r})
except Exception as error:
    print("FAILED:", error)
    sys.exit(1)
""")
    environment = dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_PATH))
    return subprocess.run(["klayout", "-zz", "-r", str(script)], capture_output=True, text=True,
                          env=environment, timeout=120)


def test_sound_cells_are_written(tmp_path):
    result = build(tmp_path, ["unit, _ = array.unit_cell(drawer)",
                              "return [unit, rings.ring_cell(drawer, 'ring', 'ptap', (4.0, 2.0), 'VSS')]"])
    assert result.returncode == 0, result.stdout + result.stderr
    assert sorted(path.name for path in (tmp_path / "out").iterdir()) == ["idac6_unit.gds", "ring.gds"]


def test_nmos_is_placed(tmp_path):
    result = build(tmp_path, ["from santile.layout.devices import place_mos",
                              "cell = drawer.layout.create_cell('pair')",
                              "device = place_mos(drawer, cell, MosSize('nmos', 1.0, 0.5), 0, 0)",
                              "print('SOURCE', device.source.top, 'DRAIN', device.drain.top)",
                              "return [cell]"])
    assert result.returncode == 0, result.stdout + result.stderr
    words = result.stdout.split()
    assert float(words[words.index("SOURCE") + 1]) > float(words[words.index("DRAIN") + 1])


@pytest.mark.parametrize("body, words", [
    pytest.param("return [array.unit_cell(drawer, source=MosSize('pmos', 1.2, 0.125))[0]]",
                 ["M1 l", "minimum length of 0.13"], id="source length"),
    pytest.param("return [array.unit_cell(drawer, cascode=MosSize('pmos', 0.145, 2.0))[0]]",
                 ["M2 finger width", "minimum width of 0.15"], id="cascode width"),
    pytest.param("return [array.unit_cell(drawer, cascode=MosSize('pmos', "
                 "round(idac6.SOURCE.w - 0.1, 3), 2.0))[0]]",
                 ["M2 w", "M1 w"], id="cascode narrower than source"),
    pytest.param("return [rings.ring_cell(drawer, 'ring', 'ntap', (0.0, 2.0), 'VDD')]",
                 ["ring inner width", "greater than 0"], id="ring of zero inside"),
    pytest.param("return [rings.ring_cell(drawer, 'ring', 'ptap', (-1.0, 2.0), 'VSS')]",
                 ["ring inner width", "greater than 0"], id="ring of negative inside"),
])
def test_bad_size_fails_and_writes_nothing(tmp_path, body, words):
    result = build(tmp_path, ["good = rings.ring_cell(drawer, 'good', 'ptap', (4.0, 2.0), 'VSS')", body])
    assert result.returncode != 0
    for word in words:
        assert word in result.stdout
    assert not (tmp_path / "out").exists()
