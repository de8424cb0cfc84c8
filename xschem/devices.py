"""Kit MOS instances with their pin labels, for the scripts that type out schematics."""

BULKS = {"pmos": "VDD", "nmos": "VSS"}


def mos(name, x, y, size, drain, gate, source, labels):
    """Lines of one sg13_lv device of size.kind with its bulk on VDD or VSS; labels collects the
    label names in order."""
    model = f"sg13_lv_{size.kind}"
    lines = [f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name}", f"l={size.l:g}u",
             f"w={size.w:g}u", f"ng={size.ng}", "m=1", f"model={model}", "spiceprefix=X", "}"]

    # the kit's PMOS symbol has its source on top and the NMOS symbol its drain
    top, bottom = (source, drain) if size.kind == "pmos" else (drain, source)
    for net, dx, dy, flip in ((top, 20, -30, 0), (gate, -20, 0, 0), (BULKS[size.kind], 20, 0, 1),
                              (bottom, 20, 30, 1)):
        labels.append(net)
        lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} "
                     f"{{name=l{len(labels)} sig_type=std_logic lab={net}}}")
    return lines
