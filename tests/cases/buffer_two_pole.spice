* Stand-in for r2r6_buffer in the buffer bench: a linear two-pole amplifier whose output current
* is drawn from VDD, with a fixed supply current of its own and the IREF pin held by a resistor.
* The test fills in the braced values.
.subckt r2r6_buffer VDD VSS IREF INP INN OUT
Gfirst VSS first INP INN {gm}
Rfirst first VSS {r1}
Cfirst first VSS {c1}
Gsecond VSS second first VSS 1m
Rsecond second VSS 1k
Csecond second VSS {c2}
Eout OUT drive second VSS 1
Vsense VSS drive 0
Fsupply VDD VSS Vsense 1
Rsupply VDD VSS {rsupply}
Riref VDD IREF 100k
.ends
