"""IDAC6: sizes and bit weights shared by its cells, one module a cell."""

from santile.layout.devices import MosSize, ResistorSize

# UNIT SIZES
SOURCE = MosSize("pmos", w=0.7, l=3.0)      # M1, gate on VBP
CASCODE = MosSize("pmos", w=2.1, l=0.3)     # M2, gate on VBC
SWITCH = MosSize("pmos", w=4.0, l=0.13)     # unit switch, NWell on VDD, on with its gate at VSS
VBC_OFFSET = 0.16                           # VBC under VBP, V

# BIAS
# VBC is the IREF pin, IREF times R under VBP. Bends make a serpentine of b + 1 legs of length l.
BIAS_RESISTOR = ResistorSize("rppd", w=0.5, l=18.2, b=15)

# ARRAY
WEIGHTS = {"B0": 1, "B1": 2, "B2": 4, "B3": 8, "B4": 16, "B5": 32, "REF": 1}
ARRAY_ROWS = 16         # active site rows; the array is turned so its short side is 6 sites
ARRAY_COLUMNS = 4

# DRIVERS
# Bit k's devices are 2^k + w times the unit stage's widths, where w is the stage's own wiring in
# unit loads: the output NORs drive the bit's switches, whose gates outweigh their wiring, and
# the input stages drive mostly wiring. This keeps the fan-out of every stage, and with it the
# delay, nearly equal across bits. Fingers are no wider than DRIVER_FINGER.
DRIVER_LENGTH = 0.13
DRIVER_FINGER = 2.4
DRIVER_WIRING = {"input": 8, "output": 2}
