# Run as klayout -zz -r latchup_build.py -rd root=COPY -rd out=DIR -rd cells=idac6_array,matched_pair_n
import sys
import traceback
from pathlib import Path

sys.path.insert(0, root)  # noqa: F821

from santile import idac6  # noqa: E402
from santile import kit as kits  # noqa: E402
from santile.idac6 import array, drivers  # noqa: E402
from santile.layout import primitives  # noqa: E402
from santile.layout.draw import Drawer  # noqa: E402

BUILDERS = {
    "idac6_array": lambda drawer: array.array_cell(drawer)[0],
    "matched_pair_n": lambda drawer: primitives.matched_pair(drawer, "matched_pair_n",
                                                             primitives.PAIR_UNIT)[0],
    "idac6_drivers": lambda drawer: drivers.drivers_cell(drawer)[0],
}

try:
    drawer = Drawer(kits.load())
    folder = Path(out)  # noqa: F821
    folder.mkdir(parents=True, exist_ok=True)
    for name in cells.split(","):  # noqa: F821
        drawer.write(BUILDERS[name](drawer), folder / f"{name}.gds")
        print(f"wrote {folder / (name + '.gds')}")
except Exception:
    traceback.print_exc()
    sys.exit(1)
