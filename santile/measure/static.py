import numpy as np

from santile.errors import SimulationError
from santile.measure import waveforms

WHOLE = 1e-6             # code, from a whole number
TIE = 1e-6               # LSB
COLUMNS = ("code", "ioutp", "ioutn", "idd")


# TRANSFER
def worst(values, tie):
    """(code, value) of the largest magnitude; within tie of it, the lowest code."""
    largest = max(abs(value) for value in values.values())
    code = min(code for code, value in values.items() if abs(value) >= largest - tie)
    return code, values[code]


def endpoint(currents):
    """Endpoint LSB, DNL (codes 1 up) and INL (every code) in LSB of the currents I(0) to
    I(full); the span from code 0 to full must be above 0."""
    full = len(currents) - 1
    lsb = (currents[full] - currents[0]) / full
    dnl = {code: (currents[code] - currents[code - 1]) / lsb - 1 for code in range(1, full + 1)}
    inl = {code: (currents[code] - currents[0]) / lsb - code for code in range(full + 1)}
    return lsb, dnl, inl


# READING
def codes(values, path, bits):
    """The sweep's codes as integers, exactly 0 to 2^bits - 1 in order."""
    count = 2 ** bits
    whole = np.round(values)
    off = np.flatnonzero(np.abs(values - whole) > WHOLE)
    if off.size:
        raise SimulationError(f"{path}: code {values[off[0]]:g} is not a whole number")
    whole = whole.astype(int)
    outside = whole[(whole < 0) | (whole >= count)]
    if outside.size:
        raise SimulationError(f"{path}: code {outside[0]} lies outside 0 to {count - 1}")
    counts = np.bincount(whole, minlength=count)
    if np.any(counts > 1):
        code = int(np.argmax(counts > 1))
        raise SimulationError(f"{path}: code {code} stands {counts[code]} times")
    if np.any(counts == 0):
        missing = np.flatnonzero(counts == 0)
        listed = ", ".join(map(str, missing[:5])) + (" and more" if missing.size > 5 else "")
        raise SimulationError(f"{path}: code{'s' if missing.size > 1 else ''} {listed} "
                              f"{'are' if missing.size > 1 else 'is'} missing")
    late = np.flatnonzero(whole != np.arange(count))
    if late.size:
        raise SimulationError(f"{path}: code {whole[late[0]]} stands where code {late[0]} belongs")
    return whole


def read_sweep(path, bits):
    table = waveforms.read_table(path, "static sweep")
    waveforms.require(table, path, COLUMNS)
    codes(table["code"], path, bits)
    return table


# FIGURES
def linearity(outp, path):
    """Endpoint LSB (A), and DNL of codes 1 up and INL of every code (LSB, by code) of OUTP's
    current."""
    span = outp[-1] - outp[0]
    if span <= 0:
        raise SimulationError(f"{path}: OUTP's current changes by {span * 1e6:.4g} uA from code 0 "
                              f"to {len(outp) - 1}, so the endpoint LSB is not positive")
    return endpoint([float(current) for current in outp])


def figures(path, bits):
    """Every figure by its printed name; currents in uA, DNL and INL in endpoint LSB."""
    count = 2 ** bits
    table = read_sweep(path, bits)
    outp, outn, idd = table["ioutp"], table["ioutn"], table["idd"]
    lsb, dnl, inl = linearity(outp, path)
    departure = np.abs(outp + outn - (count - 1) * lsb) / lsb

    # a DAC whose bits add exactly has equal and opposite INL at complementary codes, so ties
    # within TIE go to the lowest code, which keeps the code from hanging on rounding
    dnl_code, dnl_worst = worst(dnl, TIE)
    inl_code, inl_worst = worst(inl, TIE)
    return {"dnl_max_lsb": abs(dnl_worst),
            "dnl_code": dnl_code,
            "inl_max_lsb": abs(inl_worst),
            "inl_code": inl_code,
            "full_scale_ua": float(count * lsb * 1e6),
            "idd_max_ua": float(idd.max() * 1e6),
            "sum_departure_lsb": float(departure.max())}
