"""Builds every layout of the signoff libraries; run as klayout -zz -r santile/build.py -rd out=DIR."""

import os
import sys
import traceback
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from santile import kit as kits  # noqa: E402
from santile.idac6 import array, bias, drivers, macro, switches  # noqa: E402
from santile.layout import primitives, rings  # noqa: E402
from santile.layout.draw import Drawer  # noqa: E402
from santile.r2r6 import buffer  # noqa: E402

RING_INSIDE = (8.0, 4.0)       # inside of the signed-off ring instances, um


def cells(drawer):
    unit, _ = array.unit_cell(drawer)
    sources = array.array_cell(drawer)
    ptap = rings.ring_cell(drawer, "guard_ring_ptap", "ptap", RING_INSIDE, "VSS")
    ntap = rings.ring_cell(drawer, "guard_ring_ntap", "ntap", RING_INSIDE, "VDD")
    mirror, _ = primitives.current_mirror(drawer, "current_mirror_1x4", primitives.MIRROR_UNIT)
    cascoded, _ = primitives.cascoded_mirror(drawer, "cascoded_mirror_1x4", primitives.MIRROR_UNIT,
                                             primitives.MIRROR_CASCODE)
    pair, _ = primitives.matched_pair(drawer, "matched_pair_n", primitives.PAIR_UNIT)
    resistor = bias.bias_cell(drawer)
    steering = switches.switches_cell(drawer)
    gates = drivers.drivers_cell(drawer)
    dac, _ = macro.macro_cell(drawer, sources, steering, gates, resistor)
    output, _ = buffer.buffer_cell(drawer)
    return [unit, sources[0], ptap, ntap, mirror, cascoded, pair, resistor[0], steering[0],
            gates[0], dac, output]


def main(out):
    kit = kits.load(os.environ.get("SANTILE_KIT", "ihp-sg13g2"))
    out = Path(out)
    drawer = Drawer(kit)
    built = cells(drawer)
    out.mkdir(parents=True, exist_ok=True)
    for cell in built:
        drawer.write(cell, out / f"{cell.name}.gds")
        print(f"wrote {out / (cell.name + '.gds')}")


if __name__ == "__main__":
    try:
        main(globals().get("out", "build/gds"))
    except Exception:
        traceback.print_exc()
        sys.exit(1)
