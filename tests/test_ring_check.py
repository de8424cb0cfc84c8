import klayout.db as db
import pytest

from santile import kit as kits
from santile.errors import KitError
from santile.rules.ring import check_ring, main

OUTER = db.Box(0, 0, 3000, 3000)
INNER = db.Box(780, 780, 2220, 2220)
NETS = {"ptap": "VSS", "ntap": "VDD"}


def ring_shapes(kind):
    band = db.Region(OUTER) - db.Region(INNER)
    contacts = db.Region()
    for x, y in ([(x, y) for x in (310, 1000, 1700, 2530) for y in (310, 2530)]
                 + [(x, y) for x in (310, 2530) for y in (1000, 1700)]):
        contacts.insert(db.Box(x, y, x + 160, y + 160))

    shapes = {"Activ": band, "Metal1": band.dup(), "Cont": contacts}
    if kind == "ptap":
        shapes["pSD"] = band.sized(30)
    else:
        shapes["NWell"] = db.Region(OUTER.enlarged(240, 240))
    return shapes


def write_gds(path, kit, shapes, labels):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ring")
    for name, region in shapes.items():
        cell.shapes(layout.layer(*kit.layer(name))).insert(region)
    texts = cell.shapes(layout.layer(*kit.layer("Metal1.text")))
    for text, x, y in labels:
        texts.insert(db.Text(text, db.Trans(x, y)))
    layout.write(str(path))
    return path


@pytest.fixture
def ring_gds(tmp_path, kit):
    def build(kind="ptap", change=None, labels=None):
        shapes = ring_shapes(kind)
        if change:
            change(shapes)
        if labels is None:
            labels = [(NETS[kind], 1500, 390)]
        return write_gds(tmp_path / f"{kind}.gds", kit, shapes, labels)
    return build


# GOOD RINGS
@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_good_ring(ring_gds, kit, kind):
    assert check_ring(ring_gds(kind), "ring", kind, NETS[kind], kit) == []


# FAULTS
def diffusion_gap(shapes):
    shapes["Activ"] -= db.Region(db.Box(1500, 0, 1505, 780))


def metal_in_two(shapes):
    shapes["Metal1"] -= db.Region(db.Box(0, 1400, 3000, 1405))


def contact_off_diffusion(shapes):
    shapes["Metal1"].insert(db.Box(780, 1400, 1560, 1560))
    shapes["Cont"].insert(db.Box(1400, 1400, 1560, 1560))


def gate_poly(shapes):
    shapes["GatPoly"] = db.Region(db.Box(1400, 1400, 1530, 1600))


def well_short(shapes):
    shapes["NWell"] = db.Region(db.Box(-240, -240, 3240, 2000))


def no_implant(shapes):
    del shapes["pSD"]


@pytest.mark.parametrize("kind, change, labels, words", [
    pytest.param("ptap", diffusion_gap, None, "0 openings", id="diffusion gap"),
    pytest.param("ptap", metal_in_two, None, "2 Metal1 pieces", id="metal in two"),
    pytest.param("ptap", contact_off_diffusion, None, "off the tap diffusion", id="contact off"),
    pytest.param("ptap", None, [], "labels nothing", id="no label"),
    pytest.param("ptap", None, [("VDD", 1500, 390)], "['VDD']", id="wrong label"),
    pytest.param("ptap", None, [("VSS", 1500, 390), ("OUT", 1500, 2610)], "['OUT', 'VSS']",
                 id="extra label"),
    pytest.param("ptap", None, [("VSS", 1500, 1500)], "not on the ring's Metal1",
                 id="label off metal"),
    pytest.param("ptap", gate_poly, None, "gate poly", id="gate poly"),
    pytest.param("ntap", well_short, None, "outside NWell", id="ntap outside well"),
    pytest.param("ptap", no_implant, None, "lacks pSD", id="ptap without pSD"),
])
def test_faulty_ring(ring_gds, kit, kind, change, labels, words):
    problems = check_ring(ring_gds(kind, change, labels), "ring", kind, NETS[kind], kit)
    assert any(words in problem for problem in problems), problems


# UNREADABLE INPUT
def test_missing_file(tmp_path, kit):
    path = tmp_path / "absent.gds"
    with pytest.raises(FileNotFoundError):
        check_ring(path, "ring", "ptap", "VSS", kit)
    assert main([str(path), "ring", "ptap", "VSS"]) == 2


def test_garbled_file(tmp_path, kit):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a layout\n")
    with pytest.raises(ValueError):
        check_ring(path, "ring", "ptap", "VSS", kit)
    assert main([str(path), "ring", "ptap", "VSS"]) == 2


def test_unknown_cell(ring_gds, kit):
    with pytest.raises(ValueError, match="no cell other"):
        check_ring(ring_gds(), "other", "ptap", "VSS", kit)


# EXIT CODES
def test_main_exit_codes(ring_gds, capsys):
    good = str(ring_gds("ntap"))
    assert main([good, "ring", "ntap", "VDD"]) == 0
    assert main([good, "ring", "ntap", "VSS"]) == 1
    assert "FAIL" in capsys.readouterr().out
    assert main([good, "other", "ntap", "VDD"]) == 2


def test_main_without_kit(ring_gds, monkeypatch):
    good = str(ring_gds())
    monkeypatch.delenv("PDK_ROOT")
    kits.load.cache_clear()
    assert main([good, "ring", "ptap", "VSS"]) == 2
