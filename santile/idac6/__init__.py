"""IDAC6: sizes and bit weights shared by its cells, one module a cell."""

from santile.devices import MosSize

# UNIT SIZES
SOURCE = MosSize("pmos", w=0.7, l=3.0)      # M1, gate on VBP
CASCODE = MosSize("pmos", w=2.1, l=0.3)     # M2, gate on VBC
SWITCH = MosSize("pmos", w=4.0, l=0.13)     # unit switch, NWell on VDD, on with its gate at VSS
VBC_OFFSET = 0.16                           # VBC under VBP, V

# ARRAY
WEIGHTS = {"B0": 1, "B1": 2, "B2": 4, "B3": 8, "B4": 16, "B5": 32, "REF": 1}
ARRAY_ROWS = 16         # active site rows; the array is turned so its short side is 6 sites
ARRAY_COLUMNS = 4
