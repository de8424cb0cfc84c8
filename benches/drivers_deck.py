"""Types out benches/drivers.sp, the driver bench; run from the repository root."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BITS = range(6)
FIRST_RISE, FIRST_FALL, STEP = 1, 14, 2      # ns; one bit's edges at a time
STOP = 26                                    # ns
SWITCH = "sg13_lv_pmos w=4u l=0.13u ng=1 m=1"
WINDOW = 1500                                # ps, the post's window after each D edge


def nets(prefix):
    return " ".join(f"{prefix}{bit}" for bit in BITS)


def deck():
    lines = ["* IDAC6 drivers: gate crossing, X, pair current, skew and spread on both edges of every bit",
             "* Typed out by benches/drivers_deck.py.",
             ".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ", ".param vdd=1.2", "",
             "* SUPPLIES, REFERENCE AND OUTPUTS",
             "* The outputs are held at the mid-scale voltage (32 LSB into 5 kOhm), where the carry",
             "* happens.",
             "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Iref vbc vss 1u", "Vout out 0 0.16", "",
             "* MACRO CELLS",
             "* The array, fed by the bias, is each bit's current source, so X carries its strap as in",
             "* the macro.",
             "xbias vss vbp vbc idac6_bias",
             f"xarray vdd vss vbp vbc {nets('x')} vbp idac6_array",
             f"xswitches vdd vss {nets('x')} {nets('gp')} {nets('gn')} out out idac6_switches",
             f"xdrivers vdd vss {nets('d')} {nets('gp')} {nets('gn')} idac6_drivers", "",
             "* D EDGES",
             f"* 100 ps edges, bit k rising at {FIRST_RISE} + {STEP}k ns and falling at {FIRST_FALL} + "
             f"{STEP}k ns"]
    for bit in BITS:
        rise, fall = FIRST_RISE + STEP * bit, FIRST_FALL + STEP * bit
        lines.append(f"Vd{bit} d{bit} 0 pwl(0 0 {rise}n 0 {rise}.1n {{vdd}} {fall}n {{vdd}} "
                     f"{fall}.1n 0)")
    lines += ["", "* REPLICA SWITCHES",
              "* One unit switch a side at the bit's gate and X voltages gives the pair's channel",
              "* current and the switch's threshold, which the extracted cell's renumbered devices",
              "* cannot."]
    for bit in BITS:
        lines += [f"Ex{bit} rx{bit} 0 x{bit} 0 1", f"Egp{bit} rgp{bit} 0 gp{bit} 0 1",
                  f"Egn{bit} rgn{bit} 0 gn{bit} 0 1",
                  f"XRP{bit} out rgp{bit} rx{bit} vdd {SWITCH}",
                  f"XRN{bit} out rgn{bit} rx{bit} vdd {SWITCH}"]

    lines += ["", ".control", "set num_threads=1", "save v(vdd)"]
    columns = ["v(vdd)"]
    for bit in BITS:
        probes = [f"@n.xr{side}{bit}.nsg13_lv_pmos[{value}]" for side in "pn" for value in ("ids", "vth")]
        lines.append(f"save v(d{bit}) v(gp{bit}) v(gn{bit}) v(x{bit}) " + " ".join(probes))
        columns += [f"v(d{bit})", f"v(gp{bit})", f"v(gn{bit})", f"v(x{bit})", f"ip{bit}", f"in{bit}",
                    f"vthp{bit}", f"vthn{bit}"]
    lines += [f"tran 5p {STOP}n", "", "* the whole bit's channel current, 2^k unit switches a side"]
    for bit in BITS:
        for side in "pn":
            lines += [f"let i{side}{bit} = {2 ** bit}*abs(@n.xr{side}{bit}.nsg13_lv_pmos[ids])",
                      f"let vth{side}{bit} = @n.xr{side}{bit}.nsg13_lv_pmos[vth]"]
    lines += ["set wr_singlescale", "set wr_vecnames", "wrdata drivers.txt " + " ".join(columns)]

    # second reading of the MSB's two edges by ngspice's own measures
    msb = BITS[-1]
    rise, fall = FIRST_RISE + STEP * msb, FIRST_FALL + STEP * msb
    lines += ["", "* the MSB's edges read by ngspice's measures, beside the post's figures",
              "let half = v(vdd)[0]/2"]
    for edge, start, make, order in (("rise", rise, "gp", "rise"), ("fall", fall, "gn", "fall")):
        lines += [f"meas tran t_cross_{edge} when v(gp{msb})=v(gn{msb}) from={start}.05n "
                  f"to={start + 1}.5n",
                  f"meas tran v_cross_{edge} find v(gp{msb}) at=t_cross_{edge}",
                  f"meas tran t_make_{edge} trig v(d{msb}) val=$&half {order}=1 "
                  f"targ v({make}{msb}) val=$&half fall=1",
                  f"let check_cross_mv_b{msb}_{edge} = 1000*v_cross_{edge}",
                  f"let check_make_ps_b{msb}_{edge} = 1e12*t_make_{edge}",
                  f"meas tran x_before_{edge} find v(x{msb}) at={start}.05n",
                  f"meas tran x_least_{edge} min v(x{msb}) from={start}.05n "
                  f"to={start * 1000 + 50 + WINDOW}p",
                  f"let check_dip_mv_b{msb}_{edge} = 1000*(x_before_{edge} - x_least_{edge})",
                  f"print check_cross_mv_b{msb}_{edge} check_make_ps_b{msb}_{edge} "
                  f"check_dip_mv_b{msb}_{edge}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    (ROOT / "benches" / "drivers.sp").write_text(deck())
