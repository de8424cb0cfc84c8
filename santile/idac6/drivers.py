"""The IDAC6 drivers: D[k] to the switch gates GP[k] and GN[k], which cross low."""

from dataclasses import dataclass

from santile import geometry
from santile.devices import MosSize
from santile.errors import ParameterError
from santile.idac6 import DRIVER_FINGER, DRIVER_LENGTH

BITS = 6

# STAGES OF ONE DRIVER
# GP = NOR(DT, GN) and GN = NOR(DB, GP): each gate rises only once the other has fallen, so both
# switches of the pair conduct through every edge. DT comes through a second inverter and DB
# through an always-on transmission gate, so the true and complement paths have equal delay.
STAGES = (
    # device, kind, width at bit 0 (um), drain, gate, source
    ("A0N", "nmos", 0.15, "DN", "D", "VSS"),
    ("A0P", "pmos", 0.3, "DN", "D", "VDD"),
    ("I0N", "nmos", 0.15, "DT", "DN", "VSS"),
    ("I0P", "pmos", 0.3, "DT", "DN", "VDD"),
    ("T0N", "nmos", 0.15, "DB", "VDD", "DN"),
    ("T0P", "pmos", 0.3, "DB", "VSS", "DN"),
    ("AN1", "nmos", 0.3, "GP", "DT", "VSS"),
    ("AN2", "nmos", 0.3, "GP", "GN", "VSS"),
    ("AP1", "pmos", 0.3, "AM", "GN", "VDD"),
    ("AP2", "pmos", 0.3, "GP", "DT", "AM"),
    ("BN1", "nmos", 0.3, "GN", "DB", "VSS"),
    ("BN2", "nmos", 0.3, "GN", "GP", "VSS"),
    ("BP1", "pmos", 0.3, "BM", "GP", "VDD"),
    ("BP2", "pmos", 0.3, "GN", "DB", "BM"),
)
SUPPLIES = ("VDD", "VSS")


@dataclass(frozen=True)
class Device:
    name: str
    bit: int
    size: MosSize
    drain: str
    gate: str
    source: str

    @property
    def bulk(self):
        return "VDD" if self.size.kind == "pmos" else "VSS"

    def nets(self):
        return {"D": self.drain, "G": self.gate, "S": self.source}


def pins(bits=BITS):
    """Port order of the schematic and the symbol."""
    return ("VDD", "VSS", *(f"D{bit}" for bit in range(bits)),
            *(f"GP{bit}" for bit in range(bits)), *(f"GN{bit}" for bit in range(bits)))


def bit_net(net, bit):
    return net if net in SUPPLIES else f"{net}{bit}"


def fingers(width, finger=DRIVER_FINGER, grid=0.005):
    """Fewest fingers, each no wider than 'finger' and on the grid, that make up 'width' (um)."""
    steps = round(width / grid)
    if abs(steps * grid - width) > 1e-9 or steps < 1:
        raise ParameterError(f"width {width:g} um is not a whole number of {grid:g} um grid steps")
    count = 1
    while steps % count or steps // count * grid > finger + 1e-9:
        count += 1
        if count > steps:
            raise ParameterError(f"width {width:g} um cannot be split into fingers of at most "
                                 f"{finger:g} um on the {grid:g} um grid")
    return count


def driver_devices(bit, finger=DRIVER_FINGER, length=DRIVER_LENGTH):
    """Devices of bit k's driver, each 2^k times bit 0's width."""
    if not isinstance(bit, int) or isinstance(bit, bool) or bit < 0:
        raise ParameterError(f"bit must be a whole number of at least 0, got {bit!r}")
    devices = []
    for name, kind, width, drain, gate, source in STAGES:
        total = round(width * 2 ** bit, 6)
        size = MosSize(kind, w=total, l=length, ng=fingers(total, finger))
        devices.append(Device(f"M{name}_{bit}", bit, size, bit_net(drain, bit), bit_net(gate, bit),
                              bit_net(source, bit)))
    return devices


def all_devices(bits=BITS, finger=DRIVER_FINGER):
    bits = check_bits(bits)
    return [device for bit in range(bits) for device in driver_devices(bit, finger)]


def check_bits(bits):
    if not isinstance(bits, int) or isinstance(bits, bool) or bits < 1:
        raise ParameterError(f"bits must be a whole number of at least 1, got {bits!r}")
    return bits


def gate_width(bits=BITS):
    """Total gate width of the drivers, um, for area figures."""
    return sum(device.size.w for device in all_devices(bits))

