"""The R2R6 output buffer: a PMOS-input folded cascode and a PMOS common-source output stage."""

from dataclasses import dataclass

from santile.r2r6 import (BIAS_N, BIAS_P, CASCODE_BIAS_P, CASCODE_N, CASCODE_P, MILLER_SIDE,
                          MIRROR_P, NULLING, OUTPUT_P, PAIR, STACK_N)

PINS = ("VDD", "VSS", "IREF", "INP", "INN", "OUT")

# DEVICES
# name, unit size, units, drain, gate, source. Every unit is its own device; bulks are VDD for
# PMOS and VSS for NMOS.
GROUPS = (
    # bias from the IREF sink
    ("MPB", BIAS_P, 2, "IREF", "IREF", "VDD"),
    ("MPT", BIAS_P, 8, "TAIL", "IREF", "VDD"),
    ("MPN", BIAS_P, 1, "VCN", "IREF", "VDD"),
    ("MNC", STACK_N, 1, "VCN", "VCN", "VBN"),
    ("MNB", BIAS_N, 1, "VBN", "VBN", "VSS"),
    ("MNP", BIAS_N, 1, "VCP", "VBN", "VSS"),
    ("MPC", CASCODE_BIAS_P, 1, "VCP", "VCP", "VDD"),
    # input pair: INN on the side of the mirror's input
    ("MP1", PAIR, 4, "FL", "INN", "TAIL"),
    ("MP2", PAIR, 4, "FR", "INP", "TAIL"),
    # folding sinks and cascodes
    ("MN1", BIAS_N, 7, "FL", "VBN", "VSS"),
    ("MN2", BIAS_N, 7, "FR", "VBN", "VSS"),
    ("MN3", CASCODE_N, 1, "AL", "VCN", "FL"),
    ("MN4", CASCODE_N, 1, "O1", "VCN", "FR"),
    # cascoded load mirror, input AL
    ("ML1", MIRROR_P, 1, "PL", "AL", "VDD"),
    ("ML2", MIRROR_P, 1, "PR", "AL", "VDD"),
    ("MC1", CASCODE_P, 1, "AL", "VCP", "PL"),
    ("MC2", CASCODE_P, 1, "O1", "VCP", "PR"),
    # output stage
    ("MO", OUTPUT_P, 2, "OUT", "O1", "VDD"),
    ("MS", BIAS_N, 1, "OUT", "VBN", "VSS"),
)
MILLER = ("CC", MILLER_SIDE, "O1", "CZ")        # top plate first
NULLING_RESISTOR = ("RZ", NULLING, "CZ", "OUT")


@dataclass(frozen=True)
class Device:
    name: str
    size: object
    drain: str
    gate: str
    source: str

    @property
    def bulk(self):
        return "VDD" if self.size.kind == "pmos" else "VSS"


def devices():
    """Every MOS unit, named as in the schematic (MP1_1, MP1_2, ...)."""
    units = []
    for name, size, count, drain, gate, source in GROUPS:
        for index in range(1, count + 1):
            units.append(Device(f"{name}_{index}", size, drain, gate, source))
    return units
