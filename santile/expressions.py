"""Low-frequency small-signal gains and terminal resistances of single-transistor amplifiers."""

import math
from numbers import Real

from santile.errors import ParameterError


class _Open:
    def __repr__(self):
        return "OPEN"


OPEN = _Open()

NOT_RESISTANCES = ("gm", "gmb", "beta")


class _NoFiniteValue(Exception):
    pass


# ELEMENTS
def _conductance(r):
    """Conductance of an element: 0 when open, None when shorted, which has none."""
    if r is OPEN:
        return 0.0
    return None if r == 0 else 1.0 / r


def _shorted(r):
    return r is not OPEN and r == 0


def _ratio(numerator, denominator):
    if denominator == 0:
        raise _NoFiniteValue("leaves a node with no defined voltage")
    return numerator / denominator


# CIRCUITS
# Each function solves the nodal equations of one circuit of "Generalized Gain and Impedance
# Expressions for Single-Transistor Amplifiers" in conductances, where an open element is an exact
# zero; a shorted element has no conductance and gets its own closed form. The bipolar rows pass
# gmb = 0 and gpi = gm / beta (gm / alpha is then gm + gpi), the MOS rows gpi = 0.
def _common_emitter(gm, gmb, gpi, ro, rc, re, rf):
    """v_c / v_b with the base driven; the common-source gain for a MOS."""
    if _shorted(rf) and _shorted(rc):
        raise _NoFiniteValue("shorts the input to ground")
    if _shorted(rf):
        return 1.0
    if _shorted(rc):
        return 0.0
    go, gc, gf = _conductance(ro), _conductance(rc), _conductance(rf)
    if _shorted(re):
        return _ratio(gf - gm, gc + gf + go)

    # degenerated transistor seen from the collector
    ge = _conductance(re)
    emitter = ge + gm + gmb + gpi + go
    transconductance = (gm * ge - gpi * (gmb + go)) / emitter
    output = go * (ge + gpi) / emitter
    return _ratio(gf - transconductance, gc + gf + output)


def _common_base(gm, gmb, gpi, ro, rc, rb, rf):
    """v_c / v_e with the emitter driven; the common-gate gain for a MOS."""
    if _shorted(rc) or (_shorted(rb) and _shorted(rf)):
        return 0.0
    go, gc, gf = _conductance(ro), _conductance(rc), _conductance(rf)
    if _shorted(rb):
        return _ratio(gm + gmb + go, gc + gf + go)
    gb = _conductance(rb)
    if _shorted(rf):
        return _ratio(gm + gmb + gpi + go, gb + gc + gm + gpi + go)

    # base degeneration, the counterpart of the emitter's
    base = gb + gf + gpi
    transconductance = _ratio((gm + gmb) * (gb + gf) + gpi * (gf + gmb), base)
    feedback = gf * (gb + gm + gpi) / base
    return _ratio(transconductance + go, gc + go + feedback)


def _common_collector(gm, gmb, gpi, ro, rc, re, rf):
    """v_e / v_b with the base driven; the common-drain gain for a MOS."""
    if _shorted(rc) and _shorted(rf):
        raise _NoFiniteValue("shorts the input to ground")
    if _shorted(re):
        return 0.0
    go, ge = _conductance(ro), _conductance(re)
    emitter = ge + gm + gmb + gpi + go
    if _shorted(rc):
        return (gm + gpi) / emitter
    if _shorted(rf):
        return (gm + gpi + go) / emitter

    gf = _conductance(rf)
    collector = _conductance(rc) + gf
    return _ratio(collector * (gm + gpi) + go * (gf + gpi), collector * emitter + go * (ge + gpi))


def _into_base(gm, gmb, gpi, ro, rc, re, rf):
    """Resistance looking into the base; into the gate for a MOS."""
    if _shorted(rc) and _shorted(rf):
        return 0.0
    go, gc, gf = _conductance(ro), _conductance(rc), _conductance(rf)
    if _shorted(re) and _shorted(rc):
        return _ratio(1.0, gf + gpi)
    if _shorted(re) and _shorted(rf):
        return _ratio(1.0, gc + gm + gpi + go)
    if _shorted(re):
        return _ratio(gc + gf + go, gc * (gf + gpi) + gf * (gm + gpi + go) + go * gpi)

    # conductance into the emitter with base and collector at ground
    diode = gm + gmb + gpi + go
    ge = _conductance(re)
    if _shorted(rc):
        return _ratio(ge + diode, ge * (gf + gpi) + gf * diode + gpi * (gmb + go))
    if _shorted(rf):
        return _ratio(ge + diode, gc * (ge + diode) + ge * (gm + gpi + go))

    numerator = (gc + gf) * (ge + diode) + go * (ge + gpi)
    denominator = (gc * (ge * (gf + gpi) + gf * diode + gpi * (gmb + go))
                   + ge * (gf * (gm + gpi + go) + go * gpi))
    return _ratio(numerator, denominator)


def _into_emitter(gm, gmb, gpi, ro, rb, rc, rf):
    """Resistance looking into the emitter; into the source for a MOS."""
    go, gb, gc, gf = (_conductance(r) for r in (ro, rb, rc, rf))
    diode = gm + gmb + gpi + go
    if sum(_shorted(r) for r in (rb, rc, rf)) >= 2:
        return _ratio(1.0, diode)
    if _shorted(rb):
        return _ratio(gc + gf + go, (gc + gf) * diode + go * gpi)
    if _shorted(rc):
        return _ratio(gb + gf + gpi, (gb + gf) * diode + gpi * (gmb + go))
    if _shorted(rf):
        return _ratio(gb + gc + gm + gpi + go, (gb + gc) * diode)

    numerator = gf * (gm + gpi + go) + gb * (gc + gf + go) + gc * (gf + gpi) + go * gpi
    denominator = gb * ((gc + gf) * diode + go * gpi) + gc * (gf * diode + gpi * (gmb + go))
    return _ratio(numerator, denominator)


def _into_collector(gm, gmb, gpi, ro, rb, re, rf):
    """Resistance looking into the collector; into the drain for a MOS."""
    if _shorted(rb) and _shorted(rf):
        return 0.0

    # grounded base, no feedback: the degenerated output resistance, kept in resistances
    # so that it comes out as ro + re + (gm + gmb) ro re, and as ro itself when re = 0
    if _shorted(rb) and rf is OPEN:
        if ro is OPEN:
            raise _NoFiniteValue("leaves a node with no defined voltage")
        if re is OPEN:
            return _ratio(1.0 + (gm + gmb + gpi) * ro, gpi)
        return (ro + re + (gm + gmb + gpi) * ro * re) / (1.0 + gpi * re)

    go, gb, ge, gf = (_conductance(r) for r in (ro, rb, re, rf))
    diode = gm + gmb + gpi + go
    if _shorted(rb) and _shorted(re):
        return _ratio(1.0, gf + go)
    if _shorted(re) and _shorted(rf):
        return _ratio(1.0, gb + gm + gpi + go)
    if _shorted(rb):
        return _ratio(ge + diode, ge * (gf + go) + gf * diode + go * gpi)
    if _shorted(re):
        return _ratio(gb + gf + gpi, gb * (gf + go) + gf * (gm + gpi + go) + go * gpi)
    if _shorted(rf):
        return _ratio(ge + diode, gb * (ge + diode) + ge * (gm + gpi + go))

    numerator = ge * (gf + gpi) + gf * diode + gb * (ge + diode) + gpi * (gmb + go)
    denominator = (ge * (gf * (gm + gpi + go) + go * gpi)
                   + gb * (ge * (gf + go) + gf * diode + go * gpi))
    return _ratio(numerator, denominator)


# INPUT CHECKS
def _checked(row, name, value):
    if value is None:
        raise ParameterError(f"{row}: {name} is missing")
    if value is OPEN:
        if name in NOT_RESISTANCES:
            raise ParameterError(f"{row}: {name} cannot be OPEN, which stands for an open resistance")
        return OPEN
    if isinstance(value, bool) or not isinstance(value, Real):
        raise ParameterError(f"{row}: {name} must be a number, got {value!r}")
    value = float(value)
    if math.isnan(value):
        raise ParameterError(f"{row}: {name} is NaN")
    if math.isinf(value):
        if name in NOT_RESISTANCES:
            raise ParameterError(f"{row}: {name} must be finite, got {value}")
        raise ParameterError(f"{row}: {name} is infinite; use OPEN for an open element")
    if name in ("gm", "beta") and value <= 0:
        raise ParameterError(f"{row}: {name} must be positive, got {value!r}")
    if value < 0:
        raise ParameterError(f"{row}: {name} must not be negative, got {value!r}")
    if name == "ro" and value == 0:
        raise ParameterError(f"{row}: ro must be positive or OPEN, got 0")
    return value


class _Row:
    """The checked element values of one call, under the document's symbols."""

    def __init__(self, name, **values):
        self.name = name
        self.values = {key: _checked(name, key, value) for key, value in values.items()}

    def solve(self, circuit, *resistors):
        values = self.values
        gpi = values["gm"] / values["beta"] if "beta" in values else 0.0
        try:
            return circuit(values["gm"], values.get("gmb", 0.0), gpi, values["ro"],
                           *(values[key] for key in resistors))
        except _NoFiniteValue as reason:
            limits = ", ".join(f"{key}={'OPEN' if value is OPEN else 0}"
                               for key, value in values.items()
                               if key not in NOT_RESISTANCES and (value is OPEN or value == 0))
            raise ParameterError(f"{self.name}: no finite value with {limits}: that {reason}") from None


# MOS
def cs_gain(*, gm, gmb, ro, rd, rs, rf):
    """Common-source gain v_d / v_g (Expressions for MOS Transistors, first row)."""
    return _Row("cs_gain", gm=gm, gmb=gmb, ro=ro, rd=rd, rs=rs, rf=rf).solve(
        _common_emitter, "rd", "rs", "rf")


def cg_gain(*, gm, gmb, ro, rd, rg, rf):
    """Common-gate gain v_d / v_s (Expressions for MOS Transistors, second row)."""
    return _Row("cg_gain", gm=gm, gmb=gmb, ro=ro, rd=rd, rg=rg, rf=rf).solve(
        _common_base, "rd", "rg", "rf")


def cd_gain(*, gm, gmb, ro, rd, rs, rf):
    """Source-follower gain v_s / v_g (Expressions for MOS Transistors, third row)."""
    return _Row("cd_gain", gm=gm, gmb=gmb, ro=ro, rd=rd, rs=rs, rf=rf).solve(
        _common_collector, "rd", "rs", "rf")


def gate_resistance(*, gm, gmb, ro, rd, rs, rf):
    """Resistance looking into the gate (Expressions for MOS Transistors, fourth row)."""
    row = _Row("gate_resistance", gm=gm, gmb=gmb, ro=ro, rd=rd, rs=rs, rf=rf)
    if rf is OPEN:
        raise ParameterError("gate_resistance: rf cannot be OPEN: the gate then takes no current "
                             "and its resistance is infinite")
    return row.solve(_into_base, "rd", "rs", "rf")


def source_resistance(*, gm, gmb, ro, rd, rg, rf):
    """Resistance looking into the source (Expressions for MOS Transistors, fifth row)."""
    return _Row("source_resistance", gm=gm, gmb=gmb, ro=ro, rd=rd, rg=rg, rf=rf).solve(
        _into_emitter, "rg", "rd", "rf")


def drain_resistance(*, gm, gmb, ro, rs, rg, rf):
    """Resistance looking into the drain (Expressions for MOS Transistors, last row)."""
    return _Row("drain_resistance", gm=gm, gmb=gmb, ro=ro, rs=rs, rg=rg, rf=rf).solve(
        _into_collector, "rg", "rs", "rf")


# BIPOLAR
def ce_gain(*, gm, beta, ro, rc, re, rf):
    """Common-emitter gain v_c / v_b (Common Emitter Amplifier -- Voltage Gain).

    re=0, rf=OPEN and ro=OPEN give the table's rows without degeneration, without feedback and
    neglecting the output resistance.
    """
    return _Row("ce_gain", gm=gm, beta=beta, ro=ro, rc=rc, re=re, rf=rf).solve(
        _common_emitter, "rc", "re", "rf")


def cb_gain(*, gm, beta, ro, rc, rb, rf):
    """Common-base gain v_c / v_e (Common Base Amplifier -- Voltage Gain).

    rb=0, rf=OPEN and ro=OPEN give the table's rows without base degeneration, without
    "feedback" and neglecting the output resistance.
    """
    return _Row("cb_gain", gm=gm, beta=beta, ro=ro, rc=rc, rb=rb, rf=rf).solve(
        _common_base, "rc", "rb", "rf")


def cc_gain(*, gm, beta, ro, rc, re, rf):
    """Emitter-follower gain v_e / v_b (Common Collector Amplifier (Emitter Follower) -- Voltage Gain).

    re=OPEN, rf=0, rc=0 and ro=OPEN give the table's rows for a current-source load, a
    diode-connected transistor, a collector shorted to the supply and no output resistance.
    """
    return _Row("cc_gain", gm=gm, beta=beta, ro=ro, rc=rc, re=re, rf=rf).solve(
        _common_collector, "rc", "re", "rf")


def base_resistance(*, gm, beta, ro, rc, re, rf):
    """Resistance looking into the base (Resistance Looking into Base).

    re=0, rf=OPEN, ro=OPEN, re=OPEN and rc=OPEN give the table's rows without emitter
    degeneration, without feedback, neglecting the output resistance and with current-source
    bias at the emitter or at the collector.
    """
    return _Row("base_resistance", gm=gm, beta=beta, ro=ro, rc=rc, re=re, rf=rf).solve(
        _into_base, "rc", "re", "rf")


def emitter_resistance(*, gm, beta, ro, rc, rb, rf):
    """Resistance looking into the emitter (Resistance Looking into Emitter).

    rb=0, rf=OPEN, ro=OPEN and rc=OPEN give the table's rows without base degeneration,
    without feedback, neglecting the output resistance and with current-source bias at the
    collector.
    """
    return _Row("emitter_resistance", gm=gm, beta=beta, ro=ro, rc=rc, rb=rb, rf=rf).solve(
        _into_emitter, "rb", "rc", "rf")


def collector_resistance(*, gm, beta, ro, re, rb, rf):
    """Resistance looking into the collector (Resistance Looking into Collector).

    rb=0, re=0, rf=OPEN, ro=OPEN and re=OPEN give the table's rows without base or emitter
    degeneration, without feedback, neglecting the output resistance and with current-source
    bias at the emitter.
    """
    return _Row("collector_resistance", gm=gm, beta=beta, ro=ro, re=re, rb=rb, rf=rf).solve(
        _into_collector, "rb", "re", "rf")
