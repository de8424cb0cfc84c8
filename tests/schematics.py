import importlib.util
import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_SYMBOLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/xschem"
MOS_SYMBOLS = ("sg13g2_pr/sg13_lv_pmos.sym", "sg13g2_pr/sg13_lv_nmos.sym")

COMPONENT = re.compile(r"^C \{([^}]*)\} (\S+) (\S+) (\S+) (\S+) \{([^}]*)\}", re.M)
ATTRIBUTE = re.compile(r"(\w+)=(\"[^\"]*\"|\S+)")
PIN = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", re.M)


def components(path):
    found = []
    for symbol, x, y, rotation, flip, attributes in COMPONENT.findall(path.read_text()):
        found.append({"symbol": symbol, "at": (float(x), float(y)), "turn": (rotation, flip),
                      **dict(ATTRIBUTE.findall(attributes))})
    return found


def symbol_pins(path):
    """Pin names in their order in the symbol, each at the centre of its box."""
    return {name: ((float(x1) + float(x2)) / 2, (float(y1) + float(y2)) / 2)
            for x1, y1, x2, y2, name in PIN.findall(path.read_text())}


def generator(cell):
    """The module of xschem/<cell>.py, which types out the cell's schematic."""
    spec = importlib.util.spec_from_file_location(f"{cell}_sch", ROOT / "xschem" / f"{cell}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def wired(path):
    """Kit MOS instances of a schematic, in order, with the nets on their D, G, S and B pins, and
    the schematic's ports."""
    parts = components(path)
    # a lab_pin connects at its own origin, whatever its rotation
    labels = {}
    for part in parts:
        if part["symbol"] == "lab_pin.sym":
            labels.setdefault(part["at"], set()).add(part["lab"])
    offsets = {symbol: symbol_pins(KIT_SYMBOLS / symbol) for symbol in MOS_SYMBOLS}
    assert all(sorted(pins) == ["B", "D", "G", "S"] for pins in offsets.values())

    devices = []
    for part in parts:
        if part["symbol"] not in offsets:
            continue
        assert part["turn"] == ("0", "0"), f"{part['name']} is turned or mirrored"
        nets = {}
        for pin, (dx, dy) in offsets[part["symbol"]].items():
            found = labels.get((part["at"][0] + dx, part["at"][1] + dy), set())
            assert len(found) == 1, f"{part['name']} pin {pin} has labels {found}"
            nets[pin] = found.pop()
        devices.append({**part, "nets": nets})
    ports = [part["lab"] for part in parts if part["symbol"] == "iopin.sym"]
    return devices, ports
