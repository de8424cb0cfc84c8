import inspect
import math
from numbers import Real

from santile.errors import ParameterError


class _Open:
    def __repr__(self):
        return "OPEN"


OPEN = _Open()

NOT_RESISTANCES = ("gm", "gmb", "beta")


def _parallel(first, *others):
    # product over sum, since one branch of the gate row can be negative
    for other in others:
        first = first * other / (first + other)
    return first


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


def _row(row, **values):
    return _evaluate(row, {name: _checked(row, name, value) for name, value in values.items()})


# DISPATCH
# Per row, the form for each coded combination of open and shorted elements ("" for none), and
# the combinations that have no finite value, each refused together with anything added to it.
_FORMS = {}
_NO_FINITE_VALUE = {}


def _limits(text):
    return frozenset(part for part in text.split(", ") if part)


def _evaluate(row, values):
    """Value of a row from element values that are already checked, by the form for its limits."""
    limited = [f"{name}={'OPEN' if value is OPEN else 0}" for name, value in values.items()
               if name not in NOT_RESISTANCES and (value is OPEN or value == 0)]
    label = ", ".join(limited)
    for pattern, reason in _NO_FINITE_VALUE[row].items():
        if _limits(pattern) <= set(limited):
            raise ParameterError(f"{row}: no finite value with {label}: that {reason}")
    forms = {_limits(key): form for key, form in _FORMS[row].items()}
    form = forms.get(frozenset(limited))
    if form is None:
        raise ParameterError(f"{row}: no limit is coded for {label}")

    # A form names the symbols it uses, never an element its limit has opened or shorted.
    symbols = dict(values)
    if "beta" in values:
        symbols["alpha"] = values["beta"] / (values["beta"] + 1)
        symbols["r_pi"] = values["beta"] / values["gm"]
    return form(**{name: symbols[name] for name in inspect.signature(form).parameters})


# SHARED FORMS AND REFUSALS
def _grounded_output():
    return 0.0


def _output_tied_to_input():
    return 1.0


_INPUT_SHORTED = "shorts the input to ground"
_NO_PATH = "leaves the test current no path to ground"


def _undefined(node):
    return f"leaves the {node} with no defined voltage"


# COMMON SOURCE
def _cs_general(gm, gmb, ro, rd, rs, rf):
    source_degeneration = 1 + (gm + gmb) * rs + rs / ro
    return -((gm * (1 / source_degeneration) - 1 / rf)
             / (1 / _parallel(rd, rf) + (1 / ro) * (1 / source_degeneration)))


def _cs_open_drain(gm, gmb, ro, rs, rf):
    source_degeneration = 1 + (gm + gmb) * rs + rs / ro
    return -(gm / source_degeneration - 1 / rf) / (1 / rf + (1 / ro) / source_degeneration)


def _cs_no_degeneration(gm, ro, rd, rf):
    return -(gm - 1 / rf) * _parallel(rd, rf, ro)


def _cs_open_source(rd, rf):
    # no channel current: the gate reaches the drain through rf alone
    return rd / (rd + rf)


def _cs_no_feedback(gm, gmb, ro, rd, rs):
    source_degeneration = 1 + (gm + gmb) * rs + rs / ro
    return -(gm / source_degeneration) / (1 / rd + (1 / ro) / source_degeneration)


def _cs_neglecting_ro(gm, gmb, rd, rs, rf):
    return -(gm / (1 + (gm + gmb) * rs) - 1 / rf) * _parallel(rd, rf)


def _cs_no_feedback_no_degeneration(gm, ro, rd):
    return -gm * _parallel(rd, ro)


def _cs_open_drain_no_degeneration(gm, ro, rf):
    return -(gm - 1 / rf) * _parallel(rf, ro)


def _intrinsic_gain(gm, ro):
    return -gm * ro


_FORMS["cs_gain"] = {
    "": _cs_general,
    "rd=0": _grounded_output,
    "rd=OPEN": _cs_open_drain,
    "rs=0": _cs_no_degeneration,
    "rs=OPEN": _cs_open_source,
    "rf=0": _output_tied_to_input,
    "rf=OPEN": _cs_no_feedback,
    "ro=OPEN": _cs_neglecting_ro,
    "rd=OPEN, rs=0": _cs_open_drain_no_degeneration,
    "rd=OPEN, rf=OPEN": _intrinsic_gain,
    "rs=0, rf=OPEN": _cs_no_feedback_no_degeneration,
    "rd=OPEN, rs=0, rf=OPEN": _intrinsic_gain,
}
_NO_FINITE_VALUE["cs_gain"] = {
    "rd=0, rf=0": _INPUT_SHORTED,
    "ro=OPEN, rd=OPEN, rf=OPEN": _undefined("drain"),
    "rd=OPEN, rs=OPEN, rf=OPEN": _undefined("drain and source"),
}


def cs_gain(*, gm, gmb, ro, rd, rs, rf):
    """Common-source gain v_d / v_g (Expressions for MOS Transistors, first row)."""
    return _row("cs_gain", gm=gm, gmb=gmb, ro=ro, rd=rd, rs=rs, rf=rf)


# COMMON GATE
def _cg_general(gm, gmb, ro, rd, rg, rf):
    return (gm + gmb + 1 / ro) / (1 / _parallel(rd, ro) + (1 + gm * rg) / (rg + rf))


def _cg_open_drain(gm, gmb, ro, rg, rf):
    return (gm + gmb + 1 / ro) / (1 / ro + (1 + gm * rg) / (rg + rf))


def _cg_grounded_gate(gm, gmb, ro, rd, rf):
    return (gm + gmb + 1 / ro) * _parallel(rd, rf, ro)


def _cg_gate_on_drain(gm, gmb, ro, rd):
    # rf carries no current, so the gate follows the drain
    return (gm + gmb + 1 / ro) / (1 / _parallel(rd, ro) + gm)


def _cg_gate_tied_to_drain(gm, gmb, ro, rd, rg):
    return (gm + gmb + 1 / ro) / (1 / _parallel(rd, ro) + gm + 1 / rg)


def _cg_no_feedback(gm, gmb, ro, rd):
    return (gm + gmb + 1 / ro) * _parallel(rd, ro)


def _cg_neglecting_ro(gm, gmb, rd, rg, rf):
    return (gm + gmb) / (1 / rd + (1 + gm * rg) / (rg + rf))


def _cg_open_drain_grounded_gate(gm, gmb, ro, rf):
    return (gm + gmb + 1 / ro) * _parallel(rf, ro)


def _cg_open_drain_no_feedback(gm, gmb, ro):
    return 1 + (gm + gmb) * ro


_FORMS["cg_gain"] = {
    "": _cg_general,
    "rd=0": _grounded_output,
    "rd=OPEN": _cg_open_drain,
    "rg=0": _cg_grounded_gate,
    "rg=OPEN": _cg_gate_on_drain,
    "rf=0": _cg_gate_tied_to_drain,
    "rf=OPEN": _cg_no_feedback,
    "ro=OPEN": _cg_neglecting_ro,
    "rd=OPEN, rg=0": _cg_open_drain_grounded_gate,
    "rd=OPEN, rf=OPEN": _cg_open_drain_no_feedback,
    "rg=0, rf=OPEN": _cg_no_feedback,
    "rd=OPEN, rg=0, rf=OPEN": _cg_open_drain_no_feedback,
}
_NO_FINITE_VALUE["cg_gain"] = {
    "rg=OPEN, rf=OPEN": _undefined("gate"),
    "ro=OPEN, rd=OPEN, rf=OPEN": _undefined("drain"),
}


def cg_gain(*, gm, gmb, ro, rd, rg, rf):
    """Common-gate gain v_d / v_s (Expressions for MOS Transistors, second row)."""
    return _row("cg_gain", gm=gm, gmb=gmb, ro=ro, rd=rd, rg=rg, rf=rf)


# COMMON DRAIN
def _cd_general(gm, gmb, ro, rd, rs, rf):
    return ((gm * ro + rd / (rd + rf))
            / ((gm + gmb) * ro + (ro + _parallel(rd, rf)) / rs + 1))


def _cd_drain_on_supply(gm, gmb, ro, rs):
    return gm * ro / ((gm + gmb) * ro + ro / rs + 1)


def _cd_open_drain(gm, gmb, ro, rs, rf):
    return (gm * ro + 1) / ((gm + gmb) * ro + (ro + rf) / rs + 1)


def _cd_open_source(gm, gmb, ro, rd, rf):
    return (gm * ro + rd / (rd + rf)) / ((gm + gmb) * ro + 1)


def _cd_drain_tied_to_gate(gm, gmb, ro, rs):
    return (gm * ro + 1) / ((gm + gmb) * ro + ro / rs + 1)


def _cd_no_feedback(gm, gmb, ro, rd, rs):
    return gm * ro / ((gm + gmb) * ro + (ro + rd) / rs + 1)


def _cd_neglecting_ro(gm, gmb, rs):
    return gm * rs / (1 + (gm + gmb) * rs)


_FORMS["cd_gain"] = {
    "": _cd_general,
    "rd=0": _cd_drain_on_supply,
    "rd=OPEN": _cd_open_drain,
    "rs=0": _grounded_output,
    "rs=OPEN": _cd_open_source,
    "rf=0": _cd_drain_tied_to_gate,
    "rf=OPEN": _cd_no_feedback,
    "ro=OPEN": _cd_neglecting_ro,
    "rd=0, rf=OPEN": _cd_drain_on_supply,
    "rd=OPEN, rs=0": _grounded_output,
    # no drain current, so none in rs either
    "rd=OPEN, rf=OPEN": _grounded_output,
    "rs=0, rf=OPEN": _grounded_output,
    "rd=OPEN, rs=0, rf=OPEN": _grounded_output,
}
_NO_FINITE_VALUE["cd_gain"] = dict(_NO_FINITE_VALUE["cs_gain"])


def cd_gain(*, gm, gmb, ro, rd, rs, rf):
    """Source-follower gain v_s / v_g (Expressions for MOS Transistors, third row)."""
    return _row("cd_gain", gm=gm, gmb=gmb, ro=ro, rd=rd, rs=rs, rf=rf)


# GATE RESISTANCE
def _rg_general(gm, gmb, ro, rd, rs, rf):
    return rf + _parallel(rd, (ro + rs + gm * ro * rs * (1 + gmb / gm - rf / rs))
                          / (1 + gm * ro * (1 + rf / rd)))


def _rg_drain_on_supply(rf):
    return rf


def _rg_open_drain(gm, gmb, ro, rs, rf):
    # rf and the degenerated drain in series, divided by 1 + gm ro as for a diode
    return (rf + ro + rs + (gm + gmb) * ro * rs) / (1 + gm * ro)


def _rg_no_degeneration(gm, ro, rd, rf):
    return (rf + _parallel(rd, ro)) / (1 + gm * _parallel(rd, ro))


def _rg_open_source(rd, rf):
    return rd + rf


def _rg_diode_connected(gm, gmb, ro, rd, rs):
    return _parallel(rd, (ro + rs + (gm + gmb) * ro * rs) / (1 + gm * ro))


def _rg_neglecting_ro(gm, gmb, rd, rs, rf):
    return (rd + rf) / (1 + gm * rd / (1 + (gm + gmb) * rs))


def _rg_open_drain_no_degeneration(gm, ro, rf):
    return (rf + ro) / (1 + gm * ro)


_FORMS["gate_resistance"] = {
    "": _rg_general,
    "rd=0": _rg_drain_on_supply,
    "rd=OPEN": _rg_open_drain,
    "rs=0": _rg_no_degeneration,
    "rs=OPEN": _rg_open_source,
    "rf=0": _rg_diode_connected,
    "ro=OPEN": _rg_neglecting_ro,
    "rd=OPEN, rs=0": _rg_open_drain_no_degeneration,
}
_NO_FINITE_VALUE["gate_resistance"] = {
    "rf=OPEN": _NO_PATH,
    "rd=OPEN, rs=OPEN": _NO_PATH,
}


def gate_resistance(*, gm, gmb, ro, rd, rs, rf):
    """Resistance looking into the gate (Expressions for MOS Transistors, fourth row)."""
    return _row("gate_resistance", gm=gm, gmb=gmb, ro=ro, rd=rd, rs=rs, rf=rf)


# SOURCE RESISTANCE
# r_m || r_mb || ro is summed as conductances: r_mb is infinite without body effect.
def _rs_general(gm, gmb, ro, rd, rg, rf):
    return (1 / (gm + gmb + 1 / ro)
            + rd / (rg + rd + rf) * (((1 + gm * ro) * rg + rf) / (1 + (gm + gmb) * ro)))


def _rs_drain_on_supply(gm, gmb, ro):
    return 1 / (gm + gmb + 1 / ro)


def _rs_open_drain(gm, gmb, ro, rg, rf):
    return 1 / (gm + gmb + 1 / ro) + ((1 + gm * ro) * rg + rf) / (1 + (gm + gmb) * ro)


def _rs_grounded_gate(gm, gmb, ro, rd, rf):
    return 1 / (gm + gmb + 1 / ro) + _parallel(rd, rf) / (1 + (gm + gmb) * ro)


def _rs_gate_on_drain(gm, gmb, ro, rd):
    return 1 / (gm + gmb + 1 / ro) + rd * (1 + gm * ro) / (1 + (gm + gmb) * ro)


def _rs_gate_tied_to_drain(gm, gmb, ro, rd, rg):
    return 1 / (gm + gmb + 1 / ro) + _parallel(rg, rd) * (1 + gm * ro) / (1 + (gm + gmb) * ro)


def _rs_no_feedback(gm, gmb, ro, rd):
    return 1 / (gm + gmb + 1 / ro) + rd / (1 + (gm + gmb) * ro)


def _rs_neglecting_ro(gm, gmb, rd, rg, rf):
    return (1 + gm * rg * rd / (rg + rd + rf)) / (gm + gmb)


def _rs_open_drain_grounded_gate(gm, gmb, ro, rf):
    return 1 / (gm + gmb + 1 / ro) + rf / (1 + (gm + gmb) * ro)


_FORMS["source_resistance"] = {
    "": _rs_general,
    "rd=0": _rs_drain_on_supply,
    "rd=OPEN": _rs_open_drain,
    "rg=0": _rs_grounded_gate,
    "rg=OPEN": _rs_gate_on_drain,
    "rf=0": _rs_gate_tied_to_drain,
    "rf=OPEN": _rs_no_feedback,
    "ro=OPEN": _rs_neglecting_ro,
    "rd=0, rf=OPEN": _rs_drain_on_supply,
    "rd=OPEN, rg=0": _rs_open_drain_grounded_gate,
    "rg=0, rf=OPEN": _rs_no_feedback,
}
_NO_FINITE_VALUE["source_resistance"] = {
    "rg=OPEN, rf=OPEN": _undefined("gate"),
    "rd=OPEN, rf=OPEN": _NO_PATH,
    "rd=OPEN, rg=OPEN": _NO_PATH,
}


def source_resistance(*, gm, gmb, ro, rd, rg, rf):
    """Resistance looking into the source (Expressions for MOS Transistors, fifth row)."""
    return _row("source_resistance", gm=gm, gmb=gmb, ro=ro, rd=rd, rg=rg, rf=rf)


# DRAIN RESISTANCE
def _rd_general(gm, gmb, ro, rs, rg, rf):
    return _parallel(rg + rf, (ro + rs + (gm + gmb) * ro * rs) / (1 + gm * ro * (rg / (rg + rf))))


def _rd_no_degeneration(gm, ro, rg, rf):
    return _parallel(rg + rf, ro / (1 + gm * ro * (rg / (rg + rf))))


def _rd_open_source(rg, rf):
    return rg + rf


def _rd_grounded_gate(gm, gmb, ro, rs, rf):
    return _parallel(rf, ro + rs + (gm + gmb) * ro * rs)


def _rd_gate_on_drain(gm, gmb, ro, rs):
    return (ro + rs + (gm + gmb) * ro * rs) / (1 + gm * ro)


def _rd_diode_connected(gm, gmb, ro, rs, rg):
    return _parallel(rg, (ro + rs + (gm + gmb) * ro * rs) / (1 + gm * ro))


def _rd_no_feedback(gm, gmb, ro, rs):
    return ro + rs + (gm + gmb) * ro * rs


def _rd_neglecting_ro(gm, gmb, rs, rg, rf):
    return (rg + rf) / (1 + gm * rg / (1 + (gm + gmb) * rs))


def _rd_grounded_gate_no_degeneration(ro, rf):
    return _parallel(rf, ro)


def _rd_no_feedback_no_degeneration(ro):
    return ro


_FORMS["drain_resistance"] = {
    "": _rd_general,
    "rs=0": _rd_no_degeneration,
    "rs=OPEN": _rd_open_source,
    "rg=0": _rd_grounded_gate,
    "rg=OPEN": _rd_gate_on_drain,
    "rf=0": _rd_diode_connected,
    "rf=OPEN": _rd_no_feedback,
    "ro=OPEN": _rd_neglecting_ro,
    "rs=0, rg=0": _rd_grounded_gate_no_degeneration,
    "rs=0, rf=OPEN": _rd_no_feedback_no_degeneration,
    "rg=0, rf=OPEN": _rd_no_feedback,
    "rs=0, rg=0, rf=OPEN": _rd_no_feedback_no_degeneration,
}
_NO_FINITE_VALUE["drain_resistance"] = {
    "ro=OPEN, rf=OPEN": "leaves the drain on an ideal current source",
    "rg=OPEN, rf=OPEN": _undefined("gate"),
    "rs=OPEN, rf=OPEN": _NO_PATH,
    "rs=OPEN, rg=OPEN": _NO_PATH,
}


def drain_resistance(*, gm, gmb, ro, rs, rg, rf):
    """Resistance looking into the drain (Expressions for MOS Transistors, last row)."""
    return _row("drain_resistance", gm=gm, gmb=gmb, ro=ro, rs=rs, rg=rg, rf=rf)


# COMMON EMITTER
def _ce_general(gm, alpha, beta, ro, rc, re, rf):
    emitter_degeneration = 1 + gm * re / alpha + re / ro
    return -((gm * ((1 - re / (beta * ro)) / emitter_degeneration) - 1 / rf)
             / (1 / _parallel(rc, rf) + (1 / ro) * ((1 + gm * re / beta) / emitter_degeneration)))


def _ce_open_collector(gm, alpha, beta, ro, re, rf):
    emitter_degeneration = 1 + gm * re / alpha + re / ro
    return -((gm * ((1 - re / (beta * ro)) / emitter_degeneration) - 1 / rf)
             / (1 / rf + (1 / ro) * ((1 + gm * re / beta) / emitter_degeneration)))


def _ce_no_degeneration(gm, ro, rc, rf):
    return -(gm - 1 / rf) * _parallel(rc, rf, ro)


def _ce_open_emitter(beta, r_pi, ro, rc, rf):
    # the transistor is r_pi + (beta + 1) ro from base to collector
    return rc / (rc + _parallel(rf, r_pi + (beta + 1) * ro))


def _ce_no_feedback(gm, alpha, beta, ro, rc, re):
    emitter_degeneration = 1 + gm * re / alpha + re / ro
    return -((gm * ((1 - re / (beta * ro)) / emitter_degeneration))
             / (1 / rc + (1 / ro) * ((1 + gm * re / beta) / emitter_degeneration)))


def _ce_neglecting_ro(gm, alpha, rc, re, rf):
    return -(gm / (1 + gm * re / alpha) - 1 / rf) * _parallel(rc, rf)


_FORMS["ce_gain"] = {
    "": _ce_general,
    "rc=0": _grounded_output,
    "rc=OPEN": _ce_open_collector,
    "re=0": _ce_no_degeneration,
    "re=OPEN": _ce_open_emitter,
    "rf=0": _output_tied_to_input,
    "rf=OPEN": _ce_no_feedback,
    "ro=OPEN": _ce_neglecting_ro,
}
_NO_FINITE_VALUE["ce_gain"] = {
    "rc=0, rf=0": _INPUT_SHORTED,
    "ro=OPEN, rc=OPEN, rf=OPEN": _undefined("collector"),
}


def ce_gain(*, gm, beta, ro, rc, re, rf):
    """Common-emitter gain v_c / v_b (Common Emitter Amplifier -- Voltage Gain)."""
    return _row("ce_gain", gm=gm, beta=beta, ro=ro, rc=rc, re=re, rf=rf)


# COMMON BASE
def _cb_general(gm, alpha, beta, ro, rc, rb, rf):
    base_degeneration = 1 + gm * rb / beta + rb / rf
    return ((gm * ((1 + rb / (alpha * rf)) / base_degeneration) + 1 / ro)
            / (1 / _parallel(rc, ro) + (1 / rf) * ((1 + gm * rb / alpha) / base_degeneration)))


def _cb_open_collector(gm, alpha, beta, ro, rb, rf):
    base_degeneration = 1 + gm * rb / beta + rb / rf
    return ((gm * ((1 + rb / (alpha * rf)) / base_degeneration) + 1 / ro)
            / (1 / ro + (1 / rf) * ((1 + gm * rb / alpha) / base_degeneration)))


def _cb_no_base_degeneration(gm, ro, rc, rf):
    return (gm + 1 / ro) * _parallel(rc, rf, ro)


def _cb_open_base(gm, alpha, beta, ro, rc, rf):
    # with the base reached through rf only, the emitter sees alpha / gm + rf / (beta + 1)
    return rc / (rc + _parallel(ro, alpha / gm + rf / (beta + 1)))


def _cb_base_tied_to_collector(gm, alpha, ro, rc, rb):
    return _parallel(rb, rc) / (_parallel(rb, rc) + _parallel(alpha / gm, ro))


def _cb_no_feedback(gm, beta, ro, rc, rb):
    return (gm / (1 + gm * rb / beta) + 1 / ro) * _parallel(rc, ro)


def _cb_neglecting_ro(gm, alpha, beta, rc, rb, rf):
    base_degeneration = 1 + gm * rb / beta + rb / rf
    return ((gm * ((1 + rb / (alpha * rf)) / base_degeneration))
            / (1 / rc + (1 / rf) * ((1 + gm * rb / alpha) / base_degeneration)))


_FORMS["cb_gain"] = {
    "": _cb_general,
    "rc=0": _grounded_output,
    "rc=OPEN": _cb_open_collector,
    "rb=0": _cb_no_base_degeneration,
    "rb=OPEN": _cb_open_base,
    "rf=0": _cb_base_tied_to_collector,
    "rf=OPEN": _cb_no_feedback,
    "ro=OPEN": _cb_neglecting_ro,
}
_NO_FINITE_VALUE["cb_gain"] = {
    "ro=OPEN, rc=OPEN, rf=OPEN": _undefined("collector"),
}


def cb_gain(*, gm, beta, ro, rc, rb, rf):
    """Common-base gain v_c / v_e (Common Base Amplifier -- Voltage Gain)."""
    return _row("cb_gain", gm=gm, beta=beta, ro=ro, rc=rc, rb=rb, rf=rf)


# COMMON COLLECTOR
def _cc_general(gm, alpha, beta, ro, rc, re, rf):
    return ((gm / alpha * ro + gm / beta * _parallel(rc, rf) + rc / (rc + rf))
            / (gm / alpha * ro + gm / beta * _parallel(rc, rf)
               + (ro + _parallel(rc, rf)) / re + 1))


def _cc_collector_on_supply(gm, alpha, ro, re):
    return gm / alpha * _parallel(re, ro) / (gm / alpha * _parallel(re, ro) + 1)


def _cc_open_collector(gm, alpha, beta, ro, re, rf):
    return ((gm / alpha * ro + gm / beta * rf + 1)
            / (gm / alpha * ro + gm / beta * rf + (ro + rf) / re + 1))


def _cc_current_source_load(gm, alpha, beta, ro, rc, rf):
    return ((gm / alpha * ro + gm / beta * _parallel(rc, rf) + rc / (rc + rf))
            / (gm / alpha * ro + gm / beta * _parallel(rc, rf) + 1))


def _cc_diode_connected(gm, alpha, ro, re):
    return ((gm / alpha * _parallel(re, ro) + re / (re + ro))
            / (gm / alpha * _parallel(re, ro) + 1))


def _cc_no_feedback(gm, alpha, beta, ro, rc, re):
    return ((gm / alpha * ro + gm / beta * rc)
            / (gm / alpha * ro + gm / beta * rc + (ro + rc) / re + 1))


def _cc_neglecting_ro(gm, alpha, re):
    return (gm * re / alpha) / (gm * re / alpha + 1)


_FORMS["cc_gain"] = {
    "": _cc_general,
    "rc=0": _cc_collector_on_supply,
    "rc=OPEN": _cc_open_collector,
    "re=0": _grounded_output,
    "re=OPEN": _cc_current_source_load,
    "rf=0": _cc_diode_connected,
    "rf=OPEN": _cc_no_feedback,
    "ro=OPEN": _cc_neglecting_ro,
    "rc=0, rf=OPEN": _cc_collector_on_supply,
}
_NO_FINITE_VALUE["cc_gain"] = dict(_NO_FINITE_VALUE["ce_gain"])


def cc_gain(*, gm, beta, ro, rc, re, rf):
    """Emitter-follower gain v_e / v_b.

    Common Collector Amplifier (Emitter Follower) -- Voltage Gain.
    """
    return _row("cc_gain", gm=gm, beta=beta, ro=ro, rc=rc, re=re, rf=rf)


# BASE RESISTANCE
def _rb_general(gm, alpha, beta, ro, rc, re, rf):
    return ((rf + _parallel(rc, re + ro)
             + gm * (ro / alpha + _parallel(rc, rf) / beta) * re * (rc + rf) / (rc + re + ro))
            / (1 + gm * rf / beta + gm * _parallel(rc + re, ro) / alpha))


def _rb_collector_on_supply(beta, r_pi, ro, re, rf):
    return _parallel(rf, r_pi + (beta + 1) * _parallel(re, ro))


def _rb_current_source_at_collector(gm, r_pi, ro, re, rf):
    return _parallel(r_pi, (rf + ro) / (1 + gm * ro)) + re


def _rb_no_emitter_degeneration(gm, r_pi, ro, rc, rf):
    return _parallel(r_pi, (rf + _parallel(rc, ro)) / (1 + gm * _parallel(rc, ro)))


def _rb_current_source_at_emitter(beta, r_pi, ro, rc, rf):
    return _parallel(r_pi + (beta + 1) * ro, rf) + rc


def _rb_diode_connected(gm, alpha, ro, rc, re):
    return _parallel(rc, re + _parallel(alpha / gm, ro))


def _rb_no_feedback(beta, r_pi, ro, rc, re):
    return r_pi + re * (((beta + 1) * ro + rc) / (ro + rc + re))


def _rb_neglecting_ro(gm, alpha, beta, r_pi, rc, re, rf):
    return _parallel(r_pi + (beta + 1) * re, (rc + rf) / (1 + gm * rc / (1 + gm * re / alpha)))


_FORMS["base_resistance"] = {
    "": _rb_general,
    "rc=0": _rb_collector_on_supply,
    "rc=OPEN": _rb_current_source_at_collector,
    "re=0": _rb_no_emitter_degeneration,
    "re=OPEN": _rb_current_source_at_emitter,
    "rf=0": _rb_diode_connected,
    "rf=OPEN": _rb_no_feedback,
    "ro=OPEN": _rb_neglecting_ro,
}
_NO_FINITE_VALUE["base_resistance"] = {
    "ro=OPEN, re=OPEN, rf=OPEN": _NO_PATH,
    "ro=OPEN, rc=OPEN, rf=OPEN": _undefined("collector"),
    "rc=OPEN, re=OPEN": _NO_PATH,
}


def base_resistance(*, gm, beta, ro, rc, re, rf):
    """Resistance looking into the base (Resistance Looking into Base)."""
    return _row("base_resistance", gm=gm, beta=beta, ro=ro, rc=rc, re=re, rf=rf)


# EMITTER RESISTANCE
def _re_general(gm, alpha, beta, ro, rb, rc, rf):
    return ((ro + _parallel(rc, rb + rf)
             + gm * (rf / beta + _parallel(rc, ro) / alpha) * rb * (rc + ro) / (rb + rc + rf))
            / (1 + gm * ro / alpha + gm * _parallel(rb + rc, rf) / beta))


def _re_no_base_degeneration(gm, r_pi, ro, rc, rf):
    return _parallel(r_pi, (ro + _parallel(rc, rf)) / (1 + gm * ro))


def _re_open_base(gm, alpha, beta, ro, rc, rf):
    return _parallel(ro, alpha / gm + rf / (beta + 1)) + rc


def _re_collector_on_supply(gm, alpha, beta, ro, rb, rf):
    return _parallel(ro, alpha / gm + _parallel(rb, rf) / (beta + 1))


def _re_current_source_at_collector(gm, r_pi, ro, rb, rf):
    return _parallel(r_pi, (rf + ro) / (1 + gm * ro)) + rb


def _re_diode_connected(gm, alpha, ro, rb, rc):
    return _parallel(alpha / gm, ro) + _parallel(rb, rc)


def _re_no_feedback(gm, beta, r_pi, ro, rb, rc):
    return _parallel(r_pi + rb, (rc + ro) / (1 + gm * ro / (1 + gm * rb / beta)))


def _re_neglecting_ro(gm, alpha, beta, rb, rc, rf):
    return alpha / gm + rb * (rc + rf / (beta + 1)) / (rb + rc + rf)


_FORMS["emitter_resistance"] = {
    "": _re_general,
    "rb=0": _re_no_base_degeneration,
    "rb=OPEN": _re_open_base,
    "rc=0": _re_collector_on_supply,
    "rc=OPEN": _re_current_source_at_collector,
    "rf=0": _re_diode_connected,
    "rf=OPEN": _re_no_feedback,
    "ro=OPEN": _re_neglecting_ro,
}
_NO_FINITE_VALUE["emitter_resistance"] = {
    "ro=OPEN, rc=OPEN, rf=OPEN": _undefined("collector"),
    "ro=OPEN, rb=OPEN, rf=OPEN": _NO_PATH,
    "rb=OPEN, rc=OPEN": _NO_PATH,
}


def emitter_resistance(*, gm, beta, ro, rc, rb, rf):
    """Resistance looking into the emitter (Resistance Looking into Emitter)."""
    return _row("emitter_resistance", gm=gm, beta=beta, ro=ro, rc=rc, rb=rb, rf=rf)


# COLLECTOR RESISTANCE
def _rc_general(gm, alpha, beta, ro, re, rb, rf):
    return (((ro + re + gm * ro * re / alpha) * ((rb + rf) / (ro + rf))
             + gm * rb * rf / beta * ((ro + re) / (ro + rf)))
            / (1 + (1 + gm * ro / alpha + gm * rf / beta) * ((rb + re) / (ro + rf))))


def _rc_no_base_degeneration(gm, alpha, beta, ro, re, rf):
    return _parallel(rf, (ro + re + gm * ro * re / alpha) / (1 + gm * re / beta))


def _rc_open_base(gm, alpha, beta, ro, re, rf):
    return _parallel(ro, alpha / gm + rf / (beta + 1)) + re


def _rc_no_emitter_degeneration(gm, alpha, beta, ro, rb, rf):
    return _parallel(ro, (rb + rf + gm * rb * rf / beta) / (1 + gm * rb / alpha))


def _rc_current_source_at_emitter(beta, r_pi, ro, rb, rf):
    return _parallel(r_pi + (beta + 1) * ro, rf) + rb


def _rc_diode_connected(gm, alpha, ro, re, rb):
    return _parallel(rb, re + _parallel(alpha / gm, ro))


def _rc_no_feedback(gm, alpha, beta, ro, re, rb):
    return (((ro + re) * (1 + gm * rb / beta) + gm * ro * re / alpha)
            / (1 + gm * (rb + re) / beta))


def _rc_neglecting_ro(gm, alpha, beta, re, rb, rf):
    return (((rb + rf) * (1 + gm * re / alpha) + gm * rb * rf / beta)
            / (1 + gm * (rb + re) / alpha))


def _rc_no_feedback_no_base_degeneration(gm, alpha, beta, ro, re):
    return (ro + re + gm * ro * re / alpha) / (1 + gm * re / beta)


_FORMS["collector_resistance"] = {
    "": _rc_general,
    "rb=0": _rc_no_base_degeneration,
    "rb=OPEN": _rc_open_base,
    "re=0": _rc_no_emitter_degeneration,
    "re=OPEN": _rc_current_source_at_emitter,
    "rf=0": _rc_diode_connected,
    "rf=OPEN": _rc_no_feedback,
    "ro=OPEN": _rc_neglecting_ro,
    "rb=0, rf=OPEN": _rc_no_feedback_no_base_degeneration,
}
_NO_FINITE_VALUE["collector_resistance"] = {
    "ro=OPEN, rf=OPEN": "leaves the collector on an ideal current source",
    "re=OPEN, rb=OPEN": _NO_PATH,
}


def collector_resistance(*, gm, beta, ro, re, rb, rf):
    """Resistance looking into the collector (Resistance Looking into Collector)."""
    return _row("collector_resistance", gm=gm, beta=beta, ro=ro, re=re, rb=rb, rf=rf)
