# Run as klayout -zz -r array_units.py -rd root=COPY -rd out=DIR
import json
import sys
import traceback
from pathlib import Path

sys.path.insert(0, root)  # noqa: F821

from santile import kit as kits  # noqa: E402
from santile.idac6 import array  # noqa: E402
from santile.layout.draw import Drawer  # noqa: E402

try:
    drawer = Drawer(kits.load())
    folder = Path(out)  # noqa: F821
    folder.mkdir(parents=True, exist_ok=True)
    cell, info = array.array_cell(drawer)
    drawer.write(cell, folder / "idac6_array.gds")

    # device row 2k is site row k's M1, row 2k + 1 its M2
    units = []
    for index, placed in enumerate(info["routed"]["units"]):
        labels = info["pattern"].rows[index // 2]
        for column, (label, unit) in enumerate(zip(labels, placed)):
            box = unit.activ
            units.append({"row": index, "column": column, "label": label, "w": unit.size.w,
                          "activ": [box.left, box.bottom, box.right, box.top]})
    (folder / "units.json").write_text(json.dumps(units))
    print(f"wrote {folder / 'idac6_array.gds'}")
except Exception:
    traceback.print_exc()
    sys.exit(1)
