from collections import Counter

import pytest
from schematics import ROOT, generator, symbol_pins, wired

from santile.idac6 import drivers

SCHEMATIC = ROOT / "xschem" / "idac6_drivers.sch"


@pytest.fixture(scope="module")
def schematic():
    return wired(SCHEMATIC)


def test_schematic_is_what_its_generator_types_out():
    assert SCHEMATIC.read_text() == generator("idac6_drivers").schematic()


def test_every_device_of_the_table_appears_once(schematic):
    devices, _ = schematic
    table = drivers.all_devices()
    assert len(table) == 84
    counts = Counter(device["name"] for device in devices)
    assert counts == Counter(device.name for device in table)


def test_devices_have_the_table_sizes(schematic):
    devices = {device["name"]: device for device in schematic[0]}
    for device in drivers.all_devices():
        size = device.size
        found = devices[device.name]
        assert found["symbol"] == f"sg13g2_pr/sg13_lv_{size.kind}.sym", device.name
        assert (found["w"], found["l"], found["ng"], found["m"], found["model"]) == (
            f"{size.w:g}u", f"{size.l:g}u", str(size.ng), "1", f"sg13_lv_{size.kind}"), device.name


def test_labels_sit_on_the_table_nets(schematic):
    devices = {device["name"]: device for device in schematic[0]}
    for device in drivers.all_devices():
        assert devices[device.name]["nets"] == {**device.nets(), "B": device.bulk}, device.name


def test_ports_and_symbol_pins_follow_the_port_order(schematic):
    _, ports = schematic
    assert ports == list(drivers.pins())
    assert list(symbol_pins(ROOT / "xschem" / "idac6_drivers.sym")) == list(drivers.pins())
