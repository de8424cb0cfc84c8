import json
import os
import subprocess
import sys
from pathlib import Path

import pytest
from copies import patched_copy
from schematics import wired

from santile import idac6
from santile.geometry import to_dbu
from santile.rules.loader import load_cell, region

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"
KLAYOUT_PATH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"

FULL = {"M1": idac6.SOURCE.w, "M2": idac6.CASCODE.w}
HALVED = {"M1": 0.35, "M2": 1.05}


def copy(folder, patch=None):
    return patched_copy(folder, patch)


def drawn_units(folder):
    """The array drawn from the copy in folder: its GDS and every placed unit."""
    out = folder / "out"
    temporary = folder / "klayout_tmp"
    temporary.mkdir()
    environment = dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_PATH), TMPDIR=str(temporary))
    result = subprocess.run(["klayout", "-zz", "-r", str(CASES / "array_units.py"),
                             "-rd", f"root={folder}", "-rd", f"out={out}"],
                            capture_output=True, text=True, env=environment, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    units = json.loads((out / "units.json").read_text())
    return out / "idac6_array.gds", {(unit["row"], unit["column"]): unit for unit in units}


def generated_widths(folder):
    """Device widths of the schematic that the copy's generator types out, with the MSB's
    devices apart: each M2 draining on B5, and the M1 on its source."""
    schematic = folder / "xschem" / "idac6_array.sch"
    committed = schematic.read_text()
    subprocess.run([sys.executable, "xschem/idac6_array.py"], cwd=folder, check=True)
    assert schematic.read_text() == committed, "the schematic is not what its generator writes"
    devices, _ = wired(schematic)
    cascodes = [device for device in devices if device["nets"]["D"] == "B5"]
    sources = [device for device in devices
               if device["nets"]["D"] in {cascode["nets"]["S"] for cascode in cascodes}]
    msb = {device["name"] for device in cascodes + sources}
    widths = {"msb": {}, "rest": {}}
    for device in devices:
        group = widths["msb" if device["name"] in msb else "rest"]
        group.setdefault(device["name"][:2], set()).add(device["w"])
    return len(cascodes), len(sources), widths


@pytest.fixture(scope="module")
def healthy(tmp_path_factory):
    return copy(tmp_path_factory.mktemp("healthy"))


@pytest.fixture(scope="module")
def halved(tmp_path_factory):
    return copy(tmp_path_factory.mktemp("halved_msb"), "halved_msb.patch")


# HALVED MSB
def test_patch_starts_as_a_deliberate_test_bug():
    assert (FAULTS / "halved_msb.patch").read_text().startswith("# Deliberate test bug:")


def test_unpatched_schematic_gives_the_msb_full_widths(healthy):
    cascodes, sources, widths = generated_widths(healthy)
    assert (cascodes, sources) == (32, 32)
    for group in ("msb", "rest"):
        assert widths[group] == {role: {f"{w:g}u"} for role, w in FULL.items()}


def test_patched_schematic_halves_the_msb_alone(halved):
    cascodes, sources, widths = generated_widths(halved)
    assert (cascodes, sources) == (32, 32)
    assert widths["msb"] == {role: {f"{w:g}u"} for role, w in HALVED.items()}
    assert widths["rest"] == {role: {f"{w:g}u"} for role, w in FULL.items()}


def test_patched_layout_halves_the_msb_in_the_same_sites(healthy, halved, kit):
    _, before = drawn_units(healthy)
    gds, after = drawn_units(halved)
    assert sorted(after) == sorted(before)
    assert sum(unit["label"] == "B5" for unit in after.values()) == 64

    layout, cell = load_cell(gds, "idac6_array")
    activ = {(box.left, box.bottom, box.right, box.top)
             for box in (polygon.bbox() for polygon in region(layout, cell, kit, "Activ").each())}
    for site, unit in after.items():
        role = "M1" if site[0] % 2 == 0 else "M2"
        width = HALVED[role] if unit["label"] == "B5" else FULL[role]
        left, bottom, right, top = unit["activ"]
        old_left, old_bottom, old_right, _ = before[site]["activ"]
        assert unit["w"] == pytest.approx(width), site
        assert (left, bottom, right) == (old_left, old_bottom, old_right), site
        assert top - bottom == to_dbu(width), site
        assert tuple(unit["activ"]) in activ, f"no Activ of {site} in {gds}"


# BUFFER PAIR AT THE LEAST SIZE
def test_buffer_pair_patch_is_what_the_generator_writes(tmp_path):
    """The patched sizes give the patched schematic, so the fault changes schematic and layout
    alike, and every pair device in it is at the kit's least size."""
    folder = copy(tmp_path / "copy", "buffer_pair_min.patch")
    first = (FAULTS / "buffer_pair_min.patch").read_text().splitlines()[0]
    assert first.startswith("# Deliberate test bug")
    schematic = folder / "xschem" / "r2r6_buffer.sch"
    patched = schematic.read_text()
    subprocess.run([sys.executable, "xschem/r2r6_buffer.py"], cwd=folder, check=True)
    assert schematic.read_text() == patched, "the schematic is not what its generator writes"
    devices, _ = wired(schematic)
    pair = [device for device in devices if device["name"].startswith(("MP1", "MP2"))]
    assert len(pair) == 8
    assert {(device["w"], device["l"]) for device in pair} == {("0.15u", "0.13u")}
