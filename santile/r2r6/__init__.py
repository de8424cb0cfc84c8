"""R2R6: sizes shared by its cells, one module a cell."""

from santile.layout.devices import MosSize, ResistorSize

# OUTPUT BUFFER
# Unit sizes of the folded-cascode buffer, chosen by the buffer study at schematic level.
BIAS_P = MosSize("pmos", w=2.0, l=4.0)          # IREF diode, tail and bias sources, 0.5 uA a unit
BIAS_N = MosSize("nmos", w=1.0, l=4.0)          # VBN diode, folding sinks, VCP sink, output sink
STACK_N = MosSize("nmos", w=1.0, l=2.0)         # VCN diode, on top of the VBN diode
CASCODE_BIAS_P = MosSize("pmos", w=0.5, l=3.0)  # VCP diode
PAIR = MosSize("pmos", w=3.0, l=0.5)            # input pair unit
CASCODE_N = MosSize("nmos", w=2.0, l=0.5)       # folding cascodes, gates on VCN
MIRROR_P = MosSize("pmos", w=1.0, l=0.75)       # load mirror sources
CASCODE_P = MosSize("pmos", w=2.0, l=0.5)       # load mirror cascodes, gates on VCP
OUTPUT_P = MosSize("pmos", w=4.0, l=0.3)        # output device unit
MILLER_SIDE = 11.25                             # cap_cmim, square side, um
NULLING = ResistorSize("rppd", w=0.5, l=50.0)   # in series with the Miller capacitor, about 26 kOhm
