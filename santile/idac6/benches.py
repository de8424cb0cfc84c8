from santile.idac6.drivers import BITS
from santile.measure import settle, spectrum, startup

LSB = 1e-6                              # A
LOAD = (5e3, 1e-12)                     # ohm and farad on each output
FULL_SCALE = (60.8e-6, 67.2e-6)         # full-scale row, A at 64 LSB

# POSTS
CARRY = settle.Carry(bits=BITS, load=LOAD, lsb=LSB * LOAD[0],
                     full_scale=tuple(limit * LOAD[0] for limit in FULL_SCALE),
                     gates=(f"xdac.gp{BITS - 1}", f"xdac.gn{BITS - 1}"))
SUPPLY = startup.Supply(bits=BITS, lsb=LSB, full_scale=FULL_SCALE,
                        pins=("vdd", "iref", *(f"d{bit}" for bit in range(BITS)), "outp", "outn"))
SINE = spectrum.Record(bits=BITS)
