"""DNL, INL, full scale and supply current of the IDAC6 from the static bench's DC sweep."""

import numpy as np

from santile import wrdata
from santile.spice import SimulationError
from santile.systematic import endpoint, worst

CODES = 64
WHOLE = 1e-6             # code, from a whole number
TIE = 1e-6               # LSB
COLUMNS = ("code", "ioutp", "ioutn", "idd")


# READING
def codes(values, path):
    """The sweep's codes as integers, exactly 0 to 63 in order."""
    whole = np.round(values)
    off = np.flatnonzero(np.abs(values - whole) > WHOLE)
    if off.size:
        raise SimulationError(f"{path}: code {values[off[0]]:g} is not a whole number")
    whole = whole.astype(int)
    outside = whole[(whole < 0) | (whole >= CODES)]
    if outside.size:
        raise SimulationError(f"{path}: code {outside[0]} lies outside 0 to {CODES - 1}")
    counts = np.bincount(whole, minlength=CODES)
    if np.any(counts > 1):
        code = int(np.argmax(counts > 1))
        raise SimulationError(f"{path}: code {code} stands {counts[code]} times")
    if np.any(counts == 0):
        missing = np.flatnonzero(counts == 0)
        listed = ", ".join(map(str, missing[:5])) + (" and more" if missing.size > 5 else "")
        raise SimulationError(f"{path}: code{'s' if missing.size > 1 else ''} {listed} "
                              f"{'are' if missing.size > 1 else 'is'} missing")
    late = np.flatnonzero(whole != np.arange(CODES))
    if late.size:
        raise SimulationError(f"{path}: code {whole[late[0]]} stands where code {late[0]} belongs")
    return whole


def read_sweep(path):
    table = wrdata.read_table(path, "static sweep")
    wrdata.require(table, path, COLUMNS)
    codes(table["code"], path)
    return table


# FIGURES
def linearity(outp, path):
    """Endpoint LSB (A), and DNL of codes 1 to 63 and INL of codes 0 to 63 (LSB, by code) of
    OUTP's current."""
    span = outp[-1] - outp[0]
    if span <= 0:
        raise SimulationError(f"{path}: OUTP's current changes by {span * 1e6:.4g} uA from code 0 "
                              f"to {CODES - 1}, so the endpoint LSB is not positive")
    return endpoint([float(current) for current in outp])


def figures(path):
    """Every figure by its printed name; currents in uA, DNL and INL in endpoint LSB."""
    table = read_sweep(path)
    outp, outn, idd = table["ioutp"], table["ioutn"], table["idd"]
    lsb, dnl, inl = linearity(outp, path)
    departure = np.abs(outp + outn - (CODES - 1) * lsb) / lsb

    # a DAC whose bits add exactly has equal and opposite INL at complementary codes, so ties
    # within TIE go to the lowest code, which keeps the code from hanging on rounding
    dnl_code, dnl_worst = worst(dnl, TIE)
    inl_code, inl_worst = worst(inl, TIE)
    return {"dnl_max_lsb": abs(dnl_worst),
            "dnl_code": dnl_code,
            "inl_max_lsb": abs(inl_worst),
            "inl_code": inl_code,
            "full_scale_ua": float(CODES * lsb * 1e6),
            "idd_max_ua": float(idd.max() * 1e6),
            "sum_departure_lsb": float(departure.max())}
