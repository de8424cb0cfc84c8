from santile import geometry
from santile.errors import ParameterError
from santile.idac6 import SWITCH
from santile.layout import place, primitives
from santile.layout.devices import check_mos

BITS = 6
SUPPLY = "VDD"


def pins(bits=BITS):
    """Port order of the schematic and the symbol."""
    return ("VDD", "VSS", *(f"X{bit}" for bit in range(bits)),
            *(f"GP{bit}" for bit in range(bits)), *(f"GN{bit}" for bit in range(bits)),
            "OUTP", "OUTN")


def bit_sites(bit):
    """Sites of one bit, P<bit> on OUTP and N<bit> on OUTN. Bit 0 is P N; every larger bit is
    P N N P and its mirrored repeats, so both sides share the bit's centre."""
    if bit == 0:
        return ("P0", "N0")
    row = place.interdigitate({"P": 2 ** bit, "N": 2 ** bit}, dummies=False).rows[0]
    # swapped to start on P, since the placer orders labels by name and puts N first
    return tuple(f"{'N' if label == 'P' else 'P'}{bit}" for label in row)


def switch_pattern(bits=BITS, pitch=(1.0, 1.0)):
    """Bits 0 up to bits - 1 from left to right in one row, a dummy at each end."""
    bits = place.check_whole("bits", bits, 1)
    labels = [place.DUMMY]
    for bit in range(bits):
        labels += bit_sites(bit)
    labels.append(place.DUMMY)
    return place.Pattern((tuple(labels),), pitch)


def side_offsets(pattern, bits=BITS):
    """Centroid of each bit's OUTP side less that of its OUTN side, (x, y) in um."""
    offsets = {}
    for bit in range(bits):
        p_x, p_y = pattern.centroid_offset(f"P{bit}")
        n_x, n_y = pattern.centroid_offset(f"N{bit}")
        offsets[bit] = (p_x - n_x, p_y - n_y)
    return offsets


def switch_nets(bits):
    nets = {place.DUMMY: {"D": SUPPLY, "G": SUPPLY, "S": SUPPLY}}
    for bit in range(bits):
        nets[f"P{bit}"] = {"D": "OUTP", "G": f"GP{bit}", "S": f"X{bit}"}
        nets[f"N{bit}"] = {"D": "OUTN", "G": f"GN{bit}", "S": f"X{bit}"}
    return nets


def switch_row(pattern, unit, bits):
    """Gates up, sources and drains down. The X tracks of all bits share one lane and each
    gate side one more, every piece trimmed to its own bit; VDD, OUTP and OUTN run the row."""
    x_lane = tuple(f"X{bit}" for bit in range(bits))
    gp_lane = tuple(f"GP{bit}" for bit in range(bits))
    gn_lane = tuple(f"GN{bit}" for bit in range(bits))
    # VDD runs between the X lane and the outputs, so that X couples to OUTP and OUTN alike
    # instead of mostly to the output track beside it
    tracks = {"up": (gn_lane, gp_lane), "down": (x_lane, SUPPLY, "OUTP", "OUTN")}
    row = primitives.Row(pattern.rows[0], unit, switch_nets(bits), gates="up", tracks=tracks)
    return row, (*x_lane, *gp_lane, *gn_lane)


def check_switch(kit, unit, bits):
    check_mos(kit, unit, "switch unit")
    if unit.kind != "pmos":
        raise ParameterError(f"the switches are PMOS in the NWell on VDD, got a {unit.kind} unit")
    if unit.ng != 1:
        raise ParameterError(f"a switch unit has one finger, got ng = {unit.ng}")
    return place.check_whole("bits", bits, 1)


def switches_cell(drawer, name="idac6_switches", unit=SWITCH, bits=BITS):
    """Bit k holds 2^k units a side in one row, interdigitated, all in one NWell whose only tie
    is an ntap ring on VDD, inside a ptap ring on VSS."""
    bits = check_switch(drawer.kit, unit, bits)
    trial = switch_pattern(bits)
    row, trimmed = switch_row(trial, unit, bits)
    plan = primitives.plan_rows(drawer, [row])
    pattern = switch_pattern(bits, (geometry.to_um(plan.pitch), 1.0))

    cell = drawer.layout.create_cell(name)
    routed = primitives.draw_rows(drawer, cell, [row], SUPPLY, plan=plan, trim=trimmed)
    ntap, ptap = primitives.ringed(drawer, cell, routed, "pmos", SUPPLY)
    primitives.signal_pins(drawer, cell, routed, pins(bits)[2:])
    return cell, {"pattern": pattern, "routed": routed, "ntap": ntap, "ptap": ptap,
                  "offsets": side_offsets(pattern, bits)}
