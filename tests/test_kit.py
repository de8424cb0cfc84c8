import shutil

import pytest

from santile import kit as kits
from santile.errors import KitError

NAME = "ihp-sg13g2"
PATHS = kits.KITS[NAME]


@pytest.fixture
def fake_root(tmp_path, kit):
    for key in ("tech_json", "layer_map", "layer_properties"):
        target = tmp_path / PATHS[key]
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(kit.path(key), target)
    return tmp_path


# LAYERS AND RULES
@pytest.mark.parametrize("name, expected", [
    ("Activ", (1, 0)),
    ("Metal1", (8, 0)),
    ("Metal1.pin", (8, 2)),
    ("Metal1.text", (8, 25)),
])
def test_layer(kit, name, expected):
    assert kit.layer(name) == expected


@pytest.mark.parametrize("name, expected", [("M1_a", 0.16), ("pmos_minL", 0.13), ("grid", 0.005)])
def test_rule(kit, name, expected):
    assert kit.rule(name) == pytest.approx(expected)


def test_unknown_rule(kit):
    with pytest.raises(KitError, match="Nothing_a"):
        kit.rule("Nothing_a")


def test_unknown_layer(kit):
    with pytest.raises(KitError, match="Nothing.drawing"):
        kit.layer("Nothing")


# FINDING THE KIT
def test_unknown_kit_fails_at_once(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="'nokit'"):
        kits.load("nokit")


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        kits.Kit(NAME)


def test_kit_not_installed(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="not installed"):
        kits.Kit(NAME)


@pytest.mark.parametrize("key", ["tech_json", "layer_map", "layer_properties"])
def test_kit_lacks_file(fake_root, key):
    path = fake_root / PATHS[key]
    path.unlink()
    with pytest.raises(KitError, match=f"lacks .*{path.name}"):
        kits.Kit(NAME, root=fake_root)


def test_copied_kit_reads(fake_root):
    kit = kits.Kit(NAME, root=fake_root)
    assert kit.layer("Activ") == (1, 0)
    assert kit.rule("M1_a") == pytest.approx(0.16)


# GARBLED FILES
GARBLED = [
    pytest.param("tech_json", "{techParams: [", "technology parameters", id="json not json"),
    pytest.param("tech_json", '{"libName": "SG13_dev"}', "techParams", id="json no techParams"),
    pytest.param("layer_properties", "<layer-properties><properties>", "layer properties",
                 id="properties not xml"),
    pytest.param("layer_map", "Metal1 NET,SPNET,PIN,LEFPIN,VIA 8\n", "four fields",
                 id="map three fields"),
    pytest.param("layer_map", "Metal1 NET,SPNET,PIN,LEFPIN,VIA 8 zero\n", "not integers",
                 id="map not integers"),
    pytest.param("layer_map", "Metal1 NET,SPNET,PIN,LEFPIN,VIA 9 0\n", "Metal1.drawing",
                 id="map disagrees"),
]


@pytest.mark.parametrize("key, text, message", GARBLED)
def test_garbled_file(fake_root, key, text, message):
    (fake_root / PATHS[key]).write_text(text)
    kit = kits.Kit(NAME, root=fake_root)

    with pytest.raises(KitError, match=message):
        if key == "tech_json":
            kit.rule("M1_a")
        else:
            kit.layer("Activ")


# VALUES
@pytest.mark.parametrize("value, expected", [
    ("0.13u", 0.13),
    ("10m", 10000.0),
    ("5n", 0.005),
    ("100", 100.0),
    (0.16, 0.16),
    (2, 2.0),
])
def test_parse_value(value, expected):
    assert kits.parse_value("rule", value) == pytest.approx(expected)


def test_parse_value_not_a_number():
    with pytest.raises(KitError, match="Odd_a.*'abc'"):
        kits.parse_value("Odd_a", "abc")
