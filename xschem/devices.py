"""Kit PMOS instances with their pin labels, for the scripts that type out schematics."""


def pmos(name, x, y, size, drain, gate, source, labels):
    """Lines of one sg13_lv_pmos with its bulk on VDD; labels collects the label names in order."""
    lines = [f"C {{sg13g2_pr/sg13_lv_pmos.sym}} {x} {y} 0 0 {{name={name}", f"l={size.l:g}u",
             f"w={size.w:g}u", "ng=1", "m=1", "model=sg13_lv_pmos", "spiceprefix=X", "}"]
    for net, dx, dy, flip in ((source, 20, -30, 0), (gate, -20, 0, 0), ("VDD", 20, 0, 1),
                              (drain, 20, 30, 1)):
        labels.append(net)
        lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} "
                     f"{{name=l{len(labels)} sig_type=std_logic lab={net}}}")
    return lines
