import pytest

from santile.errors import ParameterError
from santile.idac6 import DRIVER_FINGER, DRIVER_WIRING, drivers
from santile.layout.devices import check_mos


# FINGERS
@pytest.mark.parametrize("width, count", [(0.15, 1), (2.4, 1), (4.8, 2), (10.2, 5)])
def test_fewest_fingers_within_the_limit(width, count):
    assert drivers.fingers(width) == count


def test_just_past_the_widest_finger():
    count = drivers.fingers(2.405)
    assert count > 1 and 2.405 / count <= DRIVER_FINGER


@pytest.mark.parametrize("width, words", [
    pytest.param(0.1234, "grid steps", id="off grid"),
    pytest.param(0.0, "grid steps", id="zero"),
    pytest.param(-0.3, "grid steps", id="negative"),
])
def test_bad_widths_fail(width, words):
    with pytest.raises(ParameterError, match=words):
        drivers.fingers(width)


# DEVICES
def test_each_stage_scales_with_its_bit_and_its_wiring():
    for bit in range(6):
        for device, (name, kind, width, drain, gate, source) in zip(drivers.driver_devices(bit),
                                                                    drivers.STAGES):
            wiring = DRIVER_WIRING["input" if name in drivers.INPUTS else "output"]
            assert device.size.w == pytest.approx(width * (2 ** bit + wiring))
            assert device.size.kind == kind and device.name == f"M{name}_{bit}"


def test_bit_nets_are_suffixed_and_rails_are_shared():
    devices = {device.name: device for device in drivers.driver_devices(3)}
    assert devices["MA0N_3"].nets() == {"D": "DN3", "G": "D3", "S": "VSS"}
    assert devices["MT0P_3"].nets() == {"D": "DB3", "G": "VSS", "S": "DN3"}
    assert (devices["MBP1_3"].bulk, devices["MBN1_3"].bulk) == ("VDD", "VSS")


def test_every_device_is_one_the_kit_draws(kit):
    for device in drivers.all_devices():
        check_mos(kit, device.size, device.name)
        assert device.size.w / device.size.ng <= DRIVER_FINGER + 1e-9


def test_outputs_cross_couple():
    devices = {device.name: device for device in drivers.driver_devices(0)}
    assert {devices["MAN2_0"].gate, devices["MAP1_0"].gate} == {"GN0"}
    assert {devices["MBN2_0"].gate, devices["MBP1_0"].gate} == {"GP0"}


@pytest.mark.parametrize("bit", [-1, 1.5, "2", True])
def test_bad_bit_fails(bit):
    with pytest.raises(ParameterError, match="bit must be a whole number"):
        drivers.driver_devices(bit)


def test_pins_in_symbol_order():
    assert drivers.pins(2) == ("VDD", "VSS", "D0", "D1", "GP0", "GP1", "GN0", "GN1")
