"""The IDAC6 unit cell and the array of 63 unit cells and the reference unit."""

from santile.errors import ParameterError
from santile.idac6 import ARRAY_COLUMNS, ARRAY_ROWS, CASCODE, SOURCE, WEIGHTS
from santile.layout import primitives
from santile.layout.devices import check_mos


def unit_rows(source, cascode):
    """One site as the array draws it: M1 on VBP over M2 on VBC, M2's source under M1's drain."""
    top = {"U": {"D": "S2", "G": "VBP", "S": "VDD"}}
    bottom = {"U": {"D": "X", "G": "VBC", "S": "S2"}}
    return [primitives.Row(("U",), source, top, gates="up"),
            primitives.Row(("U",), cascode, bottom, gates="down", flip=True, under_drain=True)]


def unit_cell(drawer, name="idac6_unit", source=SOURCE, cascode=CASCODE):
    """The unit site inside an ntap ring on VDD and a ptap ring on VSS."""
    check_mos(drawer.kit, source, "M1")
    check_mos(drawer.kit, cascode, "M2")
    if cascode.w < source.w:
        raise ParameterError(f"M2 w = {cascode.w:g} um is under M1 w = {source.w:g} um; the "
                             f"cascode must be at least as wide as the source device")
    cell = drawer.layout.create_cell(name)
    routed = primitives.draw_rows(drawer, cell, unit_rows(source, cascode), "VDD", ["S2"])
    ntap, ptap = primitives.ringed(drawer, cell, routed, "pmos", "VDD")
    primitives.signal_pins(drawer, cell, routed, ("VBP", "VBC", "X"))
    return cell, {"routed": routed, "ntap": ntap, "ptap": ptap}


def array_cell(drawer, name="idac6_array", source=SOURCE, cascode=CASCODE):
    """Bits 0 to 5 and the reference unit on 4 by 16 active sites in a 6 by 18 site array."""
    return primitives.unit_array(drawer, name, ARRAY_ROWS, ARRAY_COLUMNS, WEIGHTS, source,
                                 cascode)
